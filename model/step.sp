*-------------------------------------------------------------------------------
* step.sp  transistor runs behind the model's slew, offset and settling
*-------------------------------------------------------------------------------
* scripts/model_bench.py puts the corner's header and cells in place of the two lines below.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/env.inc
.include @ROOT@/cells/sc2x.spice
.include @ROOT@/cells/furrow_slew.spice

* Plates behind open switches float in phase 1, and the operating point fails at slow_cold
* without a shunt (as in the settle bench).
.option rshunt=1e9

.param full_scale    = 0.15
.param amplify_width = 58.1n
.param sample_period = 125n
.param plain         = 0
.param stretch       = 1
.param start2        = 250n
.param start3        = {start2 + 66.7n + stretch*amplify_width + 0.2n}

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
* Phases and input
*-------------------------------------------------------------------------------
* the settle bench's: -FS, +FS, -FS, +FS in the four samples
.include @ROOT@/benches/sequence.inc

*-------------------------------------------------------------------------------
* Load
*-------------------------------------------------------------------------------
Xld    outp outn ldp ldn topp topn ph2n ph2l vcm vdd 0 nextstage

*-------------------------------------------------------------------------------
* Probes
*-------------------------------------------------------------------------------
* The runs step up to 1 ns, with a 100 ps step held around each instant that a figure is read at
* (191.7, 248.7, 260, 290, 331.7, 373.7, 456.7 and 498.7 ns).
Xguard1   stepguard  t0=190.9n
Xguard2   stepguard  t0=248.0n
Xguard3   stepguard  t0=259.3n
Xguard4   stepguard  t0=289.3n
Xguard5   stepguard  t0=331.0n
Xguard6   stepguard  t0=373.0n
Xguard7   stepguard  t0=456.0n
Xguard8   stepguard  t0=498.0n

* vsw held at vddb in the plain run by a kit switch, off in the others
XMplain   xst.xota.vsw  gate_plain  vddb  vddb  sg13_lv_pmos  w=2u  l=0.13u
Vplain    gate_plain    0           {vdd*(1 - plain)}

* The extracted core numbers its devices anew: the dynamic tail source is read as the channel
* current of a nominal copy driven at the core's own node voltages.
Ew1_d     w1_d          0           xst.xota.tail  0  1
Ew1_g     w1_g          0           xst.xota.vsw   0  1
Ew1_s     w1_s          0           xst.xota.ny1   0  1
XMw1      w1_d          w1_g        w1_s      vddb  sg13_lv_pmos  w=27u  l=0.13u  ng=6

.save v(outp) v(outn) @n.xmw1.nsg13_lv_pmos[ids]

*-------------------------------------------------------------------------------
* Runs
*-------------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
option numdgt=9

* plain: vsw held at vddb, two samples
alterparam plain=1
reset
tran 0.1n 250n 0 1n
let vd    = v(outp) - v(outn)
let boost = abs(@n.xmw1.nsg13_lv_pmos[ids])
wrdata step_plain.txt vd boost

* offset: zero input, two samples
alterparam plain=0
alterparam full_scale=0
reset
tran 0.1n 250n 0 1n
let vd    = v(outp) - v(outn)
let boost = abs(@n.xmw1.nsg13_lv_pmos[ids])
wrdata step_offset.txt vd boost

* settle: the settle bench's four samples; the second gives the boosted slew, the third and
* fourth the end-of-phase errors and settling envelopes that the model is held to
alterparam full_scale=0.15
reset
tran 0.1n 502n 0 1n
let vd    = v(outp) - v(outn)
let boost = abs(@n.xmw1.nsg13_lv_pmos[ids])
wrdata step_settle.txt vd boost

echo "step runs done"
.endc
.end
