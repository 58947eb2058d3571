# furrow-slew

A fully-differential switched-capacitor gain-of-two stage on IHP SG13G2 (sg13_lv devices, cap_cmim,
rhigh) at 1.2 V (1.08 to 1.32 V, −20 to 85 C): the sample-and-amplify front of a link-monitor
converter. It settles to 0.1 % of a 1.2 V differential step inside one amplify phase at 8 MS/s,
powers down whenever en is low and wakes through its sequencer to a correct output within 1 µs at
every corner but slow_cold, where the wake row fails (section 2). Its amplifier is the two-stage
folded-cascode class-AB design of "Slew-rate enhancement and trojan state avoiding for
fully-differential operational amplifier" (Chapters 2 to 4), with slew-rate enhancement by excess
transient feedback in its loop-breaking form: a DC-blocking capacitor Cb between the slewing
detector and the dynamic sources' switch node vsw keeps the boost loop open at DC. Every block is
hand-written transistors; the amplifier core is drawn by script from the kit's PCells and every
analog figure simulates its extracted netlist. The datasheet is doc/datasheet.rst.

## 1 Block diagram

```
 ph1 ph1e ph2 ──► phdrv ──► p1/p1b p1e/p1eb p2/p2b eq/eqb ─────────────┐  (TG gates)
 clk en rst_n ──► wake_seq (rtl/, SystemVerilog; in the benches) ─► bias_en amp_en hold ready
                                                                        ▼
 iref ─► bias ─► vbp vbpc vbn vbnc vbns vcmi vo1ref ──►┌──────────── ota ─────────────┐
 vinp ─►┌───── sc2x ──────┐  sump ─────────────────────►│ stage 1: PMOS pair folded    │
 vinn ─►│ Cs = Cf = 0.5 pF│  sumn ─────────────────────►│ into NMOS sinks, 2 cascodes, │
 vcm  ─►│ bottom-plate TGs│◄─ outp/outn ────────────────│ Cc to x; CMFB1 (cm1o→cm1i)   │─► outp
        └─────────────────┘                              │ stage 2: class AB; CMFB2     │─► outn
                                                         │ sre on vddb: det ─ gain ─ Cb │
                                                         │ ─ vsw ─ tail + cascode boost │
                                                         └──────────────────────────────┘
```

Cells (one SPICE subcircuit a file, cells/): `tg`, `bias`, `ota`, `phdrv` (leaf blocks), `sc2x`
and the top `furrow_slew` (ports: vinp vinn outp outn vcm iref ph1 ph1e ph2 bias_en amp_en hold
vdd vddb vss), as the architecture gives them; no port changed. The ota's probe nets are o1p o1n
vsw xp xn det.

## 2 Results

