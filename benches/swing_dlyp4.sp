swing of DLYP4 against the RBIAS reference drop
* ==============================================================================
* swing_dlyp4.sp  DLYP4 levels at codes 0, 4 and 15, both input states
* ==============================================================================

* Collector currents are saved for the reference drop. The 1 Tohm shunts give
* every node a path to VSS while the supply is still low.
.option savecurrents method=gear rshunt=1e12

* ---- walk --------------------------------------------------------------------
* An op started afresh at full supply failed on these cells (a NaN in the
* VBIC thermal limiting, then gmin and source stepping), and the transient op
* that ngspice falls back to is no operating point. Each code is therefore
* one DC sweep of the walk, which solves every point from the one before: from
* 0 to 1 the supply and the reference come up together from 0 V, and from 1 to
* 2 the inputs move from A high to A low. Every point is a converged
* operating point, read at walk 1 (A high) and walk 2 (A low).
vwalk  walk  0 dc 0
bramp  ramp  0 v = min(max(v(walk), 0), 1)
bstate state 0 v = min(max(v(walk) - 1, 0), 1)

* ---- supply ------------------------------------------------------------------
esup VDD 0 ramp 0 {vdd}
vss  VSS 0 0

* ---- reference current and bias ----------------------------------------------
* The reference is 0.4 V across the rppd at the end of the ramp, as in every
* other bench.
vref_set iref_r iref_e 0
eref     iref_e VSS ramp 0 0.4
xref_r   iref_r VSS VSS rppd w=2u l=30.685u b=0 m=1
fref     iref_g VSS vref_set -1
xref_p1  iref_g iref_g VDD VDD sg13_hv_pmos w=4u l=1u
xref_p2  IREF   iref_g VDD VDD sg13_hv_pmos w=4u l=1u
xbias    IREF VSS VBN VBP VDD VSS ITAIL_PD
xrbias   VBN VBP VDD VSS RBIAS

* ---- code pins and ECL inputs ------------------------------------------------
vbit0 bit0 0 dc 0
vbit1 bit1 0 dc 0
vbit2 bit2 0 dc 0
vbit3 bit3 0 dc 0
bd0   D0 0 v = v(VDD) * v(bit0)
bd1   D1 0 v = v(VDD) * v(bit1)
bd2   D2 0 v = v(VDD) * v(bit2)
bd3   D3 0 v = v(VDD) * v(bit3)
ba    A  0 v = v(VDD) - 0.85*v(ramp) - 0.4*v(state)
ban   AN 0 v = v(VDD) - 1.25*v(ramp) + 0.4*v(state)

* ---- stage and its load ------------------------------------------------------
x1 A AN Y  YN  D0 D1 D2 D3 VBN VBP VDD VSS DLYP4
x2 Y YN Y2 YN2 D0 D1 D2 D3 VBN VBP VDD VSS DLYP4

.control
listing e > listing.txt
* ---- code 0 ------------------------------------------------------------------
dc vwalk 0 2 10m
write walk_c0.raw

* ---- code 4 ------------------------------------------------------------------
reset
alter vbit2 dc = 1
dc vwalk 0 2 10m
write walk_c4.raw

* ---- code 15 -----------------------------------------------------------------
reset
alter vbit0 dc = 1
alter vbit1 dc = 1
alter vbit2 dc = 1
alter vbit3 dc = 1
dc vwalk 0 2 10m
write walk_c15.raw
.endc
.end
