.. ----------------------------------------------------------------------------
.. datasheet.rst  furrow-slew gain-of-two stage, datasheet
.. ----------------------------------------------------------------------------

==========================================================
furrow-slew: switched-capacitor gain-of-two stage, SG13G2
==========================================================

1 Description
=============

furrow-slew is a fully-differential switched-capacitor stage with a gain of two, on IHP SG13G2
(sg13_lv devices, cap_cmim, rhigh) at 1.2 V: the sample-and-amplify front of a link-monitor
converter. It samples a differential input on Cs and Cf (0.5 pF each side, bottom-plate sampling),
and in the amplify phase flips Cf around its amplifier, which settles the output to 0.1 % of a
1.2 V differential step within one amplify phase at 8 MS/s. The amplifier is the two-stage
folded-cascode class-AB design of "Slew-rate enhancement and trojan state avoiding for
fully-differential operational amplifier" (Chapters 2 to 4) with slew-rate enhancement by excess
transient feedback in its loop-breaking form: a detector on the first-stage outputs switches
dynamic tail and cascode sources through a DC-blocking capacitor Cb, so that the boost loop is open
at DC and the amplifier has one operating state. A SystemVerilog sequencer, wake_seq, powers the
stage down when en is low and wakes it to a correct output within 1 µs at every corner but
slow_cold, where the wake row fails (section 7.2).

Every block is hand-written transistors. The amplifier core (ota) is drawn from the kit's PCells
and every figure below on the analog blocks simulates its extracted netlist (capacitance only);
bias, tg, phdrv and the switched-capacitor network are schematics.

2 Block diagram
===============

Figure 1 shows the blocks and their nets.

.. code-block:: text

    ph1 ph1e ph2 ──► phdrv ──► p1/p1b p1e/p1eb p2/p2b eq/eqb ─────────────┐  (TG gates)
    clk en rst_n ──► wake_seq ──► bias_en amp_en hold ready               │
                                                                          ▼
    iref ─► bias ─► vbp vbpc vbn vbnc vbns vcmi vo1ref ──►┌──────────── ota ─────────────┐
    vinp ─►┌───── sc2x ──────┐  sump ─────────────────────►│ stage 1: PMOS pair folded    │
    vinn ─►│ Cs = Cf = 0.5 pF│  sumn ─────────────────────►│ into NMOS sinks, 2 cascodes, │
    vcm  ─►│ bottom-plate TGs│◄─ outp/outn ────────────────│ Cc to x; CMFB1 (cm1o→cm1i)   │─► outp
           └─────────────────┘                              │ stage 2: class AB; CMFB2     │─► outn
                                                            │ boost on vddb: det ─ Cb ─ vsw│
                                                            │ ─ dynamic tail and cascode   │
                                                            └──────────────────────────────┘

3 Pins
======

Table 1 lists the pins of furrow_slew, the analog stage.

.. list-table:: Table 1. Pins of furrow_slew
   :header-rows: 1
   :widths: 10 8 24 40

   * - Pin
     - Direction
     - Level
     - Function
   * - vinp, vinn
     - in
     - vcm ± 0.15 V each (± 0.3 V differential)
     - differential input, sampled when ph1e falls
   * - outp, outn
     - out
     - vcm ± 0.3 V each (± 0.6 V differential)
     - differential output, 2 (vinp − vinn), valid at the end of the amplify phase
   * - vcm
     - in
     - vdd/2
     - common mode of the input and the output
   * - iref
     - in
     - 10 µA into the pin
     - bias reference; pulled to vdd in power-down, so it carries no current
   * - ph1, ph1e
     - in
     - 0 or vdd, CMOS
     - sample phase; ph1e falls 1 ns before ph1 and sets the sampling instant
   * - ph2
     - in
     - 0 or vdd, CMOS
     - amplify phase, non-overlapping with ph1
   * - bias_en
     - in
     - 0 or vdd
     - bias on, from wake_seq
   * - amp_en
     - in
     - 0 or vdd
     - amplifier and switch drivers on, from wake_seq
   * - hold
     - in
     - 0 or vdd
     - holds the first stage equalised during the wake, from wake_seq
   * - vdd
     - supply
     - 1.08 to 1.32 V
     - analog supply and switch drivers
   * - vddb
     - supply
     - equal to vdd
     - supply of the boost's dynamic sources, its own pin so that its current can be measured
   * - vss
     - supply
     - 0 V
     - ground and substrate

Table 2 lists the pins of wake_seq, the sequencer (rtl/wake_seq.sv, about 32 cells).

