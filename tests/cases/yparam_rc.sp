* one-pole network, RC = 10 ps
* ==============================================================================
* yparam_rc.sp  one-pole network for the Y-parameter reader
* ==============================================================================

* ---- network -----------------------------------------------------------------
gout    c 0 b 0 10m
rout    c 0 1k
cout    c 0 10f

* ---- ports -------------------------------------------------------------------
vport1  b 0 dc 0 ac 0
vport2  c 0 dc 0 ac 0

.control
* ---- Y21 and Y22 -------------------------------------------------------------
alter vport1 ac = 1
ac dec 50 1e+07 1e+12
let y21 = -i(vport2)
set first = $curplot
alter vport1 ac = 0
alter vport2 ac = 1
ac dec 50 1e+07 1e+12
let y22 = -i(vport2)
set second = $curplot

setplot new
let frequency = real({$first}.frequency)
let y21_real = real({$first}.y21)
let y21_imag = imag({$first}.y21)
let y22_real = real({$second}.y22)
let y22_imag = imag({$second}.y22)
setscale frequency
settype admittance y21_real y21_imag y22_real y22_imag
set filetype=ascii
write yparam.raw frequency y21_real y21_imag y22_real y22_imag
quit
.endc
.end
