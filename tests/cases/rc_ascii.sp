rc step for an ascii raw file
* ==============================================================================
* rc_ascii.sp  RC step written as an ascii raw file
* ==============================================================================

* ---- network -----------------------------------------------------------------
v1      in 0 pulse(0 1 100p 100p)
r1      in out 1k
c1      out 0 200f

.control
* ---- step --------------------------------------------------------------------
tran 10p 1n 0 200p
set filetype=ascii
write rc_ascii.raw v(in) v(out) i(v1)
quit
.endc
.end
