* RING24: one stage pair coupled more strongly than in the cell
.SUBCKT RING24 Y YN VBN VDD VSS
Cext_1 S1 S1N 2f
Cext_2 S1 VSS 6.7f
Cext_3 S1 VDD 0.3f
Cext_4 S1N VSS 6.9f
.ENDS RING24
