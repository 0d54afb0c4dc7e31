* ==============================================================================
* DLYE_X1.cdl  ECL delay stage with emitter followers
* ==============================================================================

.SUBCKT DLYE_X1 A AN Y YN VBN VBP VDD VSS

* ---- switching pair ----------------------------------------------------------
QSW1 CN A  EP VSS npn13G2 le=900e-9 we=70.0n m=1
QSW2 CP AN EP VSS npn13G2 le=900e-9 we=70.0n m=1

* ---- loads -------------------------------------------------------------------
RL1  VDD CN VSS rppd w=2u l=2.92u b=0 m=1
RL2  VDD CP VSS rppd w=2u l=2.92u b=0 m=1

* ---- emitter followers -------------------------------------------------------
QF1  VDD CP Y  VSS npn13G2 le=900e-9 we=70.0n Nx=2 m=1
QF2  VDD CN YN VSS npn13G2 le=900e-9 we=70.0n Nx=2 m=1

* ---- series resistors, 0.5 V at each follower and 0.25 V at the pair ---------
RF1  Y   TY  VSS rppd w=1.4u l=2.445u b=0 m=1
RF2  YN  TYN VSS rppd w=1.4u l=2.445u b=0 m=1
RE   EP  TE  VSS rppd w=1.4u l=1.085u b=0 m=1

* ---- tails -------------------------------------------------------------------
MT1  TE  VBN VSS VSS sg13_hv_nmos w=40u l=0.8u ng=10 m=1
MT2  TY  VBN VSS VSS sg13_hv_nmos w=40u l=0.8u ng=10 m=1
MT3  TYN VBN VSS VSS sg13_hv_nmos w=40u l=0.8u ng=10 m=1

.ENDS DLYE_X1
