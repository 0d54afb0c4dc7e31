swing of DLYP4 against the RBIAS reference drop
* ==============================================================================
* swing_dlyp4.sp  DLYP4 levels at codes 0, 4 and 15, both input states
* ==============================================================================

* Collector currents are saved for the reference drop. Gear integration,
* because trapezoidal steps stalled on these stages.
.option savecurrents method=gear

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

* ---- walk --------------------------------------------------------------------
* A code needs its own run: ops started afresh and failed now and then on
* these circuits, and so did transients through a code step. Each run is one
* op and a transient that walks the inputs slowly; each point is read at the
* end of its plateau. Where gmin stepping fails, a transient op takes over in
* place of source stepping, after whose failure the transient op failed too. A
* reset before each run clears what a transient op leaves behind, which
* otherwise holds every source of a later analysis at 0 V. Runs are written on
* a 10 ns grid, which holds each plateau end and the reading 20 ns before it,
* because every device current is saved.
* A is high at walk 0 and low at walk 1.
vwalk  walk  0 dc 0 pwl(0 0 100n 0 110n 1 250n 1)
bstate state 0 v = v(walk)

* ---- code pins and ECL inputs ------------------------------------------------
vbit0 bit0 0 dc 0
vbit1 bit1 0 dc 0
vbit2 bit2 0 dc 0
vbit3 bit3 0 dc 0
bd0   D0 0 v = v(VDD) * v(bit0)
bd1   D1 0 v = v(VDD) * v(bit1)
bd2   D2 0 v = v(VDD) * v(bit2)
bd3   D3 0 v = v(VDD) * v(bit3)
ba    A  0 v = v(VDD) - 0.85 - 0.4*v(state)
ban   AN 0 v = v(VDD) - 1.25 + 0.4*v(state)

* ---- stage and its load ------------------------------------------------------
x1 A AN Y  YN  D0 D1 D2 D3 VBN VBP VDD VSS DLYP4
x2 Y YN Y2 YN2 D0 D1 D2 D3 VBN VBP VDD VSS DLYP4

.control
listing e > listing.txt
* ---- code 0 ------------------------------------------------------------------
optran 1 1 0 1n 1u 100n
tran 10n 250n 0 1n
linearize
write walk_c0.raw

* ---- code 4 ------------------------------------------------------------------
reset
alter vbit2 dc = 1
optran 1 1 0 1n 1u 100n
tran 10n 250n 0 1n
linearize
write walk_c4.raw

* ---- code 15 -----------------------------------------------------------------
reset
alter vbit0 dc = 1
alter vbit1 dc = 1
alter vbit2 dc = 1
alter vbit3 dc = 1
optran 1 1 0 1n 1u 100n
tran 10n 250n 0 1n
linearize
write walk_c15.raw
.endc
.end
