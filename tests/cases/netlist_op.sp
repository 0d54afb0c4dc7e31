DLYE_X1 on ITAIL_PD, operating point from the generated netlists
* ==============================================================================
* netlist_op.sp  DLYE_X1 biased by ITAIL_PD at tt, 3.3 V
* ==============================================================================
* Run with the kit's .spiceinit in the working folder, whose source path finds
* the corner libraries.

.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include ../../spice/DLYE_X1.spice
.include ../../spice/ITAIL_PD.spice
.temp 27
.option reltol=1e-4

* ---- supplies ----------------------------------------------------------------
vvdd  vdd 0 3.3
vvss  vss 0 0
vcell vdd vdd_cell 0

* ---- IREF: 0.4 V across 4 kohm of rppd, copied from VDD ----------------------
vref_set iref_r vss 0.4
xref_r   iref_r vss vss rppd w=2u l=30.685u b=0 m=1
fref     iref_g vss vref_set -1
xref_p1  iref_g iref_g vdd vdd sg13_hv_pmos w=4u l=1u
xref_p2  iref   iref_g vdd vdd sg13_hv_pmos w=4u l=1u

* ---- bias cell and stage -----------------------------------------------------
vpd   pd 0 0
rvbp  vbp vss 1e9
xbias iref pd vbn vbp vdd vss ITAIL_PD
xdut  a an y yn vbn vbp vdd_cell vss DLYE_X1
va    a  0 2.45
van   an 0 2.05

* ---- A high, then A low ------------------------------------------------------
.control
set num_threads=1
op
let swing_high = v(y) - v(yn)
let idd_high = i(vcell)
print swing_high idd_high
alter va dc=2.05
alter van dc=2.45
op
let swing_low = v(y) - v(yn)
let idd_low = i(vcell)
print swing_low idd_low
quit
.endc
.end