.. list-table:: Table 2. Pins of wake_seq
   :header-rows: 1
   :widths: 10 8 24 40

   * - Pin
     - Direction
     - Level
     - Function
   * - clk
     - in
     - 0 or vdd, 8 MHz
     - the sample clock; rises with the amplify phase
   * - en
     - in
     - 0 or vdd, asynchronous
     - wake on its rise (two-flop synchroniser); power-down at once on its fall
   * - rst_n
     - in
     - 0 or vdd, asynchronous
     - clears every flop
   * - bias_en, amp_en, hold
     - out
     - 0 or vdd
     - to furrow_slew
   * - ready
     - out
     - 0 or vdd
     - the output of this and every following amplify phase is correct

4 Operating conditions
======================

Table 3 gives the conditions of the figures of section 7; section 7.2 names the rows that fail
inside them.

.. list-table:: Table 3. Operating conditions
   :header-rows: 1
   :widths: 30 25 35

   * - Quantity
     - Range
     - Note
   * - Supply vdd, vddb
     - 1.08 to 1.32 V
     - corners slow and slow_cold at 1.08 V, fast at 1.32 V
   * - Temperature
     - −20 to 85 C
     - slow at 85 C, slow_cold at −20 C
   * - Process
     - tt, ss, ff; passives typical or worst case
     - corners typ, slow, slow_cold, fast
   * - Sample rate
     - 8 MS/s (125 ns)
     - amplify phase 58.1 ns, 2 ns non-overlap, 200 ps edges
   * - Reference current
     - 10 µA
     - from a compliance-limited PMOS mirror
   * - Input source
     - 200 Ω a side; vcm through 50 Ω
     - as in every bench
   * - Load
     - next stage, 1 pF a side, bottom-plate sampled
     - its early phase falls 1 ns before ph2

5 Normal operation
==================

Table 4 gives the phases of one sample period as the benches drive them (times from the period's
start).

.. list-table:: Table 4. Phases of a period
   :header-rows: 1
   :widths: 14 20 50

   * - Phase
     - Time
     - What happens
   * - ph2
     - 0.2 to 58.3 ns
     - amplify: Cf flips to the output, Cs to vcm; the boost fires on a large step and ends by
       itself within 20 ns
   * - ph2l (next stage)
     - falls at 57.4 ns
     - the next stage takes the sample
   * - ph1
     - 60.5 to 122.8 ns
     - sample: Cs and Cf track the input; eq equalises the first stage and restores vsw
   * - ph1e
     - falls at 121.8 ns
     - the summing nodes open: the sample is taken

6 Wake and power-down
=====================

Table 5 gives the wake against the rising edges of clk, counted from the first edge that sees en
high (en set up before edge 1). An output is correct when the held sample lies within 0.1 % of
1.2 V of the same sample of a settled run of the stage and within 0.25 % of twice its input.

.. list-table:: Table 5. Wake sequence
   :header-rows: 1
   :widths: 12 60

   * - Edge
     - Event
   * - 1
     - the synchroniser's first flop takes en
   * - 2
     - bias_en rises: the bias starts (sized to settle within one clock)
   * - 3
     - amp_en and hold rise: the amplifier and the switch drivers start, the first stage held
       equalised
   * - 5
     - hold falls: the first amplify phase after it begins
   * - 5 + 58.4 ns
     - the first correct output, at the end of the first amplify phase, in cycle 6 when the cycle in
       which en rises is cycle 1 (wake 682 ns from en, with en 1 ns after the edge before edge 1;
       section 7)
   * - 6 + 58.4 ns
     - the first correct output for the start states that need one more sample, in cycle 7 (wake
       807 ns)
   * - 8
     - ready rises

en low clears every flop of wake_seq asynchronously, with the clock running or stopped: bias_en,
amp_en, hold and ready fall at once, every switch opens, the amplifier's sources turn off and iref
is pulled to vdd. The power-down current is then 0.61 µA at fast and 85 C (row pd_current, CI run
of b889f96, extracted ota).

7 Results
=========

7.1 Every row
-------------

Table 6 gives every row of the specification and of the project, from the release run of 34e6076
(`signoff run signoff/furrow-slew.toml --release`). The transfer rows are measured on a staircase
input (−FS to +FS in half-scale steps, two samples each); a full-scale sample that follows one of
the other sign shows a larger error. Typical is the row's worst
figure at the typ corner (over its samples or start states), Worst is over every corner and sample
that the row holds. The source says what was simulated: the analog rows use the extracted ota with
bias, tg, phdrv and the switched-capacitor network as schematics (signoff's own table calls them
"met on the schematic" for that reason), model_agreement and model_envelope compare the real-number
model with those transistors, and the seq rows are the sequencer's logic and flow. Each phase
margin is read from the loop gain's continuous phase against the negative-feedback branch of its
phase at 1 kHz, so an unstable loop prints a negative margin.

.. include:: results_table.rst

