*-------------------------------------------------------------------------------
* idle.sp  boost circuit's share of the ota's quiescent current
*-------------------------------------------------------------------------------
.include benches/env.inc
.include cells/sc2x.spice

*-------------------------------------------------------------------------------
* Supplies
*-------------------------------------------------------------------------------
* the ota's vdd pin on its own source Vdda, so that its share is measurable
Vdd    vdd    0     {vdd}
Vdda   vdda   0     {vdd}
Vddb   vddb   0     {vdd}

*-------------------------------------------------------------------------------
* Stage
*-------------------------------------------------------------------------------
* furrow_slew's joins, with the ota's vdd pin on vdda
Xbias  iref ben vbp vbpc vbn vbnc vbns vcmi vo1ref vdd 0 bias
Xdrv   ph1 ph1e ph2 aen hld p1 p1b p1e p1eb p2 p2b eq eqb vdd 0 phdrv
Xsc    vinp vinn vcm vcmi sump sumn outp outn p1 p1b p1e p1eb p2 p2b vdd 0 sc2x
Xota   sumn sump outp outn outp outn vcm cm1 cm1 vbp vbpc vbn vbnc vbns vo1ref eq eqb aen vdda
+ vddb 0 ota

*-------------------------------------------------------------------------------
* Phases
*-------------------------------------------------------------------------------
* t = 0 is 2.2 ns into a phase 1, the summing nodes held at vcmi for the operating point
Xclk   ph1 ph1e ph2 ph2n ph2l vdd 0 clkgen t0=-62.5n

*-------------------------------------------------------------------------------
* Load
*-------------------------------------------------------------------------------
Xld    outp outn ldp ldn topp topn ph2n ph2l vcm vdd 0 nextstage

* The load's plates float in phase 1, and the operating point fails without these keepers;
* 1 GOhm to vcm from each is negligible here.
Rkp    ldp    vcm   1G
Rkn    ldn    vcm   1G
Rktp   topp   vcm   1G
Rktn   topn   vcm   1G

*-------------------------------------------------------------------------------
* Reference, common mode and control pins
*-------------------------------------------------------------------------------
Xref   iref   vdd   0      irefsrc
Xvcm   vcm    0     vcmsrc

* running levels
Rben   vdd    ben   1k
Raen   vdd    aen   1k
Rhld   hld    0     1k

*-------------------------------------------------------------------------------
* Input
*-------------------------------------------------------------------------------
* zero differential input
Vin    ia     0     {vdd/2}
Rinp   ia     vinp  200
Rinn   ia     vinn  200

*-------------------------------------------------------------------------------
* Probes
*-------------------------------------------------------------------------------
.save i(vdda) i(vddb) v(xota.vsw) v(vddb)

* tail and dynamic sources
* The extracted core numbers its devices anew, so these are read as in the settle deck: nominal
* copies driven at the core's own node voltages. They sit on vdd, so vdda and vddb carry the core's
* current alone.
Etail_d   tail_d        0            xota.tail  0  1
Etail_g   tail_g        0            xota.vbpl  0  1
XMtail    tail_d        tail_g       vdd       vdd   sg13_lv_pmos  w=80u  l=0.5u   ng=8
Ew1_d     w1_d          0            xota.tail  0  1
Ew1_g     w1_g          0            xota.vsw   0  1
Ew1_s     w1_s          0            xota.ny1   0  1
XMw1      w1_d          w1_g         w1_s      vdd   sg13_lv_pmos  w=27u  l=0.13u  ng=6
Ew2_d     w2_d          0            xota.ns    0  1
Ew2_s     w2_s          0            xota.ny2   0  1
XMw2      w2_d          w1_g         w2_s      vdd   sg13_lv_pmos  w=27u  l=0.13u  ng=6
.save @n.xmtail.nsg13_lv_pmos[ids] @n.xmw1.nsg13_lv_pmos[ids] @n.xmw2.nsg13_lv_pmos[ids]

