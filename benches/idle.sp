* idle: quiescent current of the boost circuit (sre, on vddb) against the ota's whole current
* The stage runs at 8 MS/s with zero differential input (vinp = vinn = vcm, each through 200 Ohm)
* and its next-stage load; bias_en and amp_en are held high and hold low through 1 kOhm.
* The stage is built here from its blocks (bias, phdrv, sc2x, ota), joined exactly as the top
* cell furrow_slew joins them, except that the ota's vdd pin has its own bench source Vdda (same
* level), so that the ota's share of vdd is measurable; bias, phdrv, sc2x, the load and the
* reference source stay on Vdd. vddb (the boost supply) has its own source Vddb.
* Timing: clkgen with t0 = -62.5 ns, so t = 0 is 2.2 ns into a phase 1 (ph1e on: the summing nodes
* are held at vcmi for the operating point); amplify phases start at 62.5 + k*125 ns. Transient of
* 500 ns, currents averaged over the last two whole clock periods (250 to 500 ns). The figure comes
* from a transient, not from .op (a failed operating point silently becomes a transient one).
* Prints:
*   boost_pct  average I(vddb) / average (I(vddb) + I(vdda)), in %: the boost circuit's share of
*              the ota's current (row boost_iq)
*   ota_ua     average I(vddb) + I(vdda), the ota's whole current, in uA
*   vddb_ua    average I(vddb), in uA
*   vsw_min_v  lowest level of the boost switch node vsw over the same window, in V (at rest it sits
*              at vddb; well below it, the boost fires at zero input and vddb_ua counts that)
.include benches/env.inc
.include cells/sc2x.spice

Vdd vdd 0 {vdd}
Vdda vdda 0 {vdd}
Vddb vddb 0 {vdd}

* the stage, as furrow_slew joins its blocks, with the ota's vdd pin on vdda
Xbias iref ben vbp vbpc vbn vbnc vbnc2 vcmi vo1ref vdd 0 bias
Xdrv ph1 ph1e ph2 aen hld p1 p1b p1e p1eb p2 p2b eq eqb vdd 0 phdrv
Xsc vinp vinn vcm vcmi sump sumn outp outn p1 p1b p1e p1eb p2 p2b vdd 0 sc2x
Xota sumn sump outp outn outp outn vcm cm1 cm1 vbp vbpc vbn vbnc vbnc2 vo1ref eq eqb aen vdda
+ vddb 0 ota

* surroundings
Xclk ph1 ph1e ph2 ph2n ph2l vdd 0 clkgen t0=-62.5n
Xld outp outn ldp ldn topp topn ph2n ph2l vcm vdd 0 nextstage
* bench-only keepers: the load's plates float in phase 1 (both switches open), which makes the
* operating point fail; 1 GOhm to vcm from each lets it converge and is negligible here
Rkp ldp vcm 1G
Rkn ldn vcm 1G
Rktp topp vcm 1G
Rktn topn vcm 1G
Xref iref vdd 0 irefsrc
Xvcm vcm 0 vcmsrc
Rben vdd ben 1k
Raen vdd aen 1k
Rhld hld 0 1k
* zero differential input: both inputs at vdd/2 through 200 Ohm
Vin ia 0 {vdd/2}
Rinp ia vinp 200
Rinn ia vinn 200

.save i(vdda) i(vddb) v(xota.vsw)

.control
tran 0.1n 500n 0 0.1n
let iota = -i(vdda) - i(vddb)
let iboost = -i(vddb)
meas tran iota_avg avg iota from=250n to=500n
meas tran iboost_avg avg iboost from=250n to=500n
meas tran vsw_low min v(xota.vsw) from=250n to=500n
let boost_pct = 100 * iboost_avg / iota_avg
let ota_ua = iota_avg * 1e6
let vddb_ua = iboost_avg * 1e6
let vsw_min_v = vsw_low
print boost_pct ota_ua vddb_ua vsw_min_v
.endc
.end
