*-------------------------------------------------------------------------------
* sfdr.sp  SFDR of a 64-sample coherent record
*-------------------------------------------------------------------------------
.include benches/env.inc
.include cells/sc2x.spice
.include cells/furrow_slew.spice

.param fin = {31/64*8e6}

*-------------------------------------------------------------------------------
* Supplies
*-------------------------------------------------------------------------------
Vdd    vdd    0     {vdd}
Vddb   vddb   0     {vdd}
Xref   iref   vdd   0      irefsrc
Xvcm   vcm    0     vcmsrc

*-------------------------------------------------------------------------------
* Stage
*-------------------------------------------------------------------------------
Xst    vinp vinn outp outn vcm iref ph1 ph1e ph2 ben aen hld vdd vddb 0 furrow_slew

* control pins at their running levels
Rben   vdd    ben   1k
Raen   vdd    aen   1k
Rhld   hld    0     1k

*-------------------------------------------------------------------------------
* Phases: t = 0 is 2.2 ns into a phase 1
*-------------------------------------------------------------------------------
Xclk   ph1 ph1e ph2 ph2n ph2l vdd 0 clkgen t0=-62.5n

*-------------------------------------------------------------------------------
* Input: 0.15 V peak a side, 31 cycles in 64 samples
*-------------------------------------------------------------------------------
Vinp   ia     0     sin({vdd/2}  0.15 {fin})
Vinn   ib     0     sin({vdd/2} -0.15 {fin})
Rinp   ia     vinp  200
Rinn   ib     vinn  200

*-------------------------------------------------------------------------------
* Load: next stage
*-------------------------------------------------------------------------------
Xld    outp outn ldp ldn topp topn ph2n ph2l vcm vdd 0 nextstage

* The load's plates float in phase 1 and the operating point fails without these keepers.
Rkp    ldp    vcm   1G
Rkn    ldn    vcm   1G
Rktp   topp   vcm   1G
Rktn   topn   vcm   1G

*-------------------------------------------------------------------------------
* Step guard
*-------------------------------------------------------------------------------
* ngspice's tran has a single maximum step. This source, tied to nothing, puts a breakpoint every
* 100 ps of each period from 59.3 to 60.5 ns, where the p1e switches open and take the input, and
* from 119.8 to 120.8 ns, where the load's top plates are let go and the record is read. The step
* stays at or under 100 ps there and may grow to 1 ns elsewhere.
Vguard guard  0     pwl(0 0
+  59.3n 0   59.4n 0   59.5n 0   59.6n 0   59.7n 0   59.8n 0   59.9n 0
+  60.0n 0   60.1n 0   60.2n 0   60.3n 0   60.4n 0   60.5n 0
+ 119.8n 0  119.9n 0  120.0n 0  120.1n 0  120.2n 0  120.3n 0  120.4n 0
+ 120.5n 0  120.6n 0  120.7n 0  120.8n 0
+ 125n 0)  r=0

*-------------------------------------------------------------------------------
* Runs
*-------------------------------------------------------------------------------
.save v(ldp) v(ldn) v(topp) v(topn)

.control
tran 0.1n 8250n 0 1n

* The record is the load's capacitor voltage at 120.6 ns of periods 2 to 65, after ph2l falls and
* before ph2 falls. Once the load's input switch opens, its injection moves the voltage but not
* the held charge.
let held = v(ldp) - v(topp) - v(ldn) + v(topn)
wrdata sfdr.txt held
.endc
.end
