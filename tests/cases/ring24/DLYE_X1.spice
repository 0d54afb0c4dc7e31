* DLYE_X1: small klayout-pex style netlist for the RING24 tests
.SUBCKT DLYE_X1 A AN Y YN VBN VBP VDD VSS
X$1 Y VBN VSS VSS sg13_hv_nmos w=4e-06 l=8e-07 as=1.36e-12 ad=7.6e-13
+ ps=8.68e-06 pd=4.38e-06
X$2 YN VBN VSS VSS sg13_hv_nmos w=4e-06 l=8e-07 as=1.36e-12 ad=7.6e-13
+ ps=8.68e-06 pd=4.38e-06
Cext_1 A AN 0.5f
Cext_2 A VSS 1.5f
Cext_3 AN VSS 2f
Cext_4 Y VSS 3f
Cext_5 YN VSS 3.5f
Cext_6 A Y 0.25f
Cext_7 AN YN 0.25f
Cext_8 Y
+ VDD 1f
Cext_9 VBN VSS 7.4f
.ENDS DLYE_X1
