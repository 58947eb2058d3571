* phdrv: switch drivers of furrow-slew. From the bench's phases ph1, ph1e, ph2 and the sequencer's
* amp_en and hold it makes the complementary gate levels of every transmission gate:
*   p1/p1b   = ph1 and amp_en          -> the four input switches of sc2x
*   p1e/p1eb = ph1e and amp_en         -> the two summing-node switches of sc2x (open 1 ns before p1)
*   p2/p2b   = ph2 and amp_en          -> the four phi2 switches of sc2x (Cf -> out, Cs -> vcm)
*   eq/eqb   = (ph1 or hold) and amp_en -> the ota's eq gate across o1p/o1n and the vsw restore
* amp_en enters the first gate of every chain: with amp_en low every output is held (p1, p1e, p2,
* eq low, their complements high, every switch open) and no node behind the first gate toggles,
* whatever the clocks do; ph1, ph1e, ph2 and hold drive only the first gates. All gates are static
* CMOS at the rails, so no static current flows in either state.
* In the first gate the amp_en NMOS sits next to the output and the clock NMOS next to vss, so a
* clock toggling under amp_en low moves only the grounded node between them.
*
* Each chain: first gate (NAND2, or OAI21 for eq; output = not the switch's c) -> inverter (m = c)
* -> two branches of equal delay: c branch: inverter + final inverter; cb branch: an always-on
* transmission gate (its delay stands for the missing inversion) + final inverter. Two small
* cross-coupled inverters join the two pre-final nodes so that c and cb cross at the same moment.
* Final inverters are sized for edges near 200 ps on their switch gate loads (counted from sc2x,
* with its estimated wire loads, and 10 fF of estimated routing per line):
*   p1:  4 x NMOS 10/0.35 gate   ~ 175 fF on, ~ 60 fF off   p1b:  4 x PMOS 20/0.13 ~ 110 fF
*   p2:  4 x NMOS 12/0.35 gate   ~ 210 fF on               p2b:  4 x PMOS 24/0.13 ~ 130 fF
*   p1e: 2 x NMOS 4/0.35          ~  35 fF                  p1eb: 2 x PMOS 2/0.13  ~  10 fF
*   eq:  ota eq TG NMOS (sized for up to 3/0.35) ~ 15 fF     eqb:  PMOS gates up to 6 um/0.13 ~ 10 fF
* All devices are sg13_lv at L = 0.13 um (the logic length); widths in the instances.

* One output pair: in = not c. Widths: wn1/wp1 first inverter; wn2/wp2 c-branch inverter; wtn/wtp
* delay gate; wnx/wpx cross-coupling inverters; wnc/wpc final c driver; wnb/wpb final cb driver.
.subckt phdrv_pair in c cb vdd vss wn1=0.5u wp1=1u wn2=0.5u wp2=1u wtn=0.5u wtp=0.5u wnx=0.3u wpx=0.3u wnc=1u wpc=2u wnb=1u wpb=2u
XI1n m in vss vss sg13_lv_nmos w={wn1} l=0.13u     $ m = c: drives both branches
XI1p m in vdd vdd sg13_lv_pmos w={wp1} l=0.13u     $ twice the NMOS for equal edges
* c branch: inversion, then the final driver
XI2n xc m vss vss sg13_lv_nmos w={wn2} l=0.13u     $ xc = not c, fan-out about 4 into the final c driver
XI2p xc m vdd vdd sg13_lv_pmos w={wp2} l=0.13u
XFcn c xc vss vss sg13_lv_nmos w={wnc} l=0.13u     $ final c driver: pulls the NMOS switch gates off
XFcp c xc vdd vdd sg13_lv_pmos w={wpc} l=0.13u     $ final c driver: closes the switches, edge near 200 ps
* cb branch: always-on transmission gate for the delay, then the final driver
XTn m vdd xb vss sg13_lv_nmos w={wtn} l=0.13u      $ delay gate: as slow as the c-branch inverter
XTp m vss xb vdd sg13_lv_pmos w={wtp} l=0.13u      $ delay gate: passes the rising edge
XFbn cb xb vss vss sg13_lv_nmos w={wnb} l=0.13u    $ final cb driver: closes the PMOS switches (skew-trimmed)
XFbp cb xb vdd vdd sg13_lv_pmos w={wpb} l=0.13u    $ final cb driver: opens them (skew-trimmed)
* cross-coupled deskew: xc and xb are complements; each small inverter pulls the later one along
XXan xb xc vss vss sg13_lv_nmos w={wnx} l=0.13u
XXap xb xc vdd vdd sg13_lv_pmos w={wpx} l=0.13u
XXbn xc xb vss vss sg13_lv_nmos w={wnx} l=0.13u
XXbp xc xb vdd vdd sg13_lv_pmos w={wpx} l=0.13u
Cwm m vss 1f      $ estimated wire load
Cwxc xc vss 1f    $ estimated wire load
Cwxb xb vss 1f    $ estimated wire load
.ends phdrv_pair

.subckt phdrv ph1 ph1e ph2 amp_en hold p1 p1b p1e p1eb p2 p2b eq eqb vdd vss
* ---- first gates: NAND2(ph, amp_en), amp_en NMOS next to the output; minimum-ish, they load the bench
XG1n1 g1 amp_en s1 vss sg13_lv_nmos w=0.6u l=0.13u      $ p1 chain NAND: amp_en side
XG1n2 s1 ph1 vss vss sg13_lv_nmos w=0.6u l=0.13u        $ p1 chain NAND: clock side
XG1p1 g1 amp_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XG1p2 g1 ph1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XGen1 ge amp_en s2 vss sg13_lv_nmos w=0.6u l=0.13u      $ p1e chain NAND
XGen2 s2 ph1e vss vss sg13_lv_nmos w=0.6u l=0.13u
XGep1 ge amp_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XGep2 ge ph1e vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XG2n1 g2 amp_en s3 vss sg13_lv_nmos w=0.6u l=0.13u      $ p2 chain NAND
XG2n2 s3 ph2 vss vss sg13_lv_nmos w=0.6u l=0.13u
XG2p1 g2 amp_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XG2p2 g2 ph2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
* eq chain: OAI21 = not((ph1 or hold) and amp_en); amp_en NMOS next to the output
XGqn1 gq amp_en s4 vss sg13_lv_nmos w=0.6u l=0.13u
XGqn2 s4 ph1 vss vss sg13_lv_nmos w=0.6u l=0.13u
XGqn3 s4 hold vss vss sg13_lv_nmos w=0.6u l=0.13u
XGqp1 gq amp_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XGqp2 gq ph1 s5 vdd sg13_lv_pmos w=1.2u l=0.13u         $ series pair, twice as wide
XGqp3 s5 hold vdd vdd sg13_lv_pmos w=1.2u l=0.13u

* ---- output pairs. Final drivers scaled to their loads (same fan-out, so the four chains have the
* same delay and p1e keeps falling 1 ns before p1); within a pair, wnb and wpb set the cb edges so
* that c and cb cross within 17 ps at typ (31 ps at slow and slow_cold) in a transient with sc2x
* and the eq gate as load.
* p1: ~175 fF on p1 (4 input-switch NMOS gates), ~110 fF on p1b
Xo1 g1 p1 p1b vdd vss phdrv_pair wn1=0.5u wp1=1u wn2=0.8u wp2=1.6u wtn=1.2u wtp=1.2u wnx=0.3u wpx=0.5u wnc=2.2u wpc=6u wnb=3u wpb=3.2u
* p1e: ~35 fF on p1e (2 NMOS 4/0.35), ~10 fF on p1eb
Xoe ge p1e p1eb vdd vss phdrv_pair wn1=0.3u wp1=0.6u wn2=0.3u wp2=0.6u wtn=0.5u wtp=0.5u wnx=0.15u wpx=0.3u wnc=0.6u wpc=1.2u wnb=0.5u wpb=0.5u
* p2: ~210 fF on p2 (4 phi2-switch NMOS gates), ~130 fF on p2b
Xo2 g2 p2 p2b vdd vss phdrv_pair wn1=0.5u wp1=1u wn2=0.8u wp2=1.6u wtn=1.2u wtp=1.2u wnx=0.3u wpx=0.5u wnc=2.6u wpc=7u wnb=3.4u wpb=3.8u
* eq: ~15 fF on eq (ota eq NMOS), ~10 fF on eqb (eq PMOS and the vsw restore)
Xoq gq eq eqb vdd vss phdrv_pair wn1=0.3u wp1=0.6u wn2=0.3u wp2=0.6u wtn=0.5u wtp=0.5u wnx=0.15u wpx=0.3u wnc=0.4u wpc=0.8u wnb=0.5u wpb=0.6u

* ---- estimated wire loads (until drawn)
Cwg1 g1 vss 1f    $ estimated wire load
Cwge ge vss 1f    $ estimated wire load
Cwg2 g2 vss 1f    $ estimated wire load
Cwgq gq vss 1f    $ estimated wire load
Cwp1 p1 vss 10f   $ estimated wire load: routing to sc2x
Cwp1b p1b vss 10f $ estimated wire load: routing to sc2x
Cwp1e p1e vss 10f $ estimated wire load: routing to sc2x
Cwp1eb p1eb vss 10f $ estimated wire load: routing to sc2x
Cwp2 p2 vss 10f   $ estimated wire load: routing to sc2x
Cwp2b p2b vss 10f $ estimated wire load: routing to sc2x
Cweq eq vss 10f   $ estimated wire load: routing to the ota
Cweqb eqb vss 10f $ estimated wire load: routing to the ota
.ends phdrv
