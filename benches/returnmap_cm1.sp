* CMFB1 loop, broken at its joint cm1o -> cm1i: cm1i is forced to x; the return is cm1o.
.include benches/returnmap_env.inc
Xdut sumn sump outp outn outp outn vcm cm1o x vbp vbpc vbn vbnc vbnc2 vo1ref eqn eqbn aen vdd vddb 0 ota
Vx x 0 0
