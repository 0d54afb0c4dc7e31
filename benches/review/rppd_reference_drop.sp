rppd reference drop at a fixed current, second review case 1
* ==============================================================================
* rppd_reference_drop.sp  RBIAS reference drop against the resistor corner
* ==============================================================================
* Run with the kit's .spiceinit, once with res_typ at 27 C and once with
* res_wcs at 125 C (make review).

.lib cornerRES.lib {rescorner}
.temp {temperature}

* ---- 1 kohm of rppd carrying 5 x 80 uA ---------------------------------------
XR ref 0 0 rppd w=1u l=3.5u b=0 m=1
IREF 0 ref 400u

.control
op
print v(ref)
.endc
.end
