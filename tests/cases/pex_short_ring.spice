* RING24: two ring nets, S2 smaller than the cell's own Y and A
.SUBCKT RING24 Y YN VBN VDD VSS
Cext_1 S1 VSS 7.5f
Cext_2 S2 VSS 6.5f
.ENDS RING24
