*-------------------------------------------------------------------------------
* offset.sp  input-referred offset, one mismatch sample per run
*-------------------------------------------------------------------------------
.include benches/env.inc
.include cells/sc2x.spice
.include cells/furrow_slew.spice

*-------------------------------------------------------------------------------
* Supplies
*-------------------------------------------------------------------------------
Vdd    vdd    0     {vdd}
Vddb   vddb   0     {vdd}

*-------------------------------------------------------------------------------
* Stage
*-------------------------------------------------------------------------------
Xst    vinp vinn outp outn vcm iref ph1 ph1e ph2 ben aen hld vdd vddb 0 furrow_slew

*-------------------------------------------------------------------------------
* Phases
*-------------------------------------------------------------------------------
* t = 0 is 2.2 ns into a phase 1, the summing nodes held at vcmi for the operating point
Xclk   ph1 ph1e ph2 ph2n ph2l vdd 0 clkgen t0=-62.5n

*-------------------------------------------------------------------------------
* Load
*-------------------------------------------------------------------------------
Xld    outp outn ldp ldn topp topn ph2n ph2l vcm vdd 0 nextstage

* The load's plates float in phase 1, and the operating point fails without these keepers. In
* phase 2 the plates are driven, and the read follows the hold by 0.6 ns: no effect on the figure.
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
* The run steps up to 1 ns, with a 100 ps step held from 59.0 to 62.1 ns (ph1e falls and the stage
* takes its sample) and from 119.5 ns to the end (ph2l falls, the read at 120.6 ns, ph2 falls).
Xguard1 stepguard  t0=59.0n
Xguard2 stepguard  t0=60.6n
Xguard3 stepguard  t0=119.5n

.save v(ldp) v(ldn) v(topp) v(topn) v(outp) v(outn)

*-------------------------------------------------------------------------------
* Runs
*-------------------------------------------------------------------------------
.control
* One sample: in a longer run (30 mismatch samples at typ) a second sample differed from the first
* by at most 0.02 mV, so the run stops after the first.
tran 0.1n 121n 0 1n

* held sample
* Read at 120.6 ns, after ph2l has fallen and before ph2 falls (120.8 ns): the load's input switch
* then injects charge that moves the floating plates, and the capacitor voltage with them.
let ld = v(ldp) - v(topp) - v(ldn) + v(topn)
meas tran held find ld at=120.6n

* offset: half the held sample (the stage gain is 2), in mV, signed
let vos_mv = held / 2 * 1000
print vos_mv
.endc
.end
