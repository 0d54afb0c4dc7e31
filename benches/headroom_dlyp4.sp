headroom of DLYP4 chains at codes 0 and 15 on ITAIL_PD and RBIAS
* ==============================================================================
* headroom_dlyp4.sp  DLYP4 chains settled, switching and powering up
* ==============================================================================

* Gear integration and 1 Tohm shunts, as in the DLYE_X1 headroom bench. KLU
* solves the eight cells several times faster than the default solver.
.option savecurrents method=gear rshunt=1e12 klu

* ---- supply ------------------------------------------------------------------
* VDD is the supply times a ramp control, which rises from 0 in 20 ns.
vramp ramp 0 pwl(0 0 20n 1)
esup  VDD 0 ramp 0 {vdd}
vss   VSS 0 0

* ---- reference current and bias ----------------------------------------------
vref_set iref_r VSS 0.4
xref_r   iref_r VSS VSS rppd w=2u l=30.685u b=0 m=1
fref     iref_g VSS vref_set -1
xref_p1  iref_g iref_g VDD VDD sg13_hv_pmos w=4u l=1u
xref_p2  IREF   iref_g VDD VDD sg13_hv_pmos w=4u l=1u
xbias    IREF VSS VBN VBP VDD VSS ITAIL_PD
xrbias   VBN VBP VDD VSS RBIAS

* ---- ECL inputs --------------------------------------------------------------
* The input levels follow the supply, as a driving follower's would, and
* never fall below VSS. State 0 puts A high, state 1 puts A low. Three pulses
* of 1 ns start at 180 ns, and the last edge leaves A low.
vstate state 0 pwl(0 0 180n 0 180.02n 1 181n 1 181.02n 0 182n 0 182.02n 1 183n 1
+                  183.02n 0 184n 0 184.02n 1)
ba     A  0 v = max(v(VDD) - 0.85 - 0.4*v(state), 0)
ban    AN 0 v = max(v(VDD) - 1.25 + 0.4*v(state), 0)

* ---- chains ------------------------------------------------------------------
* Both chains share the inputs and the bias, one at code 0 and one at code 15,
* so that each state and edge holds both codes. Eight cells is the most that
* one RBIAS may bias.
x1 A  AN  Y1 YN1 VSS VSS VSS VSS VBN VBP VDD VSS DLYP4
x2 Y1 YN1 Y2 YN2 VSS VSS VSS VSS VBN VBP VDD VSS DLYP4
x3 Y2 YN2 Y3 YN3 VSS VSS VSS VSS VBN VBP VDD VSS DLYP4
x4 Y3 YN3 Y4 YN4 VSS VSS VSS VSS VBN VBP VDD VSS DLYP4
x5 A  AN  Y5 YN5 VDD VDD VDD VDD VBN VBP VDD VSS DLYP4
x6 Y5 YN5 Y6 YN6 VDD VDD VDD VDD VBN VBP VDD VSS DLYP4
x7 Y6 YN6 Y7 YN7 VDD VDD VDD VDD VBN VBP VDD VSS DLYP4
x8 Y7 YN7 Y8 YN8 VDD VDD VDD VDD VBN VBP VDD VSS DLYP4

.control
* The operating point of these cells failed now and then on the VBIC
* temperature terms, and optran's fallback left the next op at a supply of 0 V,
* so the settled states come from one transient that powers up from every
* node at 0 V. It pauses at 179 ns with A high, after RBIAS has set VBP, and
* ends 35 ns after the last edge with A low. The power-up stopped with a
* timestep too small at a 1 ns maximum step, and a 10 ps one moved no worst
* value by more than 10 mV from this 200 ps.
listing e > listing.txt
stop when time > 179n

* ---- power-up and settled A high ---------------------------------------------
tran 1p 220n 0 200p uic
let pause_time = time[length(time) - 1]
print pause_time > pause_a_high.txt
show q > show_q_a_high.txt
show n > show_n_a_high.txt

* ---- edges and settled A low -------------------------------------------------
delete all
resume
show q > show_q_a_low.txt
show n > show_n_a_low.txt
write tran.raw
.endc
.end
