// ==============================================================================
// avr_lsup_dcvs_x1.v  DCVS up-converter model, A at VDD, X at VDDH
// ==============================================================================

`timescale 1ns / 1ps

module avr_lsup_dcvs_x1 (A, X);
  input  A;
  output X;

  buf (X, A);
endmodule
