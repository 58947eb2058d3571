*-------------------------------------------------------------------------------
* returnmap_cm2.sp  CMFB2 loop broken at its sense inputs
*-------------------------------------------------------------------------------
.include benches/returnmap_env.inc

* senp and senn forced to x; the return is the output common mode
Xdut sumn sump outp outn x x vcm cm1 cm1 vbp vbpc vbn vbnc vbns vo1ref eqn eqbn aen vdd vddb 0 ota
Vx x 0 0
