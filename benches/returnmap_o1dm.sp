*-------------------------------------------------------------------------------
* returnmap_o1dm.sp  o1 differential loop broken at o1p and o1n
*-------------------------------------------------------------------------------
.include benches/returnmap_env.inc

* load sides forced to vdd/2 +- x/2; the return is the drivers' side difference
Xdut sumn sump outp outn outp outn vcm cm1 cm1 vbp vbpc vbn vbnc vbns vo1ref eqn eqbn aen vdd vddb 0 ota
Vx   x         0  0
Efp  xdut.o1p  0  value={vdd/2+v(x)/2}
Efn  xdut.o1n  0  value={vdd/2-v(x)/2}
