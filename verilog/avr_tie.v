// ==============================================================================
// avr_tie.v  Tie cell model
// ==============================================================================

`timescale 1ns / 1ps

module avr_tie (HI, LO);
  output HI;
  output LO;

  assign HI = 1'b1;
  assign LO = 1'b0;
endmodule
