# sources.md  the explanations that opened the source files

The source files open with a banner alone, in the house style. The explanations that opened them
before (descriptions of ports, timing, runs and criteria) are kept here, as they stood, one section
per file; the short comments left in each file point at the hazards and unusual values.

## 1 cells/tg.spice (opening comment)

```
* tg: transmission gate between a and b; c high (cb low) closes it.
* NMOS gate c, PMOS gate cb; NMOS body vss, PMOS body vdd.
* Sizes by parameter:
*   wn, l    NMOS total width and length
*   wp, lp   PMOS total width and length (lp defaults to l)
*   ng, ngp  fingers of the NMOS and the PMOS (ngp defaults to ng)
* Lengths differ on purpose: in this kit the NMOS threshold falls with L (about 0.50 V at 0.13 um,
* 0.40 V near 0.35 um), which is what makes a plain gate conduct at mid-rail at ss, 1.08 V, -20 C;
* the PMOS conducts best at the minimum length over the upper half of the range, so it stays short.
* a is the drain terminal of both devices: with an even finger count its junction is the smaller one
* (shared inner diffusions), so a goes to the net whose capacitance counts most (a summing node).
* Junction areas and perimeters are left to the kit model (pre_layout=1 computes them from w, ng),
* which is what a schematic without layout should carry.
```

## 2 cells/sc2x.spice (opening comment)

```
* sc2x: the switched-capacitor network of the gain-of-two stage, both sides, bottom-plate sampling.
*
* phi1 (p1 high): Cs and Cf of each side sample vin+- on their input (bottom) plates through the
*   input switches; the summing node (sump for P, sumn for N) sits at vcmi through the p1e switch,
*   which opens first (p1e falls 1 ns before p1), so the charge is taken at a fixed level, free of
*   the input switches' signal-dependent injection.
* phi2 (p2 high): Cf flips to the ota output of its own side (P: Cf input plate to outp), Cs to vcm.
*   Charge balance with the summing node held at its phi1 level by the loop:
*   2C(vcmi - vinp) = C(vcmi - vcm) + C(vcmi - outp), so outp = 2 vinp - vcm (gain (Cs+Cf)/Cf = 2).
*   sump must drive the ota input that is inverting for outp.
*
* Capacitors: cap_cmim, 1.5 fF/um^2, w = l = 18.26 um -> 333.4 um^2 -> 0.500 pF. Each is its own
* instance (copies made with m= would share one mismatch draw). PLUS, the top plate, has the smaller
* parasitic to substrate and goes to the summing node; MINUS, the bottom plate, goes to the switched
* net (driven by a switch in both phases, so its parasitic does not enter beta).
*
* Switch sizes (kit tg; NMOS length 0.35 um where its threshold is lowest for a short device, PMOS
* at 0.13 um where it conducts best over the upper half; widths from the tg bench, review finding
* R1). They are global parameters so that the tg bench measures exactly these sizes.
*   phi2 switches (Cf -> out, Cs -> vcm; inside the loop): Ron <= 1 kOhm at slow_cold over
*     vcm +- 0.3 V (the output swing), worst about 0.87 kOhm; 0.25 kOhm at typ.
*   input switches (vin -> Cs, vin -> Cf): Ron <= 2 kOhm at slow_cold at mid-rail (about 0.78 kOhm)
*     and Ron spread about 57 Ohm over vcm +- 0.15 V at typ (budget 100 Ohm; it sets the third
*     harmonic of the tracking error, about Rspread*C*w/4 = -75 dBc at fin = 3.9 MHz, C = 0.5 pF).
*   p1e switches (summing node -> vcmi, at 0.2 V to mid-rail): NMOS-led, small, because its off
*     capacitance is the only switch capacitance on the summing node; two fingers put the smaller,
*     shared drain (terminal a) on the summing node.
```

## 3 cells/sc2x.spice (comment above the wire loads)

```
* ---- Estimated wire loads (until sc2x is drawn), to vss.
* Switch capacitance that lands on the summing nodes in phi2: the p1e switch's off drain, about
* 3.7 fF per side (tg bench sizes, AC at typ); with the wire below about 7 fF of the ~150 fF Cin
* in beta. On each output in phi2: the closed Cf->out switch, about 104 fF (gate and both
* junctions), and the open Cf input switch's drain, about 19 fF, behind Ron: about 0.12 pF of load.
```

