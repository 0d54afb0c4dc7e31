headroom of ITAIL_PD driving a DLYE_X1 through power-down and power-up
* ==============================================================================
* headroom_itail_pd.sp  ITAIL_PD and its tail through PD and power-up
* ==============================================================================

* Gear integration and 1 Tohm shunts, as in the DLYE_X1 headroom bench. The
* PD high operating point did not converge without them at 125 C.
.option savecurrents method=gear rshunt=1e12

* ---- supply ------------------------------------------------------------------
* Power-up with PD low, PD pulses, then power-down and power-up with PD high.
vsup VDD 0 dc {vdd} pwl(0 0 20n {vdd} 200n {vdd} 220n 0 250n 0 270n {vdd} 320n {vdd})
vss  VSS 0 0

* ---- power-down input --------------------------------------------------------
* PD is a CMOS level on the same supply. State 0 holds it low, state 1 high.
vpdstate pdstate 0 dc 0 pwl(0 0 80n 0 80.1n 1 120n 1 120.1n 0 160n 0 160.1n 1 320n 1)
bpd      PD 0 v = v(VDD) * v(pdstate)

* ---- reference current -------------------------------------------------------
vref_set iref_r VSS 0.4
xref_r   iref_r VSS VSS rppd w=2u l=30.685u b=0 m=1
fref     iref_g VSS vref_set -1
xref_p1  iref_g iref_g VDD VDD sg13_hv_pmos w=4u l=1u
xref_p2  IREF   iref_g VDD VDD sg13_hv_pmos w=4u l=1u
xbias    IREF PD VBN VBP VDD VSS ITAIL_PD
rvbp     VBP VSS 1e9

* ---- stage on the tail line --------------------------------------------------
ba  A  0 v = max(v(VDD) - 0.85, 0)
ban AN 0 v = max(v(VDD) - 1.25, 0)
x1  A AN Y YN VBN VBP VDD VSS DLYE_X1

* ---- base current reference --------------------------------------------------
* A lone npn13G2 near 100 uA, swept in Vcb, gives the static base current that
* avalanche leaves at each Vcb. An emitter resistor rather than a current
* source sets the current, because the forced emitter left a singular matrix.
vav_b av_b VSS 1.5
vav_c av_c VSS 1.5
rav   av_e VSS 7k
xav   av_c av_b av_e VSS npn13G2 le=900e-9 we=70.0n Nx=1 m=1

.control
* ---- settled states ----------------------------------------------------------
op
listing e > listing.txt
show q > show_q_pd_low.txt
show n > show_n_pd_low.txt
print all > op_pd_low.txt

alter vpdstate dc = 1
op
show q > show_q_pd_high.txt
show n > show_n_pd_high.txt
print all > op_pd_high.txt

dc vav_c 1.0 6.0 10m
write avalanche.raw

* ---- power-up, PD edges, power-up with PD high -------------------------------
tran 1p 320n 0 50p
write tran.raw
.endc
.end
