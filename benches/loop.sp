* loop: stability of the amplifier's three loops at the amplify-phase feedback factor (AC).
* The stage is held in phase 2 (p2 high, p1 and p1e low through 1 kOhm); each summing node has a
* bench-only 1 GOhm to vcmi (review R12) so the operating point is set; outputs carry the next
* stage's 1 pF through its closed switch. Tian probes (a series AC voltage source and a shunt AC
* current source, two runs each) break:
*   dm:  outp and outn together in antiphase, between the ota outputs and everything they drive
*        (Cf switch, next stage, CMFB2 sense) -> pm_diff_deg
*   cm2: senp and senn in phase, between the outputs and the CMFB2 sense only -> pm_cm2_deg
*   cm1: cm1o to cm1i, the CMFB1 loop's joint at the top -> pm_cm1_deg
* T = (Tv Ti - 1)/(Tv + Ti + 2) (Middlebrook's double injection), Tv = -v(driver side)/v(load side)
* with the voltage source, Ti = -i(driver)/i(load) with the current source. Phase margin = 180 deg +
* phase of T at |T| = 1. pm_diff_boost_deg: the dm loop with the boost's dynamic sources forced on
* (vsw held at vss by a bench switch, review R3). a0_db: |T| of the dm loop at 1 kHz over beta, the
* ota's open-loop differential gain. fc_*_mhz: the loops' crossover frequencies. tail_vsd_mv and o1cm_mv: the tail's drop and the o1 common
* mode from the operating point (review R12).
.include benches/env.inc
.include cells/sc2x.spice

.param boost=0 dmv=0 dmi=0 c2v=0 c2i=0 c1v=0 c1i=0
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Xbias iref ben vbp vbpc vbn vbnc vbnc2 vcmi vo1ref vdd 0 bias
Xref iref vdd 0 irefsrc
Xvcm vcm 0 vcmsrc
Rben vdd ben 1k
Raen vdd aen 1k
Rhld hld 0 1k
Vclk1 k1 0 0
Vclk2 k2 0 {vdd}
Rph1 k1 ph1 1k
Rph1e k1 ph1e 1k
Rph2 k2 ph2 1k
Xdrv ph1 ph1e ph2 aen hld p1 p1b p1e p1eb p2 p2b eq eqb vdd 0 phdrv
Vinp vinp 0 {vdd/2}
Vinn vinn 0 {vdd/2}
Xsc vinp vinn vcm vcmi sump sumn soutp soutn p1 p1b p1e p1eb p2 p2b vdd 0 sc2x
Rbp sump vcmi 1G
Rbn sumn vcmi 1G
Xota sumn sump outp outn senp senn vcm cm1o cm1i vbp vbpc vbn vbnc vbnc2 vo1ref eq eqb aen vdd vddb 0
+ ota
Xld soutp soutn ldp ldn topp topn k2 k2 vcm vdd 0 nextstage

* dm and cm2 probes at the outputs: loads soutp/soutn (Cf switch, next stage), sense senp/senn
Vdp outp xdp dc 0 ac {dmv}
Idp 0 xdp dc 0 ac {dmi}
Vdn outn xdn dc 0 ac {-dmv}
Idn 0 xdn dc 0 ac {-dmi}
Rdp xdp soutp 1m
Rdn xdn soutn 1m
Vcp xdp ysp dc 0 ac {c2v}
Icp 0 ysp dc 0 ac {c2i}
Vcn xdn ysn dc 0 ac {c2v}
Icn 0 ysn dc 0 ac {c2i}
Rsp ysp senp 1m
Rsn ysn senn 1m
* cm1 probe
Vc1 cm1o yc1 dc 0 ac {c1v}
Ic1 0 yc1 dc 0 ac {c1i}
Rc1 yc1 cm1i 1m
* boost forced on for pm_diff_boost_deg: vsw held at vss through a kit switch
XMon xota.vsw gon 0 0 sg13_lv_nmos w=2u l=0.13u
Von gon 0 {boost*vdd}

.save all
.control
set wr_singlescale
op
let tail_vsd_mv = (v(vdd)-v(xota.tail))*1000
let o1cm_mv = (v(xota.o1p)+v(xota.o1n))/2*1000
print tail_vsd_mv o1cm_mv
* ---- dm loop, voltage then current injection
alterparam dmv=1
reset
ac dec 20 10 10G
let tv_dm = -((v(outp)-v(outn))/2)/((v(xdp)-v(xdn))/2)
alterparam dmv=0
alterparam dmi=1
reset
ac dec 20 10 10G
let idrv = (i(vdp)-i(vdn))/2
let ti_dm = -idrv/(idrv+1)
let t_dm = (ac1.tv_dm*ti_dm-1)/(ac1.tv_dm+ti_dm+2)
let mt_dm = mag(t_dm)
let pt_dm = cph(t_dm)
meas ac fc_dm when mt_dm=1 fall=1
meas ac ph_dm find pt_dm at=fc_dm
let pm_diff_deg = 180 + ph_dm*180/pi
meas ac t0_dm find mt_dm at=1k
* the ota's open-loop gain from |T| at 1 kHz (above the 160 Hz corner of the 1 GOhm bias resistors
* with the capacitors, below the dominant pole), over the architecture's nominal beta, 0.43
let a0_db = 20*log10(t0_dm/0.43)
* ---- cm2 loop
alterparam dmi=0
alterparam c2v=1
reset
ac dec 20 10 10G
let tv_c2 = -((v(xdp)+v(xdn))/2)/((v(ysp)+v(ysn))/2)
alterparam c2v=0
alterparam c2i=1
reset
ac dec 20 10 10G
let idrv2 = (i(vcp)+i(vcn))/2
let ti_c2 = -idrv2/(idrv2+1)
let t_c2 = (ac3.tv_c2*ti_c2-1)/(ac3.tv_c2+ti_c2+2)
let mt_c2 = mag(t_c2)
let pt_c2 = cph(t_c2)
meas ac fc_c2 when mt_c2=1 fall=1
meas ac ph_c2 find pt_c2 at=fc_c2
let pm_cm2_deg = 180 + ph_c2*180/pi
* ---- cm1 loop
alterparam c2i=0
alterparam c1v=1
reset
ac dec 20 10 10G
let tv_c1 = -v(cm1o)/v(yc1)
alterparam c1v=0
alterparam c1i=1
reset
ac dec 20 10 10G
let ti_c1 = -i(vc1)/(i(vc1)+1)
let t_c1 = (ac5.tv_c1*ti_c1-1)/(ac5.tv_c1+ti_c1+2)
let mt_c1 = mag(t_c1)
let pt_c1 = cph(t_c1)
meas ac fc_c1 when mt_c1=1 fall=1
meas ac ph_c1 find pt_c1 at=fc_c1
let pm_cm1_deg = 180 + ph_c1*180/pi
* ---- dm loop with the boost forced on
alterparam c1i=0
alterparam boost=1
alterparam dmv=1
reset
ac dec 20 10 10G
let tv_db = -((v(outp)-v(outn))/2)/((v(xdp)-v(xdn))/2)
alterparam dmv=0
alterparam dmi=1
reset
ac dec 20 10 10G
let idrvb = (i(vdp)-i(vdn))/2
let ti_db = -idrvb/(idrvb+1)
let t_db = (ac7.tv_db*ti_db-1)/(ac7.tv_db+ti_db+2)
let mt_db = mag(t_db)
let pt_db = cph(t_db)
meas ac fc_db when mt_db=1 fall=1
meas ac ph_db find pt_db at=fc_db
let pm_diff_boost_deg = 180 + ph_db*180/pi
let fc_dm_mhz = ac2.fc_dm/1e6
let fc_cm1_mhz = ac6.fc_c1/1e6
let fc_cm2_mhz = ac4.fc_c2/1e6
let pm_diff_deg = ac2.pm_diff_deg
let pm_cm1_deg = ac6.pm_cm1_deg
let pm_cm2_deg = ac4.pm_cm2_deg
let a0_db = ac2.a0_db
print pm_diff_deg pm_cm1_deg pm_cm2_deg pm_diff_boost_deg a0_db fc_dm_mhz fc_cm1_mhz fc_cm2_mhz
.endc
.end
