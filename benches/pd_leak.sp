supply current of an ITAIL_PD and DLYE_X1 row with PD high
* ==============================================================================
* pd_leak.sp  row supply current in power-down
* ==============================================================================

* ---- supplies ----------------------------------------------------------------
* The row's cells have their own source, so the reference mirror's current
* is not counted. ITAIL_PD's VDD pin is on it for that reason.
vsup VDD  0 {vdd}
vrow VROW 0 {vdd}
vss  VSS  0 0
vpd  PD   0 {vdd}

* ---- reference current -------------------------------------------------------
vref_set iref_r VSS 0.4
xref_r   iref_r VSS VSS rppd w=2u l=30.685u b=0 m=1
fref     iref_g VSS vref_set -1
xref_p1  iref_g iref_g VDD VDD sg13_hv_pmos w=4u l=1u
xref_p2  IREF   iref_g VDD VDD sg13_hv_pmos w=4u l=1u
xbias    IREF PD VBN VBP VROW VSS ITAIL_PD
rvbp     VBP VSS 1e9

* ---- row ---------------------------------------------------------------------
va  A  0 {vdd-0.85}
van AN 0 {vdd-1.25}
x1  A AN Y YN VBN VBP VROW VSS DLYE_X1

.control
op
let row_idd_ua = -i(vrow) * 1e6
print row_idd_ua
.endc
.end
