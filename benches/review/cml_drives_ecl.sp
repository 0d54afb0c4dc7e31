ECL switch Vbc when a CML stage drives DLYE_X1, second review case 3
* ==============================================================================
* cml_drives_ecl.sp  DLYE_X1 switch pair driven at CML levels
* ==============================================================================
* Schematic pair of DLYE_X1 with an ideal 1 mA tail. The input high is VDD and
* the low is VDD - 0.30 V, as a DLYC_VL output gives them.

.lib cornerMOShv.lib {moscorner}
.lib cornerHBT.lib {hbtcorner}
.lib cornerRES.lib {rescorner}
.temp {temperature}

.param vsupply = {supply}
vdd vdd 0 {vsupply}
va a 0 {vsupply}
van an 0 {vsupply - 0.3}

* ---- switching pair and loads ------------------------------------------------
XQ1 cn a ep 0 npn13G2 Nx=1
XQ2 cp an ep 0 npn13G2 Nx=1
XR1 vdd cn 0 rppd w=2u l=2.825u b=0 m=1
XR2 vdd cp 0 rppd w=2u l=2.825u b=0 m=1
ITAIL ep 0 1m

.control
op
print v(a)-v(cn)
.endc
.end
