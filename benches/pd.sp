* pd: power-down current of the furrow-slew stage, clocks running (review finding R6)
* bias_en, amp_en and hold are held low through 1 kOhm; the clocks run at 8 MS/s; the inputs sit at
* vcm through 200 Ohm; the reference comes from the bench's compliance-limited irefsrc (10 uA pushed
* by a PMOS mirror), which the IP must stop by pulling iref to vdd. The IP's vdd and vddb pins have
* their own sources, Vdd and Vddb; the iref pin current is read on a 0 V source Viref between the
* reference and the pin. Everything of the bench (the reference's own diode, the next-stage load's
* gate drivers) runs from its own source Vdb, so Vdd carries the IP's current alone.
* Timing: clkgen with t0 = -62.5 ns (t = 0 is 2.2 ns into a phase 1); transient of 500 ns; currents
* averaged over the last two whole clock periods (250 to 500 ns), so the clock feedthrough into the
* supplies, which moves charge back and forth, averages out. The figure comes from a transient, not
* from .op (a failed operating point silently becomes a transient one).
* Prints:
*   current_ua  |avg I(vdd)| + |avg I(vddb)| + |avg I(iref)|, in uA (row pd_current): each pin's
*               average current, into the IP, counted by its magnitude, so that a current entering
*               one pin and leaving by another adds up instead of cancelling
*   iref_ua     avg current into the iref pin, in uA (signed)
*   vdd_ua      avg current into the vdd pin, in uA (signed)
*   vddb_ua     avg current into the vddb pin, in uA (signed)
.include benches/env.inc
.include cells/sc2x.spice
.include cells/furrow_slew.spice

Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vdb vdb 0 {vdd}
Xst vinp vinn outp outn vcm iref ph1 ph1e ph2 ben aen hld vdd vddb 0 furrow_slew

* surroundings, on the bench supply vdb
Xclk ph1 ph1e ph2 ph2n ph2l vdb 0 clkgen t0=-62.5n
Xld outp outn ldp ldn topp topn ph2n ph2l vcm vdb 0 nextstage
* bench-only keepers: the load's plates float when its switches are open, which makes the
* operating point fail; 1 GOhm to vcm from each lets it converge (they touch no IP pin)
Rkp ldp vcm 1G
Rkn ldn vcm 1G
Rktp topp vcm 1G
Rktn topn vcm 1G
Xref irb vdb 0 irefsrc
Viref irb iref 0
Xvcm vcm 0 vcmsrc
* power-down: the control pins low through 1 kOhm
Rben ben 0 1k
Raen aen 0 1k
Rhld hld 0 1k
* inputs at vcm level through 200 Ohm
Vin ia 0 {vdd/2}
Rinp ia vinp 200
Rinn ia vinn 200

.save i(vdd) i(vddb) i(viref) v(iref) v(outp) v(outn)

.control
tran 0.1n 500n 0 0.1n
* currents into the IP's pins: a supply delivers -i(V); Viref's current flows from irb into iref
let idd = -i(vdd)
let iddb = -i(vddb)
let iir = i(viref)
meas tran idd_avg avg idd from=250n to=500n
meas tran iddb_avg avg iddb from=250n to=500n
meas tran iir_avg avg iir from=250n to=500n
let current_ua = (abs(idd_avg) + abs(iddb_avg) + abs(iir_avg)) * 1e6
let iref_ua = iir_avg * 1e6
let vdd_ua = idd_avg * 1e6
let vddb_ua = iddb_avg * 1e6
print current_ua iref_ua vdd_ua vddb_ua
.endc
.end
