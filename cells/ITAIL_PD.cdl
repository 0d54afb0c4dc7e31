* ==============================================================================
* ITAIL_PD.cdl  hv NMOS tail-mirror reference with power-down switch
* ==============================================================================

.SUBCKT ITAIL_PD IREF PD VBN VBP VDD VSS
* ---- mirror reference --------------------------------------------------------
MREF VBN  VBN  VSS VSS sg13_hv_nmos w=4u   l=0.8u ng=1  m=1
* ---- power-down: IREF path switch and VBN clamp ------------------------------
MSW  VBN  PD   IREF VDD sg13_hv_pmos w=20u  l=0.5u ng=16 m=1
MCL  VBN  PD   VSS VSS sg13_hv_nmos w=1u   l=0.6u ng=1  m=1
.ENDS ITAIL_PD