7.2 Rows not met
----------------

One locked row, three project rows and one stretch row are missed in the release run of 34e6076,
and the transfer row fails at a crossing outside its corners. All but the stretch row stand in
signoff/pending, the transfer case under crossings:

- wake, 1057.4 ns at slow_cold (starts 3 to 5) against 1000 ns: two samples after the enable lie
  0.15 % of 1.2 V from the settled run while the bias and the CM loops settle at the second round's
  lower A0 (807.4 ns in the first round).
- model_envelope, 21.1 dB at fast, 15.8 dB at typ and 13.1 dB at slow against 12 dB: the one-pole
  model settles after its boost more slowly than the transistors, which overshoot and settle
  within 1.6 mV 15 ns into φ2 (doc/notes/model.md, section 8).
- det_rest_margin_3sigma, −2.8 mV against 0 (mean 5.1 mV over 20 samples at typ): the detector's
  threshold spread against its rest margin. No sample fired the boost at zero input (rest_dyn_pct
  at most 0.001 %).
- pm_cm2_3sigma, 48.1° against 50° over 8 samples at fast (least sample 54.8°).
- sfdr_corners, 58.3 dBc at slow_cold against 62 dBc: a stretch row, which gates nothing.
- transfer, at ff 85 C with best-case passives, at 1.08 V and 1.32 V: fails for full-scale
  samples of alternating sign. A0 is 54 to 55 dB there (bench loop, extracted ota, release run of
  34e6076; budget_a0), and the held output's residue of the previous sample adds to the static
  error. The transfer bench's staircase never takes that step.

Outside CI, `make crossings` has not been run on the second round, and its transfer run takes the
staircase only; at ff 85 C the transfer row fails as above (signoff/pending: crossings). The
output-stage common-mode loop's gain at slow_cold was last measured on the first round
(signoff/pending: cm2_gain_slow_cold). Four budgets of the architecture are missed with no row
behind them: A0 (65.7 dB at typ, 62.7 at slow, 54.2 at ff 1.32 V 85 C, against 74), the boost's
turn-on against the plain slew, the detector threshold's stack under mismatch, and the amplifier's
noise against kT/C (section 7.4).

7.3 Model
---------

Table 7 gives the model's parameters, taken at each corner by the model bench from its own
transistor runs on the extracted ota (release run of 34e6076). delta is the larger difference of the
model's and the transistors' end-of-phase errors at −FS and +FS, in % of 1.2 V (row
model_agreement, ≤ 0.05 %). envelope is 20 log10 of the model's settling envelope over the
transistors', the largest error from 15 ns into φ2 to its end, for the falling and the rising
step (row model_envelope, within ±12 dB).

.. list-table:: Table 7. Model parameters
   :header-rows: 1
   :widths: 12 10 14 16 10 10 10 14

   * - Corner
     - A0 (dB)
     - fc, boosted (MHz)
     - slew plain, boosted (V/µs)
     - boost on (ns)
     - offset (mV)
     - delta (%)
     - envelope (dB)
   * - typ
     - 65.7
     - 37.6, 67.8
     - 60.9, 198
     - 3.5
     - −0.004
     - 0.0286
     - +15.8, +15.4
   * - slow
     - 62.7
     - 28.8, 54.3
     - 51.6, 159
     - 4.7
     - −0.003
     - 0.0432
     - +13.1, +13.1
   * - slow_cold
     - 67.1
     - 35.9, 65.0
     - 49.2, 151
     - 3.9
     - −0.003
     - 0.0324
     - +6.5, +6.5
   * - fast
     - 67.3
     - 48.8, 83.1
     - 71.6, 233
     - 2.5
     - −0.004
     - 0.0176
     - +21.1, +19.7

The model has no static nonlinearity: its end-of-phase error differs from the transistors' by up
to 0.043 % at slow, where the transistors lose gain at the ends of the swing. The envelope row is missed at typ, slow
and fast (doc/notes/model.md, section 8). Its release level is its own
error, in a run whose boost is never released, at the instant when the transistors' dynamic current
last falls under 10 % of its peak. Records too long for CI run on
the model with the parameters of the CI run of 2de6557 (doc/records.md, `make records` on the
working tree after d299c28): a gain error of
−0.087 % at typ and −0.188 % at slow over the full scale, an INL far below a 10-bit LSB, and a
settling time to 0.1 % of a 1.2 V step of 19.9 ns boosted against 30.0 ns plain at typ (35.0
against 41.3 ns at slow). Its 4096-point SFDR, 157.5 dBc at typ, shows only the settling residue:
the transistors' SFDR is the sfdr bench's, 73.8 dBc at typ.

7.4 Noise, an estimate from .noise
----------------------------------

