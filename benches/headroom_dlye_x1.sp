headroom of chained DLYE_X1 stages
* ==============================================================================
* headroom_dlye_x1.sp  DLYE_X1 chain settled, switching and powering up
* ==============================================================================

* Gear integration, because trapezoidal steps stalled on the first edge at
* 125 C with a timestep too small. The 1 Tohm shunts let the operating points
* converge at -40 C; without them ngspice fell back to a transient op from the
* supply's 0 V start.
.option savecurrents method=gear rshunt=1e12

* ---- supply ------------------------------------------------------------------
* vsup holds the supply for the settled states and the edge transient. vramp,
* in series, starts the power-up transient from 0 V and ramps the supply.
vsup  VDD vramp dc {vdd}
vramp vramp 0 dc 0 pwl(0 {-vdd} 20n 0)
vss   VSS 0 0

* ---- reference current -------------------------------------------------------
vref_set iref_r VSS 0.4
xref_r   iref_r VSS VSS rppd w=2u l=30.685u b=0 m=1
fref     iref_g VSS vref_set -1
xref_p1  iref_g iref_g VDD VDD sg13_hv_pmos w=4u l=1u
xref_p2  IREF   iref_g VDD VDD sg13_hv_pmos w=4u l=1u
xbias    IREF VSS VBN VBP VDD VSS ITAIL_PD
rvbp     VBP VSS 1e9

* ---- ECL inputs --------------------------------------------------------------
* The input levels follow the supply, as a driving follower's would, and
* never fall below VSS. State 0 puts A high, state 1 puts A low.
vstate state 0 dc 0 pulse(0 1 60n 20p 20p 980p 2n 3)
ba     A  0 v = max(v(VDD) - 0.85 - 0.4*v(state), 0)
ban    AN 0 v = max(v(VDD) - 1.25 + 0.4*v(state), 0)

* ---- chain and load ----------------------------------------------------------
x1 A  AN  Y1 YN1 VBN VBP VDD VSS DLYE_X1
x2 Y1 YN1 Y2 YN2 VBN VBP VDD VSS DLYE_X1
x3 Y2 YN2 Y3 YN3 VBN VBP VDD VSS DLYE_X1
x4 Y3 YN3 Y4 YN4 VBN VBP VDD VSS DLYE_X1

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
show q > show_q_a_high.txt
show n > show_n_a_high.txt
print all > op_a_high.txt

alter vstate dc = 1
op
show q > show_q_a_low.txt
show n > show_n_a_low.txt
print all > op_a_low.txt

* Both inputs at VDD - 1.05 V, where the common emitter and the pair tail's
* drain sit lowest.
alter vstate dc = 0.5
op
show q > show_q_crossing.txt
show n > show_n_crossing.txt
print all > op_crossing.txt

dc vav_c 1.0 6.0 10m
write avalanche.raw

* ---- power-up ----------------------------------------------------------------
* The supply ramps and the chain settles with A high; the edges follow in
* their own run.
tran 1p 58n 0 10p
write tran.raw

* ---- input edges -------------------------------------------------------------
* From the settled state with A high and the supply held, three periods of
* the inputs. A switch's collector overshoots VDD and its common emitter dips
* for 2 to 3 ps while it takes the current over, so no step exceeds 0.2 ps.
alter @vramp[pwl] = [ 0 0 1 0 ]
alter @vstate[pulse] = [ 0 1 0.2n 20p 20p 980p 2n 3 ]
tran 0.1p 6.2n 0 0.2p
write edges.raw
.endc
.end
