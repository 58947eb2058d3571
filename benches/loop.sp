*-------------------------------------------------------------------------------
* loop.sp  loop gains and phase margins in the amplify phase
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
Xbias  iref ben vbp vbpc vbn vbnc vbnc2 vcmi vo1ref vdd 0 bias
Xdrv   ph1 ph1e ph2 aen hld p1 p1b p1e p1eb p2 p2b eq eqb vdd 0 phdrv
Xsc    vinp vinn vcm vcmi sump sumn soutp soutn p1 p1b p1e p1eb p2 p2b vdd 0 sc2x
Xota   sumn sump outp outn senp senn vcm cm1o cm1i vbp vbpc vbn vbnc vbnc2 vo1ref eq eqb aen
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
* offset as phase 2 does and closes its own loop near 0.4 Hz, far below the first AC point.
Esense   sense    0       soutp   soutn   1
Rservo   sense    servo   1G
Cservo   servo    0       160n
Eservop  servop   vcmi    servo   0       0.25
Eservon  servon   vcmi    servo   0      -0.25
Rbp      sump     servop  1G
Rbn      sumn     servon  1G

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

.save outp outn xdp xdn ysp ysn cm1o yc1 vdd xota.tail xota.o1p xota.o1n
.save i(vdp) i(vdn) i(vcp) i(vcn) i(vc1)

*-------------------------------------------------------------------------------
* Runs
*-------------------------------------------------------------------------------
.control
set wr_singlescale
* loop gain from the two injections
define tian(tv, ti)  (tv*ti - 1)/(tv + ti + 2)

* phase in degrees to (-180, 180]
define wrap(phase)   phase - 360*ceil((phase - 180)/360)

* operating point
op
let tail_vsd_mv = (v(vdd) - v(xota.tail))*1000
let o1cm_mv     = (v(xota.o1p) + v(xota.o1n))/2*1000
print tail_vsd_mv o1cm_mv

* dm loop
alterparam dmv=1
reset
ac dec 20 10 10G
let tv = -(v(outp) - v(outn))/(v(xdp) - v(xdn))
set voltage_plot = $curplot
alterparam dmv=0
alterparam dmi=1
reset
ac dec 20 10 10G
let idrive = (i(vdp) - i(vdn))/2
let t     = tian({$voltage_plot}.tv, -idrive/(idrive + 1))
let mt_dm = mag(t)
let pt_dm = cph(t)*180/pi
meas ac fc_dm when mt_dm=1 fall=1
meas ac ph_dm find pt_dm at=fc_dm
let pm_diff_deg = 180 + wrap(ph_dm)
let fc_dm_mhz   = fc_dm/1e6
* Read the ota's gain at 1 kHz, above the 140 Hz corner of the 1 GOhm resistors with the summing
* node and below the dominant pole, and divide by the nominal feedback factor 0.43.
meas ac t0_dm find mt_dm at=1k
let a0_db = 20*log10(t0_dm/0.43)
print pm_diff_deg fc_dm_mhz a0_db
alterparam dmi=0

* cm2 loop
alterparam c2v=1
reset
ac dec 20 10 10G
let tv = -(v(xdp) + v(xdn))/(v(ysp) + v(ysn))
set voltage_plot = $curplot
alterparam c2v=0
alterparam c2i=1
reset
ac dec 20 10 10G
let idrive = (i(vcp) + i(vcn))/2
let t     = tian({$voltage_plot}.tv, -idrive/(idrive + 1))
let mt_c2 = mag(t)
let pt_c2 = cph(t)*180/pi
meas ac fc_c2 when mt_c2=1 fall=1
meas ac ph_c2 find pt_c2 at=fc_c2
let pm_cm2_deg = 180 + wrap(ph_c2)
let fc_cm2_mhz = fc_c2/1e6
print pm_cm2_deg fc_cm2_mhz
alterparam c2i=0

* cm1 loop
alterparam c1v=1
reset
ac dec 20 10 10G
let tv = -v(cm1o)/v(yc1)
set voltage_plot = $curplot
alterparam c1v=0
alterparam c1i=1
reset
ac dec 20 10 10G
let t     = tian({$voltage_plot}.tv, -i(vc1)/(i(vc1) + 1))
let mt_c1 = mag(t)
let pt_c1 = cph(t)*180/pi
meas ac fc_c1 when mt_c1=1 fall=1
meas ac ph_c1 find pt_c1 at=fc_c1
let pm_cm1_deg = 180 + wrap(ph_c1)
let fc_cm1_mhz = fc_c1/1e6
print pm_cm1_deg fc_cm1_mhz
alterparam c1i=0

* boosted dm loop
alterparam boost=1
alterparam dmv=1
reset
ac dec 20 10 10G
let tv = -(v(outp) - v(outn))/(v(xdp) - v(xdn))
set voltage_plot = $curplot
alterparam dmv=0
alterparam dmi=1
reset
ac dec 20 10 10G
let idrive = (i(vdp) - i(vdn))/2
let t     = tian({$voltage_plot}.tv, -idrive/(idrive + 1))
let mt_dm = mag(t)
let pt_dm = cph(t)*180/pi
meas ac fc_dm_boost when mt_dm=1 fall=1
meas ac ph_dm_boost find pt_dm at=fc_dm_boost
let pm_diff_boost_deg = 180 + wrap(ph_dm_boost)
print pm_diff_boost_deg
alterparam dmi=0

* boosted cm2 loop
alterparam c2v=1
reset
ac dec 20 10 10G
let tv = -(v(xdp) + v(xdn))/(v(ysp) + v(ysn))
set voltage_plot = $curplot
alterparam c2v=0
alterparam c2i=1
reset
ac dec 20 10 10G
let idrive = (i(vcp) + i(vcn))/2
let t     = tian({$voltage_plot}.tv, -idrive/(idrive + 1))
let mt_c2 = mag(t)
let pt_c2 = cph(t)*180/pi
meas ac fc_c2_boost when mt_c2=1 fall=1
meas ac ph_c2_boost find pt_c2 at=fc_c2_boost
let pm_cm2_boost_deg = 180 + wrap(ph_c2_boost)
print pm_cm2_boost_deg
alterparam c2i=0

* boosted cm1 loop
alterparam c1v=1
reset
ac dec 20 10 10G
let tv = -v(cm1o)/v(yc1)
set voltage_plot = $curplot
alterparam c1v=0
alterparam c1i=1
reset
ac dec 20 10 10G
let t     = tian({$voltage_plot}.tv, -i(vc1)/(i(vc1) + 1))
let mt_c1 = mag(t)
let pt_c1 = cph(t)*180/pi
meas ac fc_c1_boost when mt_c1=1 fall=1
meas ac ph_c1_boost find pt_c1 at=fc_c1_boost
let pm_cm1_boost_deg = 180 + wrap(ph_c1_boost)
print pm_cm1_boost_deg
.endc
.end
