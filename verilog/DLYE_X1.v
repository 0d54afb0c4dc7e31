// ==============================================================================
// DLYE_X1.v  ECL delay stage model with Liberty delays
// ==============================================================================
// Written by python -m uvtau.characterize from lib/uvtau_tt_3p30V_27C.lib.
// Specify delays are the table entries of row 1 at load 0.01 pF:
//   A to Y: input slew 0.0075 ns rising, 0.00736 ns falling
//   AN to YN: input slew 0.00746 ns rising, 0.00736 ns falling

`timescale 1ns/1ps

module DLYE_X1 (A, AN, VBN, VBP, Y, YN);
  input A, AN, VBN, VBP;
  output Y, YN;

  buf (Y, A);
  buf (YN, AN);

  specify
    (A => Y) = (0.00739, 0.00676);
    (AN => YN) = (0.00740, 0.00677);
  endspecify

endmodule
