// ==============================================================================
// DLYE_X1.v  ECL delay stage model with Liberty delays
// ==============================================================================
// Written by python -m uvtau.characterize from lib/uvtau_tt_3p30V_27C.lib.
// Specify delays are the table entries at input slew 0.01 ns and load 0.01 pF.

`timescale 1ns/1ps

module DLYE_X1 (A, AN, VBN, VBP, Y, YN);
  input A, AN, VBN, VBP;
  output Y, YN;

  buf (Y, A);
  buf (YN, AN);

  specify
    (A => Y) = (0.00231, 0.00877);
    (AN => YN) = (0.00229, 0.00875);
  endspecify

endmodule
