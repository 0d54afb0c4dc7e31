// ==============================================================================
// ITAIL_PD.v  bias cell model, ports only
// ==============================================================================
// Written by python -m uvtau.characterize from lib/uvtau_tt_3p30V_27C.lib.
// The cell has no logic, so its outputs are left undriven and read z.

`timescale 1ns/1ps

module ITAIL_PD (PD, IREF, VBP, VBN);
  input PD, IREF, VBP;
  output VBN;

endmodule
