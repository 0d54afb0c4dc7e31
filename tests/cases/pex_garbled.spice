* DLYE_X1: netlist with a garbled capacitance
.SUBCKT DLYE_X1 A AN Y YN VBN VBP VDD VSS
Cext_1 A AN 0.5f
Cext_2 A VSS 1.5q
Cext_3 Y VSS 3f
.ENDS DLYE_X1
