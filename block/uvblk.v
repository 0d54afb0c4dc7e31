// ==============================================================================
// uvblk.v  UVBLK routed block, one bias cell and one stage
// ==============================================================================

module UVBLK (A, AN, Y, YN, IREF, PD, VBP, VDD, VSS);

  input  A;
  input  AN;
  output Y;
  output YN;
  input  IREF;
  input  PD;
  input  VBP;
  inout  VDD;
  inout  VSS;

  wire   VBN;

  // ---- bias ------------------------------------------------------------------
  ITAIL_PD bias (
    .IREF (IREF),
    .PD   (PD),
    .VBN  (VBN),
    .VBP  (VBP),
    .VDD  (VDD),
    .VSS  (VSS)
  );

  // ---- delay stage -----------------------------------------------------------
  DLYE_X1 stage (
    .A    (A),
    .AN   (AN),
    .Y    (Y),
    .YN   (YN),
    .VBN  (VBN),
    .VBP  (VBP),
    .VDD  (VDD),
    .VSS  (VSS)
  );

endmodule
