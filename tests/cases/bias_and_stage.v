// ==============================================================================
// bias_and_stage.v  ITAIL_PD feeding one DLYE_X1, for the Verilog models
// ==============================================================================

module bias_and_stage (A, AN, Y, YN, IREF, PD, VBP);

  input  A;
  input  AN;
  output Y;
  output YN;
  input  IREF;
  input  PD;
  input  VBP;

  wire   VBN;

  ITAIL_PD bias (
    .IREF (IREF),
    .PD   (PD),
    .VBN  (VBN),
    .VBP  (VBP)
  );

  DLYE_X1 stage (
    .A    (A),
    .AN   (AN),
    .Y    (Y),
    .YN   (YN),
    .VBN  (VBN),
    .VBP  (VBP)
  );

endmodule
