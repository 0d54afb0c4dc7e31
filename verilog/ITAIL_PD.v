// ==============================================================================
// ITAIL_PD.v  bias cell model, ports only
// ==============================================================================
// Written by python -m uvtau.characterize from lib/uvtau_tt_3p30V_27C.lib.
// The cell has no logic, so its outputs are left undriven and read z.

`timescale 1ns/1fs

module ITAIL_PD (
`ifdef USE_POWER_PINS
  VDD, VSS,
`endif
  PD, IREF, VBP, VBN);
  input PD, IREF, VBP;
  output VBN;
`ifdef USE_POWER_PINS
  inout VDD, VSS;
`endif

endmodule
