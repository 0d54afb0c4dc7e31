* RING24 with a DLYE_X1 subcircuit beside it
.SUBCKT DLYE_X1 A AN Y YN VBN VBP VDD VSS
Cext_1 Y VSS 3f
.ENDS DLYE_X1
.SUBCKT RING24 Y YN VBN VDD VSS
Cext_1 Y VSS 12f
.ENDS RING24
