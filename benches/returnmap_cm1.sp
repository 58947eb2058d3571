*-------------------------------------------------------------------------------
* returnmap_cm1.sp  CMFB1 loop broken at cm1o to cm1i
*-------------------------------------------------------------------------------
.include benches/returnmap_env.inc

* cm1i forced to x; the return is cm1o
Xdut sumn sump outp outn outp outn vcm cm1o x vbp vbpc vbn vbnc vbns vo1ref eqn eqbn aen vdd vddb 0 ota
Vx x 0 0
