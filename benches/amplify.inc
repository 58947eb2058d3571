*-------------------------------------------------------------------------------
* amplify.inc  the stage held in its amplify phase, loops open to probes
*-------------------------------------------------------------------------------
.include benches/env.inc
.include cells/sc2x.spice

.param boost = 0
.param dmv   = 0  dmi = 0
.param c2v   = 0  c2i = 0
.param c1v   = 0  c1i = 0

*-------------------------------------------------------------------------------
* Supplies
*-------------------------------------------------------------------------------
Vdd    vdd    0     {vdd}
Vddb   vddb   0     {vdd}
Xref   iref   vdd   0      irefsrc
Xvcm   vcm    0     vcmsrc

*-------------------------------------------------------------------------------
* Stage
*-------------------------------------------------------------------------------
* furrow_slew's joins, with the outputs and cm1 opened for the probes
Xbias  iref ben vbp vbpc vbn vbnc vbns vcmi vo1ref vdd 0 bias
Xdrv   ph1 ph1e ph2 aen hld p1 p1b p1e p1eb p2 p2b eq eqb vdd 0 phdrv
Xsc    vinp vinn vcm vcmi sump sumn soutp soutn p1 p1b p1e p1eb p2 p2b vdd 0 sc2x
Xota   sumn sump outp outn senp senn vcm cm1o cm1i vbp vbpc vbn vbnc vbns vo1ref eq eqb aen
+      vdd vddb 0 ota

* control pins at their running levels
Rben   vdd    ben   1k
Raen   vdd    aen   1k
Rhld   hld    0     1k

*-------------------------------------------------------------------------------
* Phases
*-------------------------------------------------------------------------------
* held in phase 2
Vclk1  k1     0     0
Vclk2  k2     0     {vdd}
Rph1   k1     ph1   1k
Rph1e  k1     ph1e  1k
Rph2   k2     ph2   1k

*-------------------------------------------------------------------------------
* Input
*-------------------------------------------------------------------------------
* zero differential input
Vinp   vinp   0     {vdd/2}
Vinn   vinn   0     {vdd/2}

*-------------------------------------------------------------------------------
* Load
*-------------------------------------------------------------------------------
* next stage with its switches closed
Xld    soutp soutn ldp ldn topp topn k2 k2 vcm vdd 0 nextstage

*-------------------------------------------------------------------------------
* DC servo
*-------------------------------------------------------------------------------
* The summing nodes see only capacitors in phase 2, so the differential loop is open at DC and a
* mismatch sample's offset would rail the outputs. This servo returns half the output difference,
* low-passed at 1 mHz, to the summing nodes through 1 GOhm, which holds the outputs near twice the
* offset as phase 2 does and closes its own loop near 0.4 Hz, far below the first AC point. Its
* resistors make no noise: they are the bench's, and 1 GOhm on a summing node would add tens of uV.
Esense   sense    0       soutp   soutn   1
Rservo   sense    servo   1G      noisy=0
Cservo   servo    0       160n
Eservop  servop   vcmi    servo   0       0.25
Eservon  servon   vcmi    servo   0      -0.25
Rbp      sump     servop  1G      noisy=0
Rbn      sumn     servon  1G      noisy=0

*-------------------------------------------------------------------------------
* Probes
*-------------------------------------------------------------------------------
* dm between the outputs and all they drive
Vdp    outp   xdp   dc 0  ac {dmv}
Idp    0      xdp   dc 0  ac {dmi}
Vdn    outn   xdn   dc 0  ac {-dmv}
Idn    0      xdn   dc 0  ac {-dmi}
Rdp    xdp    soutp 1m
Rdn    xdn    soutn 1m

* cm2 at the CMFB2 sense only
Vcp    xdp    ysp   dc 0  ac {c2v}
Icp    0      ysp   dc 0  ac {c2i}
Vcn    xdn    ysn   dc 0  ac {c2v}
Icn    0      ysn   dc 0  ac {c2i}
Rsp    ysp    senp  1m
Rsn    ysn    senn  1m

* cm1 at the CMFB1 joint
Vc1    cm1o   yc1   dc 0  ac {c1v}
Ic1    0      yc1   dc 0  ac {c1i}
Rc1    yc1    cm1i  1m

* kit switch forcing the boost on
XMon   xota.vsw  gon  0  0  sg13_lv_nmos  w=2u  l=0.13u
Von    gon    0     {boost*vdd}