## 4 cells/furrow_slew.spice (opening comment)

```
* furrow_slew: the top of the IP, a fully-differential switched-capacitor gain-of-two stage.
* Joins the blocks; no devices of its own. The two loop break points of the return-map bench are
* joined here: cm1o to cm1i (CMFB1) and senp/senn to outp/outn (CMFB2).
* Phase 2: sump (whose Cf flips to outp) drives the ota input that is inverting for outp (inn), so
* outp = 2 vinp - vcm and outn = 2 vinn - vcm.
* vddb, the boost supply, is its own pin (tied to vdd on the chip) so that its current is measurable.
```

## 5 cells/phdrv.spice (opening comment)

```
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
```

## 6 benches/env.inc (opening comment)

```
* env.inc: the bench surroundings of the furrow-slew stage, shared by the decks.
* Nothing here is part of the IP. Every signal reaches the IP through a source impedance with real
* edges, and the stage is loaded by its next stage.
*
* Timing at 8 MS/s (period 125 ns), 200 ps edges, 2 ns non-overlap:
*   ph2 (amplify) high from 0.2 ns to 58.3 ns of each period (edge midpoints 0.1 and 58.4 ns)
*   ph1 (sample)  high from 60.5 ns to 122.8 ns; ph1e falls 1 ns before ph1 (bottom-plate sampling)
*   the next stage samples outp/outn when its early phase ph2l falls, 1 ns before ph2 (57.4 ns).
```

## 7 benches/env.inc (comment above nextstage; its hazard sentence stays in the file)

```
* Next stage: the bottom-plate sampler of the following stage, 1 pF per side (cap_cmim). The
* capacitor's input plate follows outp/outn through a transmission gate closed in phase 2; its top
* plate (topp/topn) is held at vcm by a switch on the next stage's early phase ph2l, which falls
* 1 ns before ph2, so the sample is taken with a signal-independent charge injection, before this
* stage's phase-2 switches open. The sample is v(ldp)-v(topp) minus v(ldn)-v(topn), read after ph2l
* has fallen and before ph2n falls: once the bottom-plate switch opens too, its injection kicks the
* floating pair and moves that difference through the top plate's parasitic (doc/notes/benches-cosim.md). The stage sees
* 1 pF to an AC ground per side, and each phase 2 starts from the previous sample.
* Gate drives: two-inverter buffers of the kit's devices from ph2 and ph2l.
```

## 8 benches/idle.sp (opening comment)

```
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
```

## 9 benches/offset.sp (opening comment)

```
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
```

## 10 benches/pd.sp (opening comment)

```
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
```

## 11 benches/tg.sp (opening comment)

```
* tg bench: on-resistance of the closed transmission gates of sc2x against the signal level (review finding R1)
*
* Each gate is closed (c = vdd, cb = vss) and held at a level v with 1 mV forced across it
* (a at v, b at v - 1 mV); Ron = 1 mV / I, swept over the level by .dc in 2 mV steps. The sizes are
* sc2x's own global parameters, so this deck measures the switches that the stage uses.
*   u is the sweep variable, the offset from vcm = vdd/2.
*   phi2 switches (Cf -> out, Cs -> vcm, inside the loop): level vcm + u, u in [-0.3, 0.3] V.
*   input switches (vin -> Cs, vin -> Cf): level vcm + u.
*   p1e switches (summing node -> vcmi): level from 0.2 V (u = -0.3) to vcm (u = +0.3), the range of
*     the ota input common mode.
* Prints:
*   ron_max_ohm      phi2 switch, worst Ron over vcm +- 0.3 V (the output swing)
*   ron_spread_ohm   phi2 switch, max - min Ron over vcm +- 0.15 V
*   ron_mid_ohm      phi2 switch at vcm (budget at slow_cold: 1 kOhm)
*   ron_in_mid_ohm   input switch at vcm (budget at slow_cold: 2 kOhm)
*   ron_in_max_ohm   input switch, worst over vcm +- 0.15 V (the input range)
*   ron_in_spread_ohm input switch, max - min over vcm +- 0.15 V (budget at typ: 100 Ohm)
*   ron_e_max_ohm    p1e switch, worst over 0.2 V to vcm
```

## 12 benches/transfer.sp (opening comment)

