DLYE_X1 delay line against the OpenSTA path
* ==============================================================================
* line_dlye_x1.sp  two lines of eight DLYE_X1, edge times
* ==============================================================================

* integration options of the characteriser
.option method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-12

* ---- timing ------------------------------------------------------------------
* The driver's input ramps take 10 ps from 20 to 80 %.
.param edge_first=100p edge_second=600p stop=1.1n ramp=16.667p
.csparam edge_first={edge_first}
.csparam edge_second={edge_second}
.csparam stop={stop}
.csparam ramp={ramp}
.csparam a_high={vdd-0.85}
.csparam a_low={vdd-1.25}

* ---- loads of line max -------------------------------------------------------
* Each output carries max_capacitance of DLYE_X1 pin Y (YN) less the pin
* capacitance of A (AN), both from the corner's Liberty file, so that with the
* next input the total is max_capacitance. signoff gives a deck no corner
* name, so the supply selects the corner. The post script checks every
* capacitor against the Liberty file and fails on any difference.
.param max_cap = 30f
.param pin_a  = {vdd > 3.15 ? 7.36f : 8.17f}
.param pin_an = {vdd > 3.15 ? 7.36f : 8.17f}

* ---- supply ------------------------------------------------------------------
vsup VDD 0 {vdd}
vss  VSS 0 0

* ---- reference current -------------------------------------------------------
vref_set iref_r VSS 0.4
xref_r   iref_r VSS VSS rppd w=2u l=30.685u b=0 m=1
fref     iref_g VSS vref_set -1
xref_p1  iref_g iref_g VDD VDD sg13_hv_pmos w=4u l=1u
xref_p2  IREF   iref_g VDD VDD sg13_hv_pmos w=4u l=1u
xbias    IREF VSS VBN VBP VDD VSS ITAIL_PD
rvbp     VBP VSS 1e9

* ---- driver inputs -----------------------------------------------------------
va  A  0 pwl(0 {vdd-1.25} {edge_first} {vdd-1.25} {edge_first+ramp} {vdd-0.85}
+            {edge_second} {vdd-0.85} {edge_second+ramp} {vdd-1.25})
van AN 0 pwl(0 {vdd-0.85} {edge_first} {vdd-0.85} {edge_first+ramp} {vdd-1.25}
+            {edge_second} {vdd-1.25} {edge_second+ramp} {vdd-0.85})

* ---- line next: the next input is the only load ------------------------------
xnext0 A         AN         next_y0 next_yn0 VBN VBP VDD VSS DLYE_X1
xnext1 next_y0   next_yn0   next_y1 next_yn1 VBN VBP VDD VSS DLYE_X1
xnext2 next_y1   next_yn1   next_y2 next_yn2 VBN VBP VDD VSS DLYE_X1
xnext3 next_y2   next_yn2   next_y3 next_yn3 VBN VBP VDD VSS DLYE_X1
xnext4 next_y3   next_yn3   next_y4 next_yn4 VBN VBP VDD VSS DLYE_X1
xnext5 next_y4   next_yn4   next_y5 next_yn5 VBN VBP VDD VSS DLYE_X1
xnext6 next_y5   next_yn5   next_y6 next_yn6 VBN VBP VDD VSS DLYE_X1
xnext7 next_y6   next_yn6   next_y7 next_yn7 VBN VBP VDD VSS DLYE_X1
xnext8 next_y7   next_yn7   next_y8 next_yn8 VBN VBP VDD VSS DLYE_X1

