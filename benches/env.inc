* env.inc: the bench surroundings of the furrow-slew stage, shared by the decks.
* Nothing here is part of the IP. Every signal reaches the IP through a source impedance with real
* edges, and the stage is loaded by its next stage.
*
* Timing at 8 MS/s (period 125 ns), 200 ps edges, 2 ns non-overlap:
*   ph2 (amplify) high from 0.2 ns to 58.3 ns of each period (edge midpoints 0.1 and 58.4 ns)
*   ph1 (sample)  high from 60.5 ns to 122.8 ns; ph1e falls 1 ns before ph1 (bottom-plate sampling)
*   the next stage samples outp/outn when its early phase ph2l falls, 1 ns before ph2 (57.4 ns).

* Phase generator: ideal pulses through 500 Ohm (an inverter-like drive) into the IP's phase pins.
* t0: start of the first amplify phase.
.subckt clkgen ph1 ph1e ph2 ph2n ph2l vdd vss t0=0
Vph2 a2 vss pulse(0 {vdd} {t0} 0.2n 0.2n 58.1n 125n)
Vph2l al vss pulse(0 {vdd} {t0} 0.2n 0.2n 57.1n 125n)
Vph2n an vss pulse(0 {vdd} {t0} 0.2n 0.2n 58.1n 125n)
Vph1 a1 vss pulse(0 {vdd} {t0+60.3n} 0.2n 0.2n 62.3n 125n)
Vph1e ae vss pulse(0 {vdd} {t0+60.3n} 0.2n 0.2n 61.3n 125n)
R2 a2 ph2 500
R1 a1 ph1 500
Re ae ph1e 500
* the next stage's copies of phase 2 (ph2n) and of its early phase (ph2l), for its sampling switches
R2n an ph2n 500
R2l al ph2l 500
Cw2 ph2 vss 5f
Cw1 ph1 vss 5f
Cwe ph1e vss 5f
.ends clkgen

* Next stage: the bottom-plate sampler of the following stage, 1 pF per side (cap_cmim). The
* capacitor's input plate follows outp/outn through a transmission gate closed in phase 2; its top
* plate (topp/topn) is held at vcm by a switch on the next stage's early phase ph2l, which falls
* 1 ns before ph2, so the sample is taken with a signal-independent charge injection, before this
* stage's phase-2 switches open. The sample is v(ldp)-v(topp) minus v(ldn)-v(topn), read after ph2l
* has fallen and before ph2n falls: once the bottom-plate switch opens too, its injection kicks the
* floating pair and moves that difference through the top plate's parasitic (doc/notes/benches-cosim.md). The stage sees
* 1 pF to an AC ground per side, and each phase 2 starts from the previous sample.
* Gate drives: two-inverter buffers of the kit's devices from ph2 and ph2l.
.subckt nextstage outp outn ldp ldn topp topn ph2 ph2l vcm vdd vss
XIa m ph2 vss vss sg13_lv_nmos w=1u l=0.13u
XIb m ph2 vdd vdd sg13_lv_pmos w=2u l=0.13u
XIc c m vss vss sg13_lv_nmos w=2u l=0.13u
XId c m vdd vdd sg13_lv_pmos w=4u l=0.13u
XJa me ph2l vss vss sg13_lv_nmos w=1u l=0.13u
XJb me ph2l vdd vdd sg13_lv_pmos w=2u l=0.13u
XJc ce me vss vss sg13_lv_nmos w=2u l=0.13u
XJd ce me vdd vdd sg13_lv_pmos w=4u l=0.13u
XSp outp ldp c m vdd vss tg wn=6u wp=12u l=0.35u lp=0.13u ng=1 ngp=2
XSn outn ldn c m vdd vss tg wn=6u wp=12u l=0.35u lp=0.13u ng=1 ngp=2
XClp topp ldp cap_cmim w=25.82u l=25.82u
XCln topn ldn cap_cmim w=25.82u l=25.82u
XTp topp vcm ce me vdd vss tg wn=6u wp=12u l=0.35u lp=0.13u ng=1 ngp=2
XTn topn vcm ce me vdd vss tg wn=6u wp=12u l=0.35u lp=0.13u ng=1 ngp=2
.ends nextstage

* Reference current: 10 uA pushed into iref by a PMOS mirror (compliance-limited: with iref pulled
* to vdd it carries no current, review R6).
.subckt irefsrc iref vdd vss
Iset d vss 10u
XMd d d vdd vdd sg13_lv_pmos w=5u l=1u
XMo iref d vdd vdd sg13_lv_pmos w=5u l=1u
.ends irefsrc

* Input drive: a differential source around vcm through 200 Ohm per side; vcm through 50 Ohm.
.subckt vcmsrc vcm vss
Vc a vss {vdd/2}
Rc a vcm 50
.ends vcmsrc