```
* transfer: DC transfer of the furrow-slew stage after a wake through the co-simulated wake sequencer
* (rtl/wake_seq.sv in Icarus, benches/wake_seq_cosim.inc; build its image first with
* `make -f rtl/rtl.mk rtl`).
*
* The stage starts powered down (bias_en, amp_en, hold low); en rises just after clock edge 0 and the
* sequencer wakes the stage: bias_en at edge 2, amp_en and hold at edge 3, hold falls at edge 5,
* ready rises at edge 8. After ready the input steps through five DC levels, -FS, -FS/2, 0, +FS/2,
* +FS (FS = 0.15 V per side around vcm, 0.3 V differential), two samples each.
* Timing: 8 MHz; clock edge k at E_k = E0 + k T, E0 = 10 ns, T = 125 ns. The stage's phases are
*   env.inc's clkgen with t0 = E0 (phase 2 from E_k + 0.2 ns to E_k + 58.3 ns, phase 1 from
*   E_k + 60.5 ns to E_k + 122.8 ns). The sequencer's clk rises with each phase-2 rise (0 to vdd,
*   200 ps edges, through 500 Ohm); rst_n is low for the first 3 ns, then high (through 1 kOhm);
*   en rises at E0 + 1 ns (through 1 kOhm, 200 ps edges).
*   Input, through 200 Ohm per side: -FS from the start, then each level for the samples taken in
*   two successive phase 1s: -FS in periods 8 and 9, -FS/2 in 10 and 11, 0 in 12 and 13, +FS/2 in 14
*   and 15, +FS in 16 and 17; it steps in the middle of phase 2 (E_j + 30 ns, j = 10, 12, 14, 16).
*   Sample m (m = 1..10): taken at the end of the phase 1 of period j = m + 7, amplified in the
*   phase 2 of period j + 1, held on the next stage's capacitors after ph2l falls
*   (E_(j+1) + 57.4 ns) and read at E_(j+1) + 58.2 ns as v(ldp)-v(topp)-v(ldn)+v(topn). Its target
*   is 2 (vinp - vinn) at the input pins at E_j + 121.5 ns (ph1e still closed, the input settled).
*   Run: 2.325 us, max step 0.1 ns.
* Reading instant: the next stage's top plates float from ph2l's fall (their switches open about
*   0.2 ns after E + 57.4 ns), so the charge it holds is fixed from then on, and v(ldp)-v(topp)
*   equals that charge over Cl while the bottom plate is still driven from outp, until ph2n falls at
*   E + 58.3 ns; the read is flat (within 2 uV at typ) from E + 57.8 ns to E + 58.4 ns. After ph2n
*   falls both plates float, and the injection of the opening bottom-plate switch kicks them by up
*   to 0.2 V (signal-dependent); through the top plate's parasitic (about 1.2 % of Cl) this moves
*   v(ldp)-v(topp) by up to 2.2 mV per side although the held charge does not change. A read after
*   ph2n falls would count that bench artifact (at typ 0.21 % against 0.03 %); it is echoed for
*   the reader ("late read").
* Start: in power-down the summing nodes, the outputs and the capacitor plates behind open switches
*   float; ngspice's operating point (Newton, gmin and source stepping) fails on them at typ and its
*   transient operating point sets the start state (the run's log says so).
* Supplies: the stage's vdd and vddb pins each have their own source (Vdd, Vddb). The bench's own
*   circuits (the 10 uA reference mirror into iref, the next stage and its gate buffers, the
*   sequencer's output buffers) run from a separate bench supply vdde, and the phase sources are
*   ideal sources through 500 Ohm: none of them is counted in the power. The iref pin is the bench's
*   and is NOT counted in power_mw; its current is printed apart (iref_ua).
* Prints:
*   error_pct  worst |held sample - 2 (vinp - vinn)| over the 10 samples, in % of 1.2 V
*              (100 if ready is not high at the first sample: the wake failed, no transfer figure)
*   power_mw   average power drawn from the vdd and vddb pins over the nine whole clock periods
*              from E9 to E18 (after ready), at the corner's vdd
*   iref_ua    average current into the iref pin over the same periods (bench's, not in power_mw)
*   and one line per sample (level, held value, target, error) and a straight-line fit of held
*   against target (gain and offset), for the reader.
```

## 13 benches/returnmap_cm1.sp (opening comment)

```
* CMFB1 loop, broken at its joint cm1o -> cm1i: cm1i is forced to x; the return is cm1o.
```

## 14 benches/returnmap_cm2.sp (opening comment)

