* ==============================================================================
* ITAIL_PD.cdl  hv NMOS tail-mirror reference with power-down switch
* ==============================================================================

.SUBCKT ITAIL_PD IREF PD VBN VBP VDD VSS
* ---- mirror reference and bias path ------------------------------------------
MREF VBN  VBN  VSS VSS sg13_hv_nmos w=4u   l=0.8u ng=1 m=1
MSW  IREF PDB  VBN VSS sg13_hv_nmos w=8u   l=0.6u ng=1 m=1
MCL  VBN  PD   VSS VSS sg13_hv_nmos w=1u   l=0.6u ng=1 m=1
* ---- PD inverter -------------------------------------------------------------
MPI  PDB  PD   VDD VDD sg13_hv_pmos w=1.5u l=0.5u ng=1 m=1
MNI  PDB  PD   VSS VSS sg13_hv_nmos w=1u   l=0.6u ng=1 m=1
.ENDS ITAIL_PD