Table 1 gives every row of the specification and of the project. The transfer rows are measured on
a staircase input (−FS to +FS in half-scale steps, two samples each); a full-scale sample that
follows one of the other sign shows a larger error. The ota is its extracted layout in
every analog figure (signoff/furrow-slew.toml gives it its layout key; capacitance extracted, no wire
resistance); bias, tg, phdrv, the switched-capacitor network and the sequencer are schematic, which
is why signoff's table calls the rows "met on the schematic". The figures come from the `signoff
run signoff/furrow-slew.toml --release` made on commit 34e6076, the second round of the amplifier
(corners typ, slow, slow_cold and fast; fixed-seed mismatch where a row says so); its table is
build/signoff/furrow-slew/spec/table.md. "Worst" is over the corners and samples the row holds, and
"Range" spans them (for a 3σ row, the mean less and plus three sigma). The model rows compare the
model with the transistors; the seq_* rows are the sequencer's logic and flow, which no analog
corner bears on. Rows marked pending stand in signoff/pending with their figures, as do four
budgets of the architecture with no row (A0, the boost's turn-on, the detector threshold's stack
and noise), the blocks not drawn yet, the crossings and the CI time.

The loop rows read each margin from the loop gain's continuous phase, against the negative-feedback
branch of its phase at 1 kHz, so a loop past −180° prints a negative margin and a loop of the wrong
sign prints about −180° (doc/notes/loop-margin.md). A wake sample is correct when it lies within
0.1 % of 1.2 V of the same sample of a settled run of the same stage, in the same deck, and within
0.25 % of twice its input (doc/notes/benches-cosim.md).

Table 1. Rows of the specification and the project, release run of 34e6076.

| Row (limit) | Bench | Range | Worst (where) | Status |
|---|---|---|---|---|
| transfer_typ: gain-of-two error (≤ 0.25 %) | transfer | 0.06446…0.06446% | 0.06446% (typ) | met |
| transfer (≤ 0.25 %) | transfer | 0.04194…0.0945% | 0.0945% (slow) | met |
| settling: error at the end of φ2 (≤ 0.1 %) | settle | 0.006875…0.007742% | 0.007742% (fast) | met |
| wake: nine start states (≤ 1000 ns) | wake | 682.4…1057 ns | 1057 ns (slow_cold start=3) | **missed**, pending |
| pm_diff (≥ 55°) | loop | 73.33…74.23° | 73.33° (fast) | met |
| pm_cm1 (≥ 50°) | loop | 96.63…106° | 96.63° (fast) | met |
| pm_cm2 (≥ 50°) | loop | 60.9…92.36° | 60.9° (fast) | met |
| boost_iq (≤ 5 %) | idle | 1.639…1.943% | 1.943% (slow) | met |
| sfdr, typ (≥ 62 dBc) | sfdr | 74.05…74.05 dBc | 74.05 dBc (typ) | met |
| pd_current, fast 85 C (≤ 2 µA) | pd | 0.6743…0.6743 µA | 0.6743 µA (fast temp=85) | met |
| active_power, typ (≤ 2.6 mW) | transfer | 1.391…1.391 mW | 1.391 mW (typ) | met |
| single_state (= 1) | returnmap | 1…1 | 1 (typ) | met |
| model_agreement: model against transistors (≤ 0.05 %) | model | 0.01759…0.04318% | 0.04318% (slow) | met |
| seq_bench: failures (= 0) | seqtb | 0…0 | 0 (typ) | met |
| seq_reset: unknown outputs (= 0) | seqtb | 0…0 | 0 (typ) | met |
| seq_setup_slack, slow and fast, 5 % derate (≥ 0 ns) | flow | 9.182…9.182 ns | 9.182 ns (typ) | met |
| seq_hold_slack, slow and fast, 5 % derate (≥ 0 ns) | flow | 0.1069…0.1069 ns | 0.1069 ns (typ) | met |
| seq_route: violations (= 0) | flow | 0…0 | 0 (typ) | met |
| offset_sigma, stretch (≤ 3 mV) | offset | 1.683…1.683 mV | 1.683 mV (typ, sigma of 30 samples) | met |
| sfdr_corners, stretch (≥ 62 dBc) | sfdr | 58.33…83.48 dBc | 58.33 dBc (slow_cold) | **missed** (stretch) |
| boost_ratio_p, project (≥ 2.5) | settle | 3.066…3.27 | 3.066 (slow) | met |
| boost_ratio_n, project (≥ 2.5) | settle | 3.035…3.148 | 3.035 (slow) | met |
| boost_off, project (≤ 20 ns) | settle | 14.46…18.04 ns | 18.04 ns (slow) | met |
| pm_diff_boost, project (≥ 55°) | loop | 61.8…63.26° | 61.8° (slow) | met |
| pm_cm1_boost, project (≥ 50°) | loop | 94.99…105.4° | 94.99° (fast) | met |
| pm_cm2_boost, project (≥ 50°) | loop | 62.02…96.48° | 62.02° (fast) | met |
| pm_diff_boost_hot, project (≥ 55°) | loop | 57.45…59.92° | 57.45° (fast temp=85 vdd=1.32) | met |
| o1cs_err_low, project (≥ -1 mV) | settle | -0.4011…0.8816 mV | -0.4011 mV (slow_cold) | met |
| o1cs_err_high, project (≤ 1 mV) | settle | -0.4011…0.8816 mV | 0.8816 mV (fast) | met |
| rest_dyn, project (≤ 1%) | idle | 1.379e-06…0.0009391% | 0.0009391% (slow) | met |
| rest_dyn_mismatch, project, 20 samples (≤ 1%) | idle | 0.0004892…0.0009962% | 0.0009962% (typ sample 7) | met |
| det_rest_margin_3sigma, project, 20 samples (≥ 0 mV) | idle | -2.803…12.99 mV | -2.803 mV (typ, 3sigma of 20 samples) | **missed**, pending |
| det_slew_margin_3sigma, project, 8 samples (≥ 0 mV) | settle | 54.84…108.6 mV | 54.84 mV (fast, 3sigma of 8 samples) | met |
| pm_cm2_3sigma, project, 8 samples (≥ 50°) | loop | 48.06…75.22° | 48.06° (fast, 3sigma of 8 samples) | **missed**, pending |
| noise_total, project (≤ 170 µV) | noise | 116.7…150.6 µV | 150.6 µV (fast) | met |
| model_envelope, project: settling envelope, model against transistors (≤ 12 dB) | model | 6.545…21.1 dB | 21.1 dB (fast) | **missed**, pending |
| boost_iq_mismatch, 20 samples (≤ 5 %) | idle | 1.705…2.574% | 2.574% (typ sample 7) | met |
| settling_mismatch, 8 samples (≤ 0.1 %) | settle | 0.003425…0.01246% | 0.01246% (fast sample 4) | met |
| boost_ratio_p_mismatch, 8 samples (≥ 2.5) | settle | 2.813…3.46 | 2.813 (typ sample 5) | met |
| boost_ratio_n_mismatch, 8 samples (≥ 2.5) | settle | 2.899…3.253 | 2.899 (fast sample 6) | met |
| boost_off_mismatch, 8 samples (≤ 20 ns) | settle | 14.43…18.28 ns | 18.28 ns (typ sample 7) | met |
| pm_diff_mismatch, 8 samples (≥ 55°) | loop | 70.46…75.87° | 70.46° (fast sample 3) | met |
| pm_cm1_mismatch, 8 samples (≥ 50°) | loop | 94.87…100.3° | 94.87° (fast sample 8) | met |
| pm_cm2_mismatch, 8 samples (≥ 50°) | loop | 54.78…68.11° | 54.78° (fast sample 3) | met |

The drawn core's own configuration, signoff/ota.toml, is run with `--release` on the same commit
(section 3 gives the verdicts). Its planted layout fault (tests/faults/cap_plates_swapped.patch) is
caught by lvs.

Other figures from the same run (typ unless named): settle boost on 3.4 ns into φ2 (4.7 at slow,
2.5 at fast), o1cs within 0.9 mV of the o1 common mode at the φ2 start at every corner, the
detector 5.8 mV from its trip at rest (idle), the boost's peak current at zero input 0.0005 % of
the tail, settling error 0.0077 % at worst, active power 1.39 mW, untrimmed offset sigma 1.68 mV.
The drawn core's paired nets are within 2 % of each other (`make layout`'s table,
doc/notes/layout-wiring.md). The datasheet's curves (loop gains, wake, boost slew, spectrum, return
maps) are still those of the first round and have not been redrawn for the second. At ff 85 C,
at 1.08 V and 1.32 V, the transfer row fails for full-scale samples of alternating sign: A0 is 54
to 55 dB there (bench loop, extracted ota, release run of 34e6076; budget_a0), and the held
output's residue of the previous sample adds to the static error. `make crossings` has not been
run on the second round, and its transfer run, like the transfer bench, takes the staircase only;
on 6cbfd1a (first round) the boost ratio and the boosted
differential margin missed their rows at ss 1.08 V 85 C with best-case passives (signoff/pending:
crossings; doc/notes/crossings.md, section 4).

CI time of the first round: 1955 s (33 minutes) on 8 cores for the whole of .ci/run on a clean clone of b889f96, with
11456 s of bench run time over both configurations (wake 4205 s, sfdr 2012 s, settle 1986 s and
361 s, transfer 848 s, idle 750 s, loop 504 s, model 416 s) and 394 s for the five planted faults
of furrow-slew, all caught. The same run on a clean clone of 4045466, whose benches differ only in
the start of settle's waveform records, took 2110 s with 12373 s of bench run time and gave every
figure the same. The run of 7d107c6 took 2596 s with 16465 s of bench run time. Each
bench now steps up to 1 ns away from its reads, with 100 ps held around every read, and the plain
and forced settle runs stop after their first full-scale step; each change is recorded against a
tenth of its row's room in doc/notes/ci-time.md. The 30 minutes that the specification aims at and
the 8000 s of bench run time that the architecture's CI budget sets are not met (signoff/pending:
ci_time).

## 3 Sign-off and set-up

The project needs **signoff**, the machine's sign-off command (`signoff help`): it runs every bench
at the typical, slow, slow_cold and fast corners, holds each figure to the locked limits
(signoff/furrow-slew.limits.toml, an equal copy of the locked file), checks the drawn ota
(signoff/ota.toml) and plants the faults listed in both configurations. Its last line is the
verdict, and only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is
in signoff/pending. `signoff run signoff/furrow-slew.toml --release` holds the release bars with
nothing allowed open: on commit 34e6076 (the second round of the amplifier; later commits change
documents and signoff/pending only) it ended **SIGNOFF FAIL**. Its spec check failed on the wake row
at slow_cold, model_envelope, det_rest_margin_3sigma and pm_cm2_3sigma (38 of 46 items passed), and
its faults check on cc_half_model, which cannot catch while model_envelope misses without it (4 of 5
faults caught); all of them stand in signoff/pending and are what stands between the project and a
release. `signoff run signoff/ota.toml --release` on the same commit ended **SIGNOFF PASS** (drc,
lvs, pex, settling at the four corners, its layout fault caught).

Two commands do all set-up on a fresh machine of this kind (IHP SG13G2 kit in $PDK_ROOT, ngspice 45,
Icarus Verilog 13, OpenROAD and its flow scripts, Python 3 with pip):

    make sim      # builds the sequencer image and the drawn core, runs the typical transfer and settle benches
    make check    # the project's tests (pytest), `make rules`, then `signoff run` on every configuration

`.ci/run` installs make and patch from Debian and numpy, pytest, matplotlib and klayout from PyPI,
checks that the machine's ngspice, Icarus, signoff, KLayout, Magic, Netgen, OpenROAD, Yosys, the
OpenROAD flow scripts and the kit are there, calls `make check`, and prints the time of each bench
run. `make model`, `make seqtb`, `make flow` and `make noise` run one part as CI runs it. Outside CI: `make plots` redraws the
datasheet's curves from runs at typ, `make records` runs the long records on the model
(doc/records.md), `make results-table` writes the datasheet's results table from the last
`make signoff`, and `make crossings` runs each block's shortest bench at the six corner crossings
(build/crossings/table.md, about 20 minutes on 8 cores).
`make steps` runs the settle bench over output steps of 0.05 to 1.2 V at four corners and holds each to the settling row and boost_off (doc/notes/steps.md).
`make mismatch` runs 30 fixed-seed samples of settle, idle and loop and holds each against every row of its bench (doc/notes/mismatch.md).

## 4 Model and sequencer

model/furrow_slew.sv is a real-number SystemVerilog model of the stage, written as its equations:
the sample taken when ph1e falls, a static gain GAIN/(1 + 1/(A0·BETA)) with the input-referred
offset, a first-order approach to it at the loop's crossover, the slew limit of the state that the
boost is in (plain, or boosted once the turn-on delay has passed and while the error exceeds the
detector's release level, with the boosted crossover), the amplify edge's dead time, the fall of the
output difference under eq, and power-down and hold, in which the output is wrong (both outputs at
vss, or the difference held at zero). The command bench `model` (scripts/model_bench.py) takes
every parameter at each corner from its own transistor runs on the extracted core: the loop bench's
deck for A0 and both crossovers, a plain and an offset run, and the settle sequence, whose second
sample gives the boosted slew and the boost's timing and whose third and fourth give the
end-of-phase errors that the model is held to (doc/notes/model.md). The model's release level is
its own error, in a run whose boost is never released, at the instant when the transistors'
dynamic current last falls under 10 % of its peak. Besides the end-of-phase agreement
(model_agreement), the bench holds the settling envelope of the model against that of the
transistors, the largest error from 15 ns into φ2 to the end of φ2 in both polarities, within
±12 dB (project row model_envelope), because a settling time to 0.1 % jumps by nanoseconds as the
loop's margin moves by a degree. Table 2 gives the parameters of the CI run of b889f96.

| Corner | A0 (dB) | fc / boosted (MHz) | slew plain / boosted (V/µs) | boost on (ns) | offset (mV) | delta (%) | envelope (dB) |
|---|---|---|---|---|---|---|---|
| typ | 68.5 | 41.6 / 98.4 | 52.4 / 202 | 3.8 | −0.021 | 0.0049 | −4.4 / −5.9 |
| slow | 61.9 | 30.4 / 73.1 | 43.6 / 119 | 5.8 | −0.005 | 0.0161 | −3.2 / −3.5 |
| slow_cold | 65.3 | 37.7 / 89.7 | 43.0 / 112 | 5.0 | −0.045 | 0.0163 | +8.4 / +7.6 |
| fast | 73.0 | 55.8 / 131 | 63.4 / 266 | 2.8 | −0.024 | 0.0027 | −7.6 / −2.3 |

The envelope columns are 20 log10 of the model's envelope over the transistors' for the falling
and the rising step. The model reads the static error low by up to 0.016 % of 1.2 V at slow and
slow_cold, where the transistors lose gain at the ends of the output swing; its settling time
(information only) is 19.5 against 17.6 ns at typ and 12.0 against 14.1 ns at fast. The slew
figures here are of the output difference; the rows boost_ratio_p and _n take each output alone.

The sequencer's bench benches/seqtb.sv (83 checks, Icarus) runs rtl/wake_seq.sv around the model:
en rising 1 ns after and 1 and 2 ns before a clock edge, en falling with the clock running and
stopped high and low, rst_n pulsed during the wake and a fresh wake after it, and the output wrong
before the wake allows it and right, within 2 mV of twice the input, from the eighth clock on, for
samples of both signs. benches/reset_tb.sv (38 checks) counts outputs that are x or z after reset.
flow/run_flow.py takes wake_seq through the kit's stock OpenROAD flow (CORNERS slow fast with the
kit's Liberty, a 5 % derate in the SDC, the clock-tree and track settings of `signoff help
closing`): 32 cells (8 flops) and fill on a 141 × 147 µm die, in 43 s in the CI run of b889f96.
There its worst setup slack, 9.18 ns at slow, is the 10 ns bound on en's and rst_n's paths to the
clears; the clock group's is 61.4 ns against the outputs' half-period constraint. Its hold slack,
0.107 ns at fast, sits just above the flow's repair margin of 0.1 ns.

The planted faults were each caught in the CI run of b889f96: tests/faults/cc_half.patch (Cc at
half its area, schematic and layout) fails pm_diff at 52.3° at fast and, as its second entry
cc_half_model, model_envelope at every corner (24.1 to 59.4 dB: the transistors ring where the
one-pole model does not). tests/faults/cmfb1_sense_swapped.patch (CMFB1's sense and reference gates
exchanged, so the first-stage common-mode loop has the wrong sign) fails pm_cm1 at every corner
(−180°). tests/faults/boost_loop_unbroken.patch (Cb shorted) fails boost_off (58.1 ns at
slow_cold), and tests/faults/hold_released_early.patch (hold released at edge 4) fails seq_bench
with 9 failures.

## 5 Noise, an estimate from .noise

ngspice has no periodic noise analysis, so the noise of this clocked stage is an estimate: the
.noise of the amplifier held in its amplify phase (bench noise, `make noise`), integrated from
1 kHz to 10 GHz and referred to the input by the gain of 2. The figure that the row holds is the
noise across the next stage's capacitors, less the next stage's own switches (scripts/noise_held.py),
with the kT/C of the sampling capacitors (sqrt(2kT/C), C = 1 pF a side) added. Table 2 gives it on
the extracted ota from the `signoff run --release` on 34e6076.

Table 2. Noise at the input, µV rms (estimate from .noise).

| Corner | Amplifier, held | kT/C | Total (row noise_total, ≤ 170) | Amplifier at the ota's pins |
|---|---|---|---|---|
| typ | 112.5 | 91.0 | 144.7 | 144.3 |
| slow | 104.2 | 99.4 | 144.1 | 154.3 |
| slow_cold | 81.5 | 83.6 | 116.7 | 128.1 |
| fast | 125.3 | 83.6 | 150.6 | 144.1 |

The first round held 195 to 261 µV at the same point (275.6 µV with kT/C at typ). The second round
takes it from a Cc four times larger at the same crossover and a fold at lower gm/I
(doc/notes/noise.md). The amplifier alone still exceeds the kT/C that the architecture's budget
allows it (budget_noise in signoff/pending). The kit's rhigh makes its thermal noise in .noise
(0.9994 of kT/C into 1 pF).

## 6 Layout

layout/ota.py draws the ota (both stages, CMFB1, CMFB2, the boost with its detector, Cb and the
dynamic sources, the eq switches) from the kit's PCells sg13_lv_nmos, sg13_lv_pmos, cap_cmim and
rhigh, one at a time, and joins them with straight wires of its own: Metal2 bars across each
device, Metal3 lanes up or down to a channel between rows, Metal4 tracks along the channel and
Metal3 spines between channels. Device sizes and nets are read from cells/ota.spice; the rows and
their order are typed in the script. Each row is mirrored about one centre line: a device that
carries one net of a pair has its partner at the mirrored place, the pairs climb at mirrored
columns, each matched group is centred in its row with dummies, and ties surround the core (the
review of the drawing is section 2 of doc/design_review.rst). `make layout` writes build/gds/ota.gds
and prints the extracted wiring of every pair (scripts/paired_nets.py), failing when a pair differs
by more than 5 %; no GDS is committed. doc/ota_layout.png is drawn from it by scripts/plot_layout.py
(`make doc/ota_layout.png`).

![ota layout](doc/ota_layout.png)

Area: 24808 µm² (0.0248 mm², budget 0.03 mm²), 106.0 × 234.2 µm, the figure ota.area_um2 of
`signoff run signoff/ota.toml` on 802b5c4. signoff/ota.toml, of kind analog, runs the kit's DRC, LVS
and the parasitic extraction (capacitance only) on it and the settling row on the extracted core
at the four corners; layout/rules.py is the project's own check of LU.b and the wide-line spacing
(`make rules`, in CI).

## 7 Repository

- cells/ — SPICE subcircuits, a reason beside each size
- layout/ — ota.py (the core's layout script), netlist.py (the schematic's devices and paired nets),
  rules.py (the project's LU.b and wide-spacing check)
- benches/ — ngspice decks (env.inc: clocks, next-stage load, reference source, step guard; amplify.inc: the
  stage held in its amplify phase, for loop and noise; sequence.inc: the settle sequence;
  returnmap_*.sp and returnmap.toml: the loops of the return-map tool; wake_seq_cosim.inc: the
  co-simulated sequencer); seqtb.sv and reset_tb.sv, the sequencer's benches in Icarus
- rtl/ — wake_seq.sv and rtl.mk (its Icarus image for ngspice's d_cosim)
- model/ — furrow_slew.sv (the real-number model), stage_instance.svh (the model in a testbench),
  settle_tb.sv (the settle sequence), records_tb.sv (the long records), step.sp (the transistor
  runs behind the model's parameters)
- flow/ — the stock OpenROAD flow's configuration for wake_seq, its constraints, hooks and
  run_flow.py (runs it and reads its reports)
- scripts/ — returnmap.py (return-map tool), loop_margin.py (the loop bench's phase margins from
  the continuous phase), spectrum.py (SFDR of a coherent record),
  model_bench.py (the model's bench), seqtb.py (the sequencer's benches), records.py (the long
  records), results_table.py (the datasheet's results table), plot_boost.py and plot_datasheet.py
  (the datasheet's curves), plot_layout.py (the layout's picture), paired_nets.py (the paired nets'
  wiring), noise_held.py (the noise that the next stage holds), bench_times.py (CI's bench times),
  crossings.py (the crossings run), steps.py (the step sweep), mismatch.py (the mismatch runs),
  signoff_runs.py (rows of a configuration, netlists of a run)
- crossings/ — the configuration of the corner crossings, run by `make crossings` outside CI
- signoff/ — the configurations (furrow-slew.toml for the stage, ota.toml for the drawn core), the
  locked limits' copies, pending
- tests/ — pytest tests; cases/ (inputs the project writes), faults/ (planted test bugs)
- doc/ — datasheet.rst and results_table.rst (generated), records.md (long records on the model),
  design_review.rst (review table), porting.md (porting note), notes/ (design failures and
  figures), the curves' PNGs