ngspice has no periodic noise analysis, so the noise of this clocked stage is an estimate: the
.noise of the amplifier held in its amplify phase, integrated from 1 kHz to 10 GHz across the next
stage's capacitors, less the next stage's own switches, and referred to the input by the gain of 2
(bench noise, `make noise`). Table 8 gives it with the kT/C noise of the sampling capacitors,
sqrt(2kT/C) with C = 1 pF a side, and the project row noise_total holds the total at 170 µV rms.

.. list-table:: Table 8. Noise at the input, µV rms (estimate from .noise)
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - amplifier, held
     - kT/C
     - total
     - amplifier at the pins
   * - typ
     - 112.5
     - 91.0
     - 144.7
     - 144.3
   * - slow
     - 104.2
     - 99.4
     - 144.1
     - 154.3
   * - slow_cold
     - 81.5
     - 83.6
     - 116.7
     - 128.1
   * - fast
     - 125.3
     - 83.6
     - 150.6
     - 144.1

The input pair, the fold's sinks and its top sources give about 30 % each at typ
(doc/notes/noise.md). The kit's rhigh makes its thermal noise in .noise (0.9994 of kT/C into 1 pF
at every corner). Figures from the `signoff run signoff/furrow-slew.toml --release` on 34e6076, the
ota extracted.

7.5 Sequencer
-------------

The sequencer's bench (83 checks around the model) and its reset test (38 checks) in Icarus give no
failure and no unknown output; the stock OpenROAD flow places and routes it in 32 cells with no
violation, with 9.18 ns of setup slack (the 10 ns bound on the asynchronous inputs, at slow) and
0.107 ns of hold slack (fast), both with a 5 % derate (CI run of b889f96).

8 Main curves
=============

Each figure comes from its bench's own run at typ with the ota extracted and the other blocks
schematic, drawn by scripts/plot_boost.py and scripts/plot_datasheet.py (each plot's corner names
its run): Figures 3 and 5 from the CI run of b889f96, Figure 2 from `signoff sim` of the settle
bench on the working tree after b889f96, and Figures 4 and 6 from `make plots` on a clean clone of
commit d299c28.

.. figure:: boost_slew.png

   Figure 2. Settling of a full-scale step in the settle bench: the boosted run's fourth sample,
   and the plain run (vsw held at vddb) and the forced run (dynamic sources on throughout), whose
   second sample takes the same step and is drawn on the same time axis, with the first stage's
   difference, the detector, vsw and the dynamic currents.

.. figure:: loop_gain.png

   Figure 3. Loop gain and continuous phase in the amplify phase (Tian's method): the differential
   loop with the boost off (73.4° at 42 MHz) and forced on (53.1° at 98 MHz), the first-stage
   common-mode loop (84.9° at 84 MHz) and the output-stage common-mode loop (62.4° at 9.3 MHz).

.. figure:: sfdr_spectrum.png

   Figure 4. Spectrum of the 64-point coherent record held on the next stage at typ, tone in bin 31
   (3.875 MHz at 8 MS/s, 0.6 V peak): the largest spur, the folded third harmonic in bin 29, lies
   73.8 dB below the tone.

.. figure:: wake.png

   Figure 5. Output difference from en's rise for the nine start states (power-down, and o1p, o1n
   and vsw forced to each combination of rails until hold falls), with the sequencer's outputs:
   starts 0 to 2, 7 and 8 give correct samples from the fifth, 682.4 ns after en, and starts 3 to 6
   from the sixth, 807.4 ns after en (▼).

.. figure:: return_map.png

   Figure 6. Return maps f(x) against the diagonal of the four loops that the return-map bench
   breaks (o1 common and differential mode, cm1, cm2), swept up and down: each crosses once.

9 Layout
========

The ota is drawn by layout/ota.py from the kit's PCells: 106.0 × 234.2 µm, 24808 µm² against a
budget of 0.03 mm², DRC clean in the kit's KLayout decks (density and antenna rules not run), LVS
matched (102 devices, 21 ports), 1319 fF of extracted wiring (`signoff run signoff/ota.toml` on
802b5c4). Each row is mirrored about the centre line, and the two nets of every pair carry the same
extracted wiring within 1.5 % (`make layout` on 802b5c4).

.. figure:: ota_layout.png

   Figure 7. The drawn ota.

10 Release
==========

`signoff run signoff/furrow-slew.toml --release` holds the release bars, with nothing allowed
open. On commit 34e6076 it ended SIGNOFF FAIL: its spec check failed on the wake row at slow_cold,
model_envelope, det_rest_margin_3sigma and pm_cm2_3sigma, and its faults check on cc_half_model,
whose row misses without the fault (section 7.2). `signoff run signoff/ota.toml --release` on the
same commit ended SIGNOFF PASS.
