* offset: input-referred offset of the furrow-slew stage (one mismatch sample per run)
* Zero differential input: both inputs at vcm level (vdd/2) through 200 Ohm. The stage runs at
* 8 MS/s with its next-stage load; bias_en and amp_en are held high and hold low through 1 kOhm.
* Timing: clkgen with t0 = -62.5 ns, so t = 0 is 2.2 ns into a phase 1 (ph1e on: the summing nodes
* are held at vcmi for the operating point). The sample is taken when ph1e falls (59.3 ns) and
* amplified in the phase 2 from 62.5 to 120.9 ns; the next stage's top-plate switch opens when its
* early phase ph2l falls (119.8 to 120.0 ns). The sample is read at 120.6 ns, after ph2l has fallen
* and before ph2 falls (120.8 ns) and opens the load's input switch, whose charge injection moves
* the floating plates and, through the top plates' parasitic capacitance, the capacitor voltage
* (not the top-plate charge, which is the sample); read on the load as
* v(ldp) - v(topp) - (v(ldn) - v(topn)). Transient of 121 ns, one sample: in a longer run (read
* after the fall of ph2, 30 mismatch samples at typ) a second sample, the load entering its phase 2
* holding the first, differed from the first by at most 0.02 mV, so the run stops after the first.
* Prints:
*   vos_mv   held differential sample / 2 (the stage gain), in mV, signed (row offset_sigma)
.include benches/env.inc
.include cells/sc2x.spice
.include cells/furrow_slew.spice

Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Xst vinp vinn outp outn vcm iref ph1 ph1e ph2 ben aen hld vdd vddb 0 furrow_slew

* surroundings
Xclk ph1 ph1e ph2 ph2n ph2l vdd 0 clkgen t0=-62.5n
Xld outp outn ldp ldn topp topn ph2n ph2l vcm vdd 0 nextstage
* bench-only keepers: the load's plates float in phase 1 (both switches open), which makes the
* operating point fail; 1 GOhm to vcm from each lets it converge (in phase 2 the plates are driven,
* and the read follows the hold by 0.6 ns: no effect on the figure)
Rkp ldp vcm 1G
Rkn ldn vcm 1G
Rktp topp vcm 1G
Rktn topn vcm 1G
Xref iref vdd 0 irefsrc
Xvcm vcm 0 vcmsrc
Rben vdd ben 1k
Raen vdd aen 1k
Rhld hld 0 1k
* zero differential input
Vin ia 0 {vdd/2}
Rinp ia vinp 200
Rinn ia vinn 200

.save v(ldp) v(ldn) v(topp) v(topn) v(outp) v(outn)

.control
tran 0.1n 121n 0 0.1n
let ld = v(ldp) - v(topp) - v(ldn) + v(topn)
meas tran held find ld at=120.6n
let vos_mv = held / 2 * 1000
print vos_mv
.endc
.end
