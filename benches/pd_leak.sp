supply current of a row of ITAIL_PD, DLYE_X1, DLYP4 and RBIAS with PD high
* ==============================================================================
* pd_leak.sp  row supply current in power-down
* ==============================================================================

* ---- walk --------------------------------------------------------------------
* An op of the powered-down row started afresh failed (a NaN in the VBIC
* thermal limiting, then a failed transient op), so each code is one DC sweep
* in which every supply, PD, the code pins and the reference come up together
* from 0 V, each point solved from the one before. A sweep that took the code
* pins across their threshold with the supply up failed there, so the code
* gets a sweep of its own. The figure is the larger of the two currents, each
* read at the end of its sweep.
vwalk walk 0 dc 0
bramp ramp 0 v = min(max(v(walk), 0), 1)
vbit  bit  0 dc 0

* ---- supplies ----------------------------------------------------------------
* The row's cells have their own source, so the reference mirror's current
* is not counted. ITAIL_PD's VDD pin is on it for that reason. vrow senses
* the row's current.
esup VDD   0 ramp 0 {vdd}
erow VFEED 0 ramp 0 {vdd}
vrow VFEED VROW 0
vss  VSS   0 0
epd  PD    0 ramp 0 {vdd}

* ---- reference current -------------------------------------------------------
vref_set iref_r iref_e 0
eref     iref_e VSS ramp 0 0.4
xref_r   iref_r VSS VSS rppd w=2u l=30.685u b=0 m=1
fref     iref_g VSS vref_set -1
xref_p1  iref_g iref_g VDD VDD sg13_hv_pmos w=4u l=1u
xref_p2  IREF   iref_g VDD VDD sg13_hv_pmos w=4u l=1u
xbias    IREF PD VBN VBP VROW VSS ITAIL_PD

* ---- row ---------------------------------------------------------------------
* RBIAS drives VBP. The code pins come from logic outside the row, so their
* current is not counted.
ea     A    0 ramp 0 {vdd-0.85}
ean    AN   0 ramp 0 {vdd-1.25}
bcode  CODE 0 v = v(VDD) * v(bit)
x1     A AN Y  YN  VBN VBP VROW VSS DLYE_X1
x2     A AN Y2 YN2 CODE CODE CODE CODE VBN VBP VROW VSS DLYP4
xrbias VBN VBP VROW VSS RBIAS

.control
* ---- code 0 ------------------------------------------------------------------
dc vwalk 0 1 10m
let code_ua = i(vrow)[100] * 1e6

* ---- code 15 -----------------------------------------------------------------
reset
alter vbit dc = 1
dc vwalk 0 1 10m
let code0_ua  = dc1.code_ua
let code15_ua = i(vrow)[100] * 1e6
print code0_ua code15_ua
let row_idd_ua = (code0_ua + code15_ua + abs(code0_ua - code15_ua)) / 2
print row_idd_ua
.endc
.end
