VBN recovery of a row of 24 DLYE_X1 after PD
* ==============================================================================
* vbn_recovery.sp  ITAIL_PD biasing 24 stages, VBN after PD falls
* ==============================================================================

.option method=gear

* ---- supply ------------------------------------------------------------------
vsup VDD 0 {vdd}
vss  VSS 0 0

* ---- reference current -------------------------------------------------------
vref_set iref_r VSS 0.4
xref_r   iref_r VSS VSS rppd w=2u l=30.685u b=0 m=1
fref     iref_g VSS vref_set -1
xref_p1  iref_g iref_g VDD VDD sg13_hv_pmos w=4u l=1u
xref_p2  IREF   iref_g VDD VDD sg13_hv_pmos w=4u l=1u

* ---- bias with power-down ----------------------------------------------------
vpd   PD 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
xbias IREF PD VBN VBP VDD VSS ITAIL_PD
rvbp  VBP VSS 1e9

* ---- stages, inputs held -----------------------------------------------------
va  A  0 {vdd - 0.85}
van AN 0 {vdd - 1.25}
x1  A AN y1 yn1 VBN VBP VDD VSS DLYE_X1
x2  A AN y2 yn2 VBN VBP VDD VSS DLYE_X1
x3  A AN y3 yn3 VBN VBP VDD VSS DLYE_X1
x4  A AN y4 yn4 VBN VBP VDD VSS DLYE_X1
x5  A AN y5 yn5 VBN VBP VDD VSS DLYE_X1
x6  A AN y6 yn6 VBN VBP VDD VSS DLYE_X1
x7  A AN y7 yn7 VBN VBP VDD VSS DLYE_X1
x8  A AN y8 yn8 VBN VBP VDD VSS DLYE_X1
x9  A AN y9 yn9 VBN VBP VDD VSS DLYE_X1
x10 A AN y10 yn10 VBN VBP VDD VSS DLYE_X1
x11 A AN y11 yn11 VBN VBP VDD VSS DLYE_X1
x12 A AN y12 yn12 VBN VBP VDD VSS DLYE_X1
x13 A AN y13 yn13 VBN VBP VDD VSS DLYE_X1
x14 A AN y14 yn14 VBN VBP VDD VSS DLYE_X1
x15 A AN y15 yn15 VBN VBP VDD VSS DLYE_X1
x16 A AN y16 yn16 VBN VBP VDD VSS DLYE_X1
x17 A AN y17 yn17 VBN VBP VDD VSS DLYE_X1
x18 A AN y18 yn18 VBN VBP VDD VSS DLYE_X1
x19 A AN y19 yn19 VBN VBP VDD VSS DLYE_X1
x20 A AN y20 yn20 VBN VBP VDD VSS DLYE_X1
x21 A AN y21 yn21 VBN VBP VDD VSS DLYE_X1
x22 A AN y22 yn22 VBN VBP VDD VSS DLYE_X1
x23 A AN y23 yn23 VBN VBP VDD VSS DLYE_X1
x24 A AN y24 yn24 VBN VBP VDD VSS DLYE_X1

.control
set num_threads=1
tran 0.5n 250n
meas tran vbn_v find v(vbn) at=250n
let within = vbn_v * 0.99
meas tran vbn_t99 when v(vbn)=$&within rise=1
let settle_ns = (vbn_t99 - 10.1e-9) * 1e9
print settle_ns
.endc
.end
