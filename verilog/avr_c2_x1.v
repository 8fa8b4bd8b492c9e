// ==============================================================================
// avr_c2_x1.v  Muller C-element model
// ==============================================================================

`timescale 1ns / 1ps

// ------------------------------------------------------------------------------
// Stored state
// ------------------------------------------------------------------------------

// The cell has no reset, so Y stays x until A and B first agree.
primitive avr_c2_x1_state (Y, A, B);
  output Y;
  input  A, B;
  reg    Y;

  table
  // A B : Y : Y+
     0 0 : ? : 0 ;
     1 1 : ? : 1 ;
     0 1 : ? : - ;
     1 0 : ? : - ;

  // an unknown input, with a known one that agrees with Y
     0 x : 0 : 0 ;
     x 0 : 0 : 0 ;
     1 x : 1 : 1 ;
     x 1 : 1 : 1 ;
  endtable
endprimitive

// ------------------------------------------------------------------------------
// Cell
// ------------------------------------------------------------------------------

module avr_c2_x1 (A, B, Y);
  input  A;
  input  B;
  output Y;

  avr_c2_x1_state state (Y, A, B);
endmodule
