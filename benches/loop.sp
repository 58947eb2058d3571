*-------------------------------------------------------------------------------
* loop.sp  loop gains of the amplify phase, written for loop_margin.py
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
* Each loop gain goes to loop_NAME.txt with its continuous phase (cph), and the post script reads
* the margins from the files. A measure here would void the run of a loop that never crosses 0 dB.
.control
set wr_singlescale
set wr_vecnames
* loop gain from the two injections
define tian(tv, ti)  (tv*ti - 1)/(tv + ti + 2)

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
let t      = tian({$voltage_plot}.tv, -idrive/(idrive + 1))
let lg_db  = db(t)
let lg_ph  = cph(t)*180/pi
wrdata loop_dm.txt lg_db lg_ph
* Read the ota's gain at 1 kHz, above the 140 Hz corner of the 1 GOhm resistors with the summing
* node and below the dominant pole, and divide by the nominal feedback factor 0.43.
let mt_dm  = mag(t)
meas ac t0_dm find mt_dm at=1k
let a0_db  = 20*log10(t0_dm/0.43)
print a0_db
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
let t      = tian({$voltage_plot}.tv, -idrive/(idrive + 1))
let lg_db  = db(t)
let lg_ph  = cph(t)*180/pi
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
let t      = tian({$voltage_plot}.tv, -i(vc1)/(i(vc1) + 1))
let lg_db  = db(t)
let lg_ph  = cph(t)*180/pi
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
let t      = tian({$voltage_plot}.tv, -idrive/(idrive + 1))
let lg_db  = db(t)
let lg_ph  = cph(t)*180/pi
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
let t      = tian({$voltage_plot}.tv, -idrive/(idrive + 1))
let lg_db  = db(t)
let lg_ph  = cph(t)*180/pi
wrdata loop_cm2_boost.txt lg_db lg_ph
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
let t      = tian({$voltage_plot}.tv, -i(vc1)/(i(vc1) + 1))
let lg_db  = db(t)
let lg_ph  = cph(t)*180/pi
wrdata loop_cm1_boost.txt lg_db lg_ph
.endc
.end
