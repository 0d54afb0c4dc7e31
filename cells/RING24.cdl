* ==============================================================================
* RING24.cdl  24-stage DLYE_X1 ring with one crossed pair
* ==============================================================================

.SUBCKT RING24 IREF PD VBP Y YN VDD VSS
* ---- bias --------------------------------------------------------------------
XBIAS IREF PD VBN VBP VDD VSS ITAIL_PD
* ---- stages, the pair crossed into the first ---------------------------------
XS1   YN   Y     S1   S1N   VBN VBP VDD VSS DLYE_X1
XS2   S1   S1N   S2   S2N   VBN VBP VDD VSS DLYE_X1
XS3   S2   S2N   S3   S3N   VBN VBP VDD VSS DLYE_X1
XS4   S3   S3N   S4   S4N   VBN VBP VDD VSS DLYE_X1
XS5   S4   S4N   S5   S5N   VBN VBP VDD VSS DLYE_X1
XS6   S5   S5N   S6   S6N   VBN VBP VDD VSS DLYE_X1
XS7   S6   S6N   S7   S7N   VBN VBP VDD VSS DLYE_X1
XS8   S7   S7N   S8   S8N   VBN VBP VDD VSS DLYE_X1
XS9   S8   S8N   S9   S9N   VBN VBP VDD VSS DLYE_X1
XS10  S9   S9N   S10  S10N  VBN VBP VDD VSS DLYE_X1
XS11  S10  S10N  S11  S11N  VBN VBP VDD VSS DLYE_X1
XS12  S11  S11N  S12  S12N  VBN VBP VDD VSS DLYE_X1
XS13  S12  S12N  S13  S13N  VBN VBP VDD VSS DLYE_X1
XS14  S13  S13N  S14  S14N  VBN VBP VDD VSS DLYE_X1
XS15  S14  S14N  S15  S15N  VBN VBP VDD VSS DLYE_X1
XS16  S15  S15N  S16  S16N  VBN VBP VDD VSS DLYE_X1
XS17  S16  S16N  S17  S17N  VBN VBP VDD VSS DLYE_X1
XS18  S17  S17N  S18  S18N  VBN VBP VDD VSS DLYE_X1
XS19  S18  S18N  S19  S19N  VBN VBP VDD VSS DLYE_X1
XS20  S19  S19N  S20  S20N  VBN VBP VDD VSS DLYE_X1
XS21  S20  S20N  S21  S21N  VBN VBP VDD VSS DLYE_X1
XS22  S21  S21N  S22  S22N  VBN VBP VDD VSS DLYE_X1
XS23  S22  S22N  S23  S23N  VBN VBP VDD VSS DLYE_X1
XS24  S23  S23N  Y    YN    VBN VBP VDD VSS DLYE_X1
.ENDS RING24
