// ==============================================================================
// specify_xor2.v  Exclusive-or model for the specify writer tests
// ==============================================================================

`timescale 1ns / 1ps

module specify_xor2 (A, B, Y);
  input  A;
  input  B;
  output Y;

  xor (Y, A, B);
endmodule
