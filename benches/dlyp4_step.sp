code step of 8 DLYP4 on one RBIAS between codes 0 and 15
* ==============================================================================
* dlyp4_step.sp  8 DLYP4 on one RBIAS stepped between codes 0 and 15
* ==============================================================================

* Gear integration, 1 Tohm shunts and KLU, as in the DLYP4 headroom bench.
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

* ---- static ECL input --------------------------------------------------------
ba  A  0 v = max(v(VDD) - 0.85, 0)
ban AN 0 v = max(v(VDD) - 1.25, 0)

* ---- code --------------------------------------------------------------------
* Every D of every cell follows one control, 0 for code 0 and 1 for code 15,
* which steps up at 200 ns and back at 300 ns. Its 100 ps edges are those of
* PD in the ITAIL_PD headroom bench.
vcode code 0 pwl(0 0 200n 0 200.1n 1 300n 1 300.1n 0)
bd    D  0 v = v(VDD) * v(code)

* ---- chain -------------------------------------------------------------------
x1 A  AN  Y1 YN1 D D D D VBN VBP VDD VSS DLYP4
x2 Y1 YN1 Y2 YN2 D D D D VBN VBP VDD VSS DLYP4
x3 Y2 YN2 Y3 YN3 D D D D VBN VBP VDD VSS DLYP4
x4 Y3 YN3 Y4 YN4 D D D D VBN VBP VDD VSS DLYP4
x5 Y4 YN4 Y5 YN5 D D D D VBN VBP VDD VSS DLYP4
x6 Y5 YN5 Y6 YN6 D D D D VBN VBP VDD VSS DLYP4
x7 Y6 YN6 Y7 YN7 D D D D VBN VBP VDD VSS DLYP4
x8 Y7 YN7 Y8 YN8 D D D D VBN VBP VDD VSS DLYP4

.control
* The operating point of these cells failed now and then on the VBIC
* temperature terms, so the run powers up from every node at 0 V and RBIAS
* sets VBP before the first step, about 150 ns after the ramp. Only the steps
* are judged here, and the power-up in the DLYP4 headroom bench.
listing e > listing.txt
tran 1p 360n 0 100p uic
write tran.raw
.endc
.end
