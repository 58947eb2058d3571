*-------------------------------------------------------------------------------
* returnmap_o1cm.sp  o1 common-mode loop broken at o1p and o1n
*-------------------------------------------------------------------------------
.include benches/returnmap_env.inc

* The thesis's break point (Chapter 4.3): the load side of both o1 nets is forced to x; the return
* is the mean of the drivers' side.
Xdut sumn sump outp outn outp outn vcm cm1 cm1 vbp vbpc vbn vbnc vbns vo1ref eqn eqbn aen vdd vddb 0 ota
Vx   x         0  0
Vfp  xdut.o1p  x  0
Vfn  xdut.o1n  x  0