```
* CMFB2 loop, broken at its sense inputs: senp and senn are forced to x; the return is the output
* common mode.
```

## 15 benches/returnmap_o1cm.sp (opening comment)

```
* o1 common-mode loop, broken at o1p and o1n together (the thesis's break point, Chapter 4.3):
* the load side of both o1 nets is forced to x; the return is the mean of the drivers' side.
```

## 16 benches/returnmap_o1dm.sp (opening comment)

```
* o1 differential loop, broken at o1p and o1n apart: the load sides are forced to vdd/2 +- x/2; the
* return is the drivers' side difference.
```

## 17 benches/returnmap_env.inc (opening comment)

```
* returnmap_env.inc: the DC surroundings of the amplifier core for the return-map bench.
```

## 18 benches/wake_seq_cosim.inc (opening comment)

```
* wake_seq_cosim: the wake sequencer (rtl/wake_seq.sv) co-simulated in Icarus through ngspice's
* d_cosim, with analog pins on both sides. Build its image first: `make rtl` (build/rtl/wake_seq.vvp).
*
* Use in a deck run by signoff:
*   
```

## 19 benches/returnmap.toml (opening comment)

```
# Loops of the amplifier core for scripts/returnmap.py (review R5): each broken at one point, swept
# up and down from rail to rail (the thesis sweeps VSS to VDD, Chapter 4.3); exactly one crossing
# (one DC state) is allowed for each.
# Drivers of o1p/o1n: the upper NMOS cascodes (XMC1p/n, gate vbnc) and the PMOS cascodes (XMPCp/n,
# gate vbpc), picked by their gates so that the split finds them in the extracted core too.
```

## 20 rtl/wake_seq.sv (opening comment)

```
// wake_seq: wake sequencer of the furrow-slew stage.
//
// Counting the rising clock edges after en rises (en set up before edge 1):
//   edges 1 and 2  two-flop synchronizer on en's rise
//   edge 2         bias_en rises  (the second synchronizer flop drives it)
//   edge 3         amp_en and hold rise
//   edge 5         hold is released
//   edge 8         ready rises: the first correct output ends with cycle 6
//
// en low, or rst_n low, clears every flop asynchronously, so the stage powers
// down even when the clock stops together with en. Only en's rise is
// synchronized: en (with rst_n) is the asynchronous clear of the two
// synchronizer flops, whose D is 1 (the reset-synchronizer pattern). The other
// flops leave their clear while their D is still 0, so only the synchronizer
// sees en's release near a clock edge.
//
// Every output comes straight from a flop: no glitch reaches the analog pins.
```

## 21 rtl/rtl.mk (opening comment)

```
# Wake sequencer for co-simulation: included by the top Makefile, run from the project's root.
#
#   make rtl    compiles rtl/wake_seq.sv into build/rtl/wake_seq.vvp, the Icarus image that
#               ngspice's d_cosim loads through its "ivlng" shim (benches/wake_seq_cosim.inc).
#
# The shim runs the image in ngspice's own libvvp, which refuses an image from another Icarus
# version (a 12.0 image in the 13.0 library leaves every output at 0). So the image's version is
# checked against that library, and the build fails on a mismatch: then set IVERILOG to the
# matching compiler, or NGSPICE_LIBVVP to the library that ngspice loads.
# wake_seq is the only root module: the shim takes the first root module's ports as the d_cosim
# ports (inputs, then outputs, in declaration order).
# Include this file after the top Makefile's first target, or `rtl` becomes the default goal.
```

## 22 scripts/bench_times.py (module docstring)

```
Wall time of each bench run of a signoff run, from its run folders.

signoff writes each run's deck (run.sp, or header.spice for a command bench) when the run starts
and its log (run.log, or command.log) until it ends; the difference of their modification times is
the run's wall time. Prints one line a bench: runs, total and longest seconds, and the sum.
Usage: bench_times.py OUT   (OUT: signoff's out folder, e.g. build/signoff/furrow-slew)
```

## 23 scripts/wrdata.py (module docstring)

```
Reading ngspice wrdata files: one scale column and one or more value columns a line.
```

## 24 scripts/spectrum.py (module docstring)

