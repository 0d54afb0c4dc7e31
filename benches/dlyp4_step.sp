code step of 8 DLYP4 on one RBIAS between codes 0 and 15
* ==============================================================================
* dlyp4_step.sp  8 DLYP4 on one RBIAS stepped between codes 0 and 15
* ==============================================================================

* Gear integration, 1 Tohm shunts and KLU, as in the DLYP4 headroom bench.
.option savecurrents method=gear rshunt=1e12 klu

* ---- supply ------------------------------------------------------------------
vsup VDD 0 {vdd}
vss  VSS 0 0

* ---- reference current and bias ----------------------------------------------
vref_set iref_r VSS 0.4
xref_r   iref_r VSS VSS rppd w=2u l=30.685u b=0 m=1
fref     iref_g VSS vref_set -1
xref_p1  iref_g iref_g VDD VDD sg13_hv_pmos w=4u l=1u
xref_p2  IREF   iref_g VDD VDD sg13_hv_pmos w=4u l=1u
xbias    IREF VSS VBN VBP VDD VSS ITAIL_PD
xrbias   VBN VBP VDD VSS RBIAS

* ---- static ECL input --------------------------------------------------------
ba  A  0 v = v(VDD) - 0.85
ban AN 0 v = v(VDD) - 1.25

* ---- code --------------------------------------------------------------------
* Every D of every cell follows one control, 0 for code 0 and 1 for code 15,
* which steps up at 20 ns and back at 120 ns, 100 ps each way.
vcode code 0 pwl(0 0 20n 0 20.1n 1 120n 1 120.1n 0)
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
listing e > listing.txt

* ---- operating point and steps -----------------------------------------------
* Newton from all nodes at 0 V fails on these cells (the VBIC thermal terms
* see NaN, and gmin and source stepping stall), so gmin stepping is tried
* once and, where it fails (at tt), a transient op ramps every source up over
* 100 ns and holds it to 1 us in place of source stepping. The transient then
* starts from a converged op at code 0, and the post script refuses a run in
* which anything moves before the first step.
optran 1 1 0 1n 1u 100n
tran 1p 180n 0 100p
write tran.raw

.endc
.end
