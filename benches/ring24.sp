RING24 free-running oscillation
* ==============================================================================
* ring24.sp  24-stage DLYE_X1 ring, frequency and supply current
* ==============================================================================

* The 1 Tohm shunts let the operating point converge at tt; without them
* every gmin and source step failed on the ring of the redrawn stage.
.option rshunt=1e12

* ---- supply ------------------------------------------------------------------
vsup VDD 0 {vdd}
vss  VSS 0 0

* ---- reference current -------------------------------------------------------
vref_set iref_r VSS 0.4
xref_r   iref_r VSS VSS rppd w=2u l=30.685u b=0 m=1
fref     iref_g VSS vref_set -1
xref_p1  iref_g iref_g VDD VDD sg13_hv_pmos w=4u l=1u
xref_p2  IREF   iref_g VDD VDD sg13_hv_pmos w=4u l=1u

* ---- ring --------------------------------------------------------------------
vpd   PD  0 0
rvbp  VBP VSS 1e9
xring IREF PD VBP Y YN VDD VSS RING24

* One stage starts unbalanced, so the ring leaves its symmetric operating point.
.ic v(xring.s6)={vdd-0.85} v(xring.s6n)={vdd-1.25}

.control
set wr_singlescale
set wr_vecnames
tran 2p 8n
wrdata ring24.txt v(xring.s6) v(xring.s6n) i(vsup)
.endc
.end