```
SFDR of a coherent record: the post script of the sfdr bench.

    python3 scripts/spectrum.py FILE --first T0 --period T --count 64 [--bin 31]

FILE is ngspice wrdata output with two columns: time, and the differential output on the next
stage's sampling capacitors. The record is the value at T0 + k*T, k = 0..count-1, by linear
interpolation between the file's rows. The record is coherent (the tone has `bin` cycles in `count`
samples), so its FFT takes no window. The fundamental must be the largest bin other than DC; the
largest spur is the largest of every other bin but DC, up to count/2.

Prints `sfdr_dbc = X` (fundamental power over largest spur, dB) and, as lines that are not figures,
the spur's bin and the fundamental's amplitude. Exit 1 with a message on a missing or garbled file,
too few rows, non-finite values, an instant outside the record, or a tone in another bin than told.
```

## 25 scripts/returnmap.py (module docstring)

```
Return map of broken feedback loops: counts the DC operating states of each loop.

A positive feedback loop broken at one node, driven there with x and read back as f(x), has its DC
operating states where f(x) = x. The .op analysis finds one of them and hides the others, so this
tool sweeps x with ngspice's DC analysis, up (start to stop) and down (stop to start), and counts
the sign changes of g(x) = f(x) - x. Method: "Slew-rate enhancement and trojan state avoiding for
fully-differential operational amplifier", Chapter 4.3.

    python3 scripts/returnmap.py LOOPS.toml --netlist FILE --header FILE --workdir DIR [--vdd V]

LOOPS.toml holds one [[loop]] table per loop (name, deck, source, ret, start, stop, points, and the
optional params table and [[loop.split]] tables); see the module's LOOP_KEYS and SPLIT_KEYS.
Paths in it are relative to the current folder (the project's root under signoff).

For each loop that runs, stdout gets one line `crossings = N  (loop ...; split ...; x A..B V,
P points up and down)`, N being the loop's DC states. A loop whose sweeps show another state than
its crossings (hysteresis, a jump in f, a re-sweep that finds another state, or different crossing
counts up and down) fails as a figure: N is then at least 2 (the larger crossing count of the two
sweeps, or 2 if that is more) and the parenthesis and stderr say what was found; the run is sound, so
this alone leaves the exit status at 0 and the figure fails the one-state row. A loop that can't be
measured (an ngspice error or non-convergence, a garbled or missing sweep, a jump check that can't
decide) has no figure: message on stderr, exit 1.

Criteria (the constants below):
- hysteresis: at some x the up and down sweeps differ by more than max(5 mV, 1% of the swing of f),
  the swing being the range of f over both sweeps;
- jump: an interval of the up sweep where f steps by at least J = max(20 mV, 2% of the swing) is
  swept again with 33 points (32 sub-intervals), from a fresh operating point at its lower end. A
  sub-interval that still holds a step of at least J and at least half of its parent's step is swept
  again in turn, 4 levels deep (the first interval refined 32^4, about 1e6 times). A step that keeps
  half its size in one sub-interval through all 4 levels is a jump (a discontinuity of f). A steep
  but continuous return spreads over several sub-intervals once the refinement resolves it, and
  drops out: from a 241-point sweep of 1.8 V that holds for any slope below about 1e8. A re-sweep
  that does not meet the sweep's own values at its ends (within the hysteresis tolerance) means the
  circuit holds another state there, and fails too;
- crossings: sign changes of g along the up sweep; a run of exact zeros counts once (a state that
  touches the diagonal is a state). A state at the very end of the range shows only as the rounding
  of g there: sweep a little beyond the rails (e.g. -vdd/4 to 5*vdd/4) so that every state is inside.
```

## 26 tests/test_returnmap.py (module docstring)

```
scripts/returnmap.py: loops broken, swept up and down with ngspice DC, crossings counted.

The circuits in tests/cases/ use ngspice's built-in level-1 MOS models, so they need no kit.
```

## 27 tests/test_bench_times.py (module docstring)

```
Tests of scripts/bench_times.py on run folders with set modification times.
```

## 28 tests/test_spectrum.py (module docstring)

```
scripts/spectrum.py: SFDR of a 64-point coherent record, on synthetic records.
```

## 29 benches/returnmap_env.inc (comment after the includes)

```
* The ota with its bias, the summing nodes held at vcmi through the p1e switches of sc2x (phase 1:
* p1e and p1 on, p2 off, so no external loop is closed and no capacitor plate floats), eq and hold
* off, amp_en on. The loop decks add the
* break of one loop each; the other loops stay closed. Not part of the IP.
```

## 30 benches/wake.sp (opening comment)

