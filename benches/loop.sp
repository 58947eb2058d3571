*-------------------------------------------------------------------------------
* loop.sp  loop gains and phase margins in the amplify phase
*-------------------------------------------------------------------------------
.include benches/amplify.inc

*-------------------------------------------------------------------------------
* Probes
*-------------------------------------------------------------------------------
.save outp outn xdp xdn ysp ysn cm1o yc1 vdd xota.tail xota.o1p xota.o1n
.save i(vdp) i(vdn) i(vcp) i(vcn) i(vc1)

*-------------------------------------------------------------------------------
* Runs
*-------------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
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
* loop gain for the datasheet's plot
let lg_db = db(t)
let lg_ph = wrap(pt_dm)
wrdata loop_dm.txt lg_db lg_ph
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
* loop gain for the datasheet's plot
let lg_db = db(t)
let lg_ph = wrap(pt_c2)
wrdata loop_cm2.txt lg_db lg_ph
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
* loop gain for the datasheet's plot
let lg_db = db(t)
let lg_ph = wrap(pt_c1)
wrdata loop_cm1.txt lg_db lg_ph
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
* loop gain for the datasheet's plot
let lg_db = db(t)
let lg_ph = wrap(pt_dm)
wrdata loop_dm_boost.txt lg_db lg_ph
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
