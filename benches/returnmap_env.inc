*-------------------------------------------------------------------------------
* returnmap_env.inc  DC surroundings of the core for return maps
*-------------------------------------------------------------------------------
.include cells/sc2x.spice
.include benches/env.inc

* 1 GOhm from every node to ground (.option rshunt): at cold, with a loop forced to a rail, some
* internal nodes sit between two off devices; the shunt gives them a DC path and moves the
* return map by about 1 % (a 10 MOhm node against 1 GOhm), far from changing its crossings.
.option rshunt=1e9

*-------------------------------------------------------------------------------
* Supplies
*-------------------------------------------------------------------------------
Vdd    vdd    0     {vdd}
Vddb   vddb   0     {vdd}

*-------------------------------------------------------------------------------
* Bias
*-------------------------------------------------------------------------------
Xbias  iref ben vbp vbpc vbn vbnc vbns vcmi vo1ref vdd 0 bias
Xref   iref   vdd   0      irefsrc
Xvcm   vcm    0     vcmsrc

*-------------------------------------------------------------------------------
* Control pins and phases
*-------------------------------------------------------------------------------
* Phase 1: no external loop is closed and no capacitor plate floats. eq and hold off, amp_en on.
Vben   ben    0     {vdd}
Vaen   aen    0     {vdd}
Veq    eqn    0     0
Veqb   eqbn   0     {vdd}
Vp1e   p1e    0     {vdd}
Vp1eb  p1eb   0     0
Vp1    p1     0     {vdd}
Vp1b   p1b    0     0
Vp2    p2     0     0
Vp2b   p2b    0     {vdd}

*-------------------------------------------------------------------------------
* Input and summing nodes
*-------------------------------------------------------------------------------
* the summing nodes held at vcmi through the p1e switches
Vinp   vinp   0     {vdd/2}
Vinn   vinn   0     {vdd/2}
Xsc    vinp vinn vcm vcmi sump sumn outp outn p1 p1b p1e p1eb p2 p2b vdd 0 sc2x