```
* wake: wake of the furrow-slew stage from enable to the first correct output, with the wake
* sequencer (rtl/wake_seq.sv) co-simulated in Icarus (benches/wake_seq_cosim.inc; build its image
* first with `make -f rtl/rtl.mk rtl`).
*
* Start states (deck parameter start, 0 to 8; signoff sets it from the row's `at`):
*   start 0     from power-down: every internal node where the power-down pulls leave it.
*   start 1..8  b = start - 1; bit 2 of b forces o1p, bit 1 o1n, bit 0 vsw (xst.xota.o1p, .o1n, .vsw):
*               a 1 to vdd, a 0 to vss (start 1: all three at vss; start 8: all three at vdd).
*               The forcing is done by kit switches driven by the bench (per node an sg13_lv NMOS to
*               vss and an sg13_lv PMOS to vdd), held from t = 0 through power-down, bias_en, amp_en
*               and hold, and released at trel, 2 ns after the phase-2 start at clock edge 5 (the
*               edge at which hold falls): the first moment after hold falls at which eq is off
*               (review R4; an .ic at t = 0 would be undone by the power-down pulls and by hold).
*               The switches stay in the netlist, off, in every run (start 0 too): 9 to 10 fF on
*               each o1 node and about 5 fF on vsw (their off capacitance, AC at typ), against the
*               150 fF of Cb on vsw.
* Timing: 8 MHz; clock edge k (k = 0, 1, ...) at E0 + k T, E0 = 10 ns, T = 125 ns. The stage's
*   phases are env.inc's clkgen with t0 = E0: phase 2 from E_k + 0.2 ns to E_k + 58.3 ns, phase 1
*   from E_k + 60.5 ns to E_k + 122.8 ns. The sequencer's clk rises with the phase-2 rise (0 to vdd,
*   200 ps edges, through 500 Ohm). rst_n is low for the first 3 ns, then high (through 1 kOhm).
*   en (through 1 kOhm, 200 ps edges) rises at ten: en_phase = 0, just after edge 0 (E0 + 1 ns);
*   en_phase = 1, just before edge 1 (E1 - 1 ns) (review R7). In both cases the synchronizer takes en
*   at edge 1, so bias_en rises at edge 2, amp_en and hold at edge 3, hold falls at edge 5 and ready
*   rises at edge 8; only ten moves.
*   Input: through 200 Ohm per side, vcm +- 0.15 V, +FS for the sample taken in the phase 1 of an
*   even period, -FS for an odd one (it changes in the middle of each phase 2): every sample is a
*   full-scale step (1.2 V differential at the output).
*   Sample k (k = 1..8): taken at the end of the phase 1 of period k - 1, amplified in the phase 2
*   of period k, held on the next stage's capacitors after ph2l falls (E_k + 57.4 ns), read at
*   E_k + 58.2 ns, before ph2n falls: after ph2n both plates float, and the bottom-plate switch's
*   own injection moves v(ldp)-v(topp) by up to 2.2 mV per side through the top plate's parasitic,
*   a bench artifact (the held charge is fixed from ph2l's fall; the transfer bench's header has the
*   numbers). Its target is 2 (vinp - vinn), read at the input pins at E_(k-1) + 121.5 ns (while
*   ph1e is still closed, the input settled). Run: 1.075 us, max step 0.1 ns.
* Start: in power-down the summing nodes, the outputs and the capacitor plates behind open switches
*   float; ngspice's operating point (Newton, gmin and source stepping) fails on them at typ and its
*   transient operating point sets the start state (the run's log says so).
* The stage's vdd and vddb are their own sources; the bench's circuits (reference mirror, next stage,
* the sequencer's output buffers) run from a separate bench supply vdde.
* Prints:
*   wake_ns   time from en's rise to the end of phase 2 (E_k + 58.4 ns) of the first sample k from
*             which every sample to the end of the run (sample 8) is within 0.25 % of 1.2 V of its
*             target. 9999 if the last sample is wrong, or if eq was not off at the release instant.
*   o1p_rel, o1n_rel, vsw_rel   v(xst.xota.o1p), v(xst.xota.o1n), v(xst.xota.vsw) at trel, just
*             before the forcing switches open (they show that the forcing held until release).
*   eq_rel, hold_rel   the eq gate line and the hold pin at trel (both must be low).
*   and one line per sample (held value, target, error) for the reader.
```
