*-------------------------------------------------------------------------------
* pd.sp  power-down current, clocks running
*-------------------------------------------------------------------------------
.include benches/env.inc
.include cells/sc2x.spice
.include cells/furrow_slew.spice

*-------------------------------------------------------------------------------
* Supplies
*-------------------------------------------------------------------------------
* Vdb runs everything of the bench, so Vdd carries the IP's current alone.
Vdd    vdd    0     {vdd}
Vddb   vddb   0     {vdd}
Vdb    vdb    0     {vdd}

*-------------------------------------------------------------------------------
* Stage
*-------------------------------------------------------------------------------
Xst    vinp vinn outp outn vcm iref ph1 ph1e ph2 ben aen hld vdd vddb 0 furrow_slew

*-------------------------------------------------------------------------------
* Phases and load, on vdb
*-------------------------------------------------------------------------------
Xclk   ph1 ph1e ph2 ph2n ph2l vdb 0 clkgen t0=-62.5n
Xld    outp outn ldp ldn topp topn ph2n ph2l vcm vdb 0 nextstage

* The load's plates float when its switches are open, and the operating point fails without these
* keepers; they touch no IP pin.
Rkp    ldp    vcm   1G
Rkn    ldn    vcm   1G
Rktp   topp   vcm   1G
Rktn   topn   vcm   1G

*-------------------------------------------------------------------------------
* Reference, common mode and control pins
*-------------------------------------------------------------------------------
* The IP must stop the compliance-limited reference by pulling iref to vdd.
Xref   irb    vdb   0      irefsrc
Viref  irb    iref  0                  $ iref pin current
Xvcm   vcm    0     vcmsrc

* power-down levels
Rben   ben    0     1k
Raen   aen    0     1k
Rhld   hld    0     1k

*-------------------------------------------------------------------------------
* Input
*-------------------------------------------------------------------------------
* inputs at vcm level
Vin    ia     0     {vdd/2}
Rinp   ia     vinp  200
Rinn   ia     vinn  200

*-------------------------------------------------------------------------------
* Probes
*-------------------------------------------------------------------------------
.save i(vdd) i(vddb) i(viref) v(iref) v(outp) v(outn)

*-------------------------------------------------------------------------------
* Runs
*-------------------------------------------------------------------------------
.control
* The figure comes from a transient, not from .op: a failed operating point silently becomes a
* transient one. The step goes up to 1 ns, in the averaging window too: with 0.1 ns throughout,
* current_ua differed by 0.00002 uA at fast and 85 C.
tran 0.1n 500n 0 1n

* currents into the IP's pins: a supply delivers -i(V); Viref's current flows from irb into iref
let idd = -i(vdd)
let iddb = -i(vddb)
let iir = i(viref)

* averages over the last two whole clock periods, so the clock feedthrough averages out
meas tran idd_avg avg idd from=250n to=500n
meas tran iddb_avg avg iddb from=250n to=500n
meas tran iir_avg avg iir from=250n to=500n

* figures
* Each pin's average counts by its magnitude, so that a current entering one pin and leaving by
* another adds up instead of cancelling.
let current_ua = (abs(idd_avg) + abs(iddb_avg) + abs(iir_avg)) * 1e6
let iref_ua = iir_avg * 1e6
let vdd_ua = idd_avg * 1e6
let vddb_ua = iddb_avg * 1e6
print current_ua iref_ua vdd_ua vddb_ua
.endc
.end
