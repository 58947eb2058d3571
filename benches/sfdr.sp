* sfdr: spurious-free dynamic range of the furrow-slew stage, 64-sample coherent record
* Input: a clean sine of 0.3 V peak differential, +-0.15 V per side around vdd/2 in antiphase, each
* side through 200 Ohm, so the output swings 1.2 V peak-to-peak differential (full scale);
* fin = 31/64 * 8 MHz = 3.875 MHz, 31 cycles in 64 samples (coherent, no window). The stage runs
* at 8 MS/s with its next-stage load; bias_en and amp_en are held high and hold low through 1 kOhm.
* Timing: clkgen with t0 = -62.5 ns, so t = 0 is 2.2 ns into a phase 1 (ph1e on: the summing nodes
* are held at vcmi for the operating point). Sample k is taken when ph1e falls (59.3 ns + k*125 ns)
* and amplified in the phase 2 that follows (62.5 to 120.9 ns + k*125 ns). The next stage's top-plate
* switch opens when its early phase ph2l falls (119.8 to 120.0 ns + k*125 ns): from then on the
* charge of its top plates is the sample. The record reads the capacitor voltage
* v(ldp) - v(topp) - (v(ldn) - v(topn)) at 120.6 ns + k*125 ns, after ph2l has fallen and before
* ph2 falls (120.8 ns) and opens the load's input switch. Not later: that switch's charge injection
* moves each floating plate pair by up to 0.2 V, by an amount that depends on the level, and the top
* plates' parasitic capacitance (about 1% of 1 pF) then changes the capacitor voltage by about 2 mV
* although the top-plate charge, which the next stage transfers, is unchanged; read after the
* switch opens, the record showed a third harmonic of -62 dBc that is not in the sample (-74 dBc
* read before it, at typ). Samples 0 and 1 are the start (the load then enters each phase 2 holding
* a real previous sample); the record is samples 2 to 65, read at T0 + k*125 ns, T0 = 370.6 ns, up
* to 8245.6 ns. Transient of 8250 ns.
* Output: the deck writes the held differential sample v(ldp) - v(topp) - (v(ldn) - v(topn)) as one
* vector against time, two columns, to sfdr.txt in its run folder; the bench's post script
*   python3 scripts/spectrum.py $SIGNOFF_DIR/sfdr.txt --first 370.6e-9 --period 125e-9 --count 64 --bin 31
* takes the record and prints sfdr_dbc (rows sfdr and sfdr_corners). The deck prints no figure.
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
* and the read follows the hold by 0.6 ns: no effect on the record).
Rkp ldp vcm 1G
Rkn ldn vcm 1G
Rktp topp vcm 1G
Rktn topn vcm 1G
Xref iref vdd 0 irefsrc
Xvcm vcm 0 vcmsrc
Rben vdd ben 1k
Raen vdd aen 1k
Rhld hld 0 1k
* input: sine, 0.15 V peak per side, antiphase, through 200 Ohm
.param fin={31/64*8e6}
Vinp ia 0 sin({vdd/2} 0.15 {fin})
Vinn ib 0 sin({vdd/2} -0.15 {fin})
Rinp ia vinp 200
Rinn ib vinn 200

.save v(ldp) v(ldn) v(topp) v(topn)

.control
tran 0.1n 8250n 0 0.1n
let ld = v(ldp) - v(topp) - v(ldn) + v(topn)
wrdata sfdr.txt ld
.endc
.end