* ---- line max: max_capacitance on every output -------------------------------
xmax0  A         AN         max_y0  max_yn0  VBN VBP VDD VSS DLYE_X1
xmax1  max_y0    max_yn0    max_y1  max_yn1  VBN VBP VDD VSS DLYE_X1
xmax2  max_y1    max_yn1    max_y2  max_yn2  VBN VBP VDD VSS DLYE_X1
xmax3  max_y2    max_yn2    max_y3  max_yn3  VBN VBP VDD VSS DLYE_X1
xmax4  max_y3    max_yn3    max_y4  max_yn4  VBN VBP VDD VSS DLYE_X1
xmax5  max_y4    max_yn4    max_y5  max_yn5  VBN VBP VDD VSS DLYE_X1
xmax6  max_y5    max_yn5    max_y6  max_yn6  VBN VBP VDD VSS DLYE_X1
xmax7  max_y6    max_yn6    max_y7  max_yn7  VBN VBP VDD VSS DLYE_X1
xmax8  max_y7    max_yn7    max_y8  max_yn8  VBN VBP VDD VSS DLYE_X1

cmax_y1  max_y1  0 {max_cap - pin_a}
cmax_y2  max_y2  0 {max_cap - pin_a}
cmax_y3  max_y3  0 {max_cap - pin_a}
cmax_y4  max_y4  0 {max_cap - pin_a}
cmax_y5  max_y5  0 {max_cap - pin_a}
cmax_y6  max_y6  0 {max_cap - pin_a}
cmax_y7  max_y7  0 {max_cap - pin_a}
cmax_y8  max_y8  0 {max_cap - pin_a}
cmax_yn1 max_yn1 0 {max_cap - pin_an}
cmax_yn2 max_yn2 0 {max_cap - pin_an}
cmax_yn3 max_yn3 0 {max_cap - pin_an}
cmax_yn4 max_yn4 0 {max_cap - pin_an}
cmax_yn5 max_yn5 0 {max_cap - pin_an}
cmax_yn6 max_yn6 0 {max_cap - pin_an}
cmax_yn7 max_yn7 0 {max_cap - pin_an}
cmax_yn8 max_yn8 0 {max_cap - pin_an}

.control
set num_threads=1

* ---- thresholds and loads ----------------------------------------------------
let threshold_delay = 0.5
let threshold_low   = 0.2
let threshold_high  = 0.8
print threshold_delay threshold_low threshold_high > line.txt
print edge_first edge_second stop >> line.txt
foreach net y1 y2 y3 y4 y5 y6 y7 y8 yn1 yn2 yn3 yn4 yn5 yn6 yn7 yn8
  print @cmax_{$net}[capacitance] >> line.txt
end

* ---- edges -------------------------------------------------------------------
* Each edge starts from the operating point of its input state, as the
* Liberty's points do, because an edge that follows another within a
* nanosecond meets tails and npn that have not settled.
let edge_end = edge_second + ramp
foreach edge 1 2
  if $edge = 1
    let from = edge_first
    let until = edge_second
    tran 1p $&until 0 1p
  else
    alter @va[pwl]  = [ 0 $&a_high $&edge_second $&a_high $&edge_end $&a_low ]
    alter @van[pwl] = [ 0 $&a_low $&edge_second $&a_low $&edge_end $&a_high ]
    let from = edge_second
    let until = stop
    tran 1p $&until 0 1p
  end

* ---- levels and crossings ----------------------------------------------------
* Each net's levels are its values where the input edge starts and where
* the run ends, and the edge is timed at fractions of the net's own step.
  foreach line next max
    foreach net y1 y2 y3 y4 y5 y6 y7 yn1 yn2 yn3 yn4 yn5 yn6 yn7
      set node = {$line}_{$net}
      meas tran {$node}_e{$edge}_before find v($node) at=$&from >> line.txt
      meas tran {$node}_e{$edge}_after find v($node) at=$&until >> line.txt
      let step = {$node}_e{$edge}_after - {$node}_e{$edge}_before
      let at = {$node}_e{$edge}_before + threshold_low * step
      meas tran {$node}_e{$edge}_low when v($node)=$&at cross=1 td=$&from >> line.txt
      let at = {$node}_e{$edge}_before + threshold_delay * step
      meas tran {$node}_e{$edge}_delay when v($node)=$&at cross=1 td=$&from >> line.txt
      let at = {$node}_e{$edge}_before + threshold_high * step
      meas tran {$node}_e{$edge}_high when v($node)=$&at cross=1 td=$&from >> line.txt
    end
  end
end
.endc
.end
