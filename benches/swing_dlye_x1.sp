swing of DLYE_X1 against its tail current and load resistance
* ==============================================================================
* swing_dlye_x1.sp  DLYE_X1 output levels at both input states
* ==============================================================================

* ---- supply ------------------------------------------------------------------
vsup VDD 0 {vdd}
vss  VSS 0 0

* ---- reference current -------------------------------------------------------
vref_set iref_r VSS 0.4
xref_r   iref_r VSS VSS rppd w=2u l=30.685u b=0 m=1
fref     iref_g VSS vref_set -1
xref_p1  iref_g iref_g VDD VDD sg13_hv_pmos w=4u l=1u
xref_p2  IREF   iref_g VDD VDD sg13_hv_pmos w=4u l=1u
xbias    IREF VSS VBN VBP VDD VSS ITAIL_PD
rvbp     VBP VSS 1e9

* ---- ECL inputs --------------------------------------------------------------
* State 0 puts A high, state 1 puts A low.
vstate state 0 dc 0
ba     A  0 v = v(VDD) - 0.85 - 0.4*v(state)
ban    AN 0 v = v(VDD) - 1.25 + 0.4*v(state)

* ---- stage and its load ------------------------------------------------------
x1 A AN Y  YN  VBN VBP VDD VSS DLYE_X1
x2 Y YN Y2 YN2 VBN VBP VDD VSS DLYE_X1

.control
op
listing e > listing.txt
show q > show_q_a_high.txt
print all > op_a_high.txt

alter vstate dc = 1
op
show q > show_q_a_low.txt
print all > op_a_low.txt
.endc
.end
