headroom of RBIAS through power-up and restarts of VBP from either rail
* ==============================================================================
* headroom_rbias.sp  RBIAS settled, powering up and releasing VBP
* ==============================================================================

* Gear integration and 1 Tohm shunts, as in the DLYE_X1 headroom bench, and the
* KLU solver, as in the DLYP4 one.
.option savecurrents method=gear rshunt=1e12 klu

* ---- supply ------------------------------------------------------------------
* VDD is the supply times a ramp control. From every node at 0 V the supply
* ramps up in 20 ns with VBP free, then is cycled twice (down in 20 ns, off for
* 20 ns, up in 20 ns), first with VBP held at VDD and then at VSS.
vramp ramp 0 pwl(0 0 20n 1 80n 1 100n 0 120n 0 140n 1 260n 1 280n 0 300n 0 320n 1)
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

* ---- VBP held at a rail and released -----------------------------------------
* A gated 10 ohm conductance holds VBP at VDD while high is 1 and at VSS while
* low is 1. Each hold starts with the supply off and ends 40 ns after the next
* power-up, so that the loop starts from each rail. A hold switched on while
* powered pulled VBP to VDD in 100 ps, which lifted the trim drain 56 mV above
* VDD, an edge that no start-up makes.
vhigh high 0 pwl(0 0 100n 0 100.1n 1 180n 1 182n 0)
vlow  low  0 pwl(0 0 280n 0 280.1n 1 360n 1 362n 0)
bhigh VDD VBP i = 0.1 * v(high) * (v(VDD) - v(VBP))
blow  VBP VSS i = 0.1 * v(low) * (v(VBP) - v(VSS))

* ---- load --------------------------------------------------------------------
* One DLYP4 on static ECL levels. Every load trim gate sits on VBP at any code,
* so code 0 loads VBP as code 15 does. At code 15 and -40 C the load's
* follower, with its switch saturated while VBP was held at VDD, stopped the
* run with a timestep too small after the release.
ba  A  0 v = max(v(VDD) - 0.85, 0)
ban AN 0 v = max(v(VDD) - 1.25, 0)
x1  A AN Y YN VSS VSS VSS VSS VBN VBP VDD VSS DLYP4

.control
* The operating point of these cells failed now and then on the VBIC
* temperature terms, and optran's fallback left the next op at a supply of 0 V,
* so the settled state is the end of the transient, 80 ns after the last
* release. The loop had settled 60 ns after each release in a trial run.
listing e > listing.txt
tran 1p 440n 0 200p uic
show q > show_q_settled.txt
show n > show_n_settled.txt
write tran.raw
.endc
.end