* detector state at the phase-2 start of the last period, and its trip drive
* The closing dc sweep drives o1p, o1n and o1cs from these sources; the transient holds the
* resistors at 1 POhm.
Xguard    stepguard  t0=436.9n
Vtrip_cm  trip_cm   0         0
Vtrip_dm  trip_dm   0         0
Vtrip_cs  trip_cs   0         0
Etrip_p   trip_p    trip_cm   trip_dm  0   1
Etrip_n   trip_n    trip_cm   trip_dm  0  -1
Rtrip_p   trip_p    xota.o1p   1e15
Rtrip_n   trip_n    xota.o1n   1e15
Rtrip_cs  trip_cs   xota.o1cs  1e15
.save v(xota.o1p) v(xota.o1n) v(xota.o1cs) v(xota.det2)

*-------------------------------------------------------------------------------
* Runs
*-------------------------------------------------------------------------------
.control
* The figure comes from a transient, not from .op: a failed operating point silently becomes a
* transient one. The step goes up to 1 ns, in the averaging window too: with 0.1 ns throughout,
* boost_pct differed by 0.0013 at typ.
tran 0.1n 500n 0 1n

* averages over the last two whole clock periods
let iota = -i(vdda) - i(vddb)
let iboost = -i(vddb)
meas tran iota_avg avg iota from=250n to=500n
meas tran iboost_avg avg iboost from=250n to=500n
meas tran vsw_low min v(xota.vsw) from=250n to=500n

* figures
* vsw sits at vddb at rest; well below it, the boost fires at zero input and vddb_ua counts that.
let boost_pct = 100 * iboost_avg / iota_avg
let ota_ua = iota_avg * 1e6
let vddb_ua = iboost_avg * 1e6
let vsw_min_v = vsw_low
print boost_pct ota_ua vddb_ua vsw_min_v

* peak dynamic current
let window  = (time ge 250n) * (time le 500n)
let dynamic = abs(@n.xmw1.nsg13_lv_pmos[ids]) + abs(@n.xmw2.nsg13_lv_pmos[ids])
meas tran itail_avg avg @n.xmtail.nsg13_lv_pmos[ids] from=250n to=500n
let rest_dyn_ua  = vecmax(dynamic*window)*1e6
let rest_dyn_pct = 100 * vecmax(dynamic*window) / abs(itail_avg)
print rest_dyn_ua rest_dyn_pct

* detector state at the phase-2 start, as ph2 begins to rise
meas tran rest_p find v(xota.o1p) at=437.5n
meas tran rest_n find v(xota.o1n) at=437.5n
meas tran rest_cs find v(xota.o1cs) at=437.5n
let rest_cm   = (rest_p + rest_n)/2
let rest_dm   = (rest_p - rest_n)/2
let cs_top    = rest_cs + 0.1
let cs_bottom = rest_cs - 0.1
set rest_cm   = "$&rest_cm"
set rest_dm   = "$&rest_dm"
set cs_top    = "$&cs_top"
set cs_bottom = "$&cs_bottom"
set rest_plot = $curplot

* rest margin: o1cs swept down through its phase-2 start level, o1p and o1n held at theirs
* The trip is found on a 1 mV grid and then on a 20 uV grid across that step, as in the settle
* deck. A sweep that never crosses the trip leaves its measure undefined and voids the run.
alter rtrip_p = 1
alter rtrip_n = 1
alter rtrip_cs = 1
alter vtrip_cm dc = $rest_cm
alter vtrip_dm dc = $rest_dm
dc vtrip_cs $cs_top $cs_bottom -1m
let supply = v(vddb)
let half   = supply[0]/2
set half   = "$&half"
meas dc cs_coarse when v(xota.det2)=$half cross=1
let cs_top    = cs_coarse + 1m
let cs_bottom = cs_coarse - 1m
set cs_top    = "$&cs_top"
set cs_bottom = "$&cs_bottom"
dc vtrip_cs $cs_top $cs_bottom -20u
meas dc cs_trip when v(xota.det2)=$half cross=1
let det_rest_margin_mv = ({$rest_plot}.rest_cs - cs_trip)*1000
print det_rest_margin_mv
.endc
.end
