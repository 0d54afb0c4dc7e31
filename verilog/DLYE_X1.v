// ==============================================================================
// DLYE_X1.v  ECL delay stage model with Liberty delays
// ==============================================================================
// Written by python -m uvtau.characterize from lib/uvtau_tt_3p30V_27C.lib.
// Specify delays are the table entries of row 2 at load 0.01 pF:
//   Y rising from AN falling at 0.0067 ns, falling from A falling at 0.00674 ns
//   YN rising from A falling at 0.00674 ns, falling from AN falling at 0.0067 ns

`timescale 1ns/1fs

module DLYE_X1 (
`ifdef USE_POWER_PINS
  VDD, VSS,
`endif
  A, AN, VBN, VBP, Y, YN);
  input A, AN, VBN, VBP;
  output Y, YN;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif

  assign Y = A & ~AN;
  assign YN = AN & ~A;

  specify
    (A => Y) = (0.00627, 0.00627);
    (AN => Y) = (0.00368, 0.00627);
    (A => YN) = (0.00364, 0.00627);
    (AN => YN) = (0.00627, 0.00627);
  endspecify

endmodule
