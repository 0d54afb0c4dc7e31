start-up of RBIAS with 8 DLYP4 from VBP held at VDD or VSS
* ==============================================================================
* rbias_start.sp  swing of the first DLYP4 after VBP is released
* ==============================================================================

* Gear integration, because trapezoidal steps stalled on these stages.
.option method=gear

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

* ---- code 15 and inputs ------------------------------------------------------
* A high, so the swing of a stage is v(CP) - v(CN).
bd  D  0 v = v(VDD)
ba  A  0 v = v(VDD) - 0.85
ban AN 0 v = v(VDD) - 1.25

* ---- eight stages on VBP -----------------------------------------------------
x1 A AN Y1 YN1 D D D D VBN VBP VDD VSS DLYP4
x2 A AN Y2 YN2 D D D D VBN VBP VDD VSS DLYP4
x3 A AN Y3 YN3 D D D D VBN VBP VDD VSS DLYP4
x4 A AN Y4 YN4 D D D D VBN VBP VDD VSS DLYP4
x5 A AN Y5 YN5 D D D D VBN VBP VDD VSS DLYP4
x6 A AN Y6 YN6 D D D D VBN VBP VDD VSS DLYP4
x7 A AN Y7 YN7 D D D D VBN VBP VDD VSS DLYP4
x8 A AN Y8 YN8 D D D D VBN VBP VDD VSS DLYP4

* ---- VBP hold ----------------------------------------------------------------
* One op with VBP free, then one transient holds and releases VBP twice,
* because fresh ops of this circuit failed now and then, worst with VBP at a
* rail. The hold conductance rises by a decade every 100 ns up to 1 S, since
* faster pulls drove the replica npn into saturation too fast for ngspice. It
* holds VBP at VDD from 50 ns, lets go at 950 ns, holds it at VSS from 1600 ns
* and lets go at 2500 ns. Each hold settles for 300 ns at full strength, and
* each release has 600 ns.
vgrip grip 0 dc 0 pwl(0 0 50n 0 650n 1 950n 1 950.01n 0 1600n 0 2200n 1 2500n 1 2500.01n 0
+                     3100n 0)
vrail rail 0 dc 1 pwl(0 1 1550n 1 1551n 0 3100n 0)
bhold VBP 0 i = 1e-6 * (pow(10, 6 * v(grip)) - 1) * (v(VBP) - v(VDD) * v(rail))

.control
* Where gmin stepping fails, a transient op takes over in place of source
* stepping, after whose failure the transient op failed too.
optran 1 1 0 1n 1u 100n
tran 1n 3100n
write start.raw v(vdd) v(vbp) v(grip) v(x1.cp) v(x1.cn)
.endc
.end
