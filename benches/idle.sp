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
.save i(vdda) i(vddb) v(xota.vsw)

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
.endc
.end
