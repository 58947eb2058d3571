# furrow-slew

A fully-differential switched-capacitor gain-of-two stage on IHP SG13G2 (sg13_lv devices, cap_cmim)
at 1.2 V (1.08 to 1.32 V, −20 to 85 C): the sample-and-amplify front of a link-monitor converter.
It settles to 0.1 % of a 1.2 V differential step inside one amplify phase at 8 MS/s, powers down in
every idle and wakes through its sequencer to a correct output within 1 µs. Its amplifier is the
two-stage folded-cascode class-AB design of "Slew-rate enhancement and trojan state avoiding for
fully-differential operational amplifier" (Chapters 2 to 4), with slew-rate enhancement by excess
transient feedback in its loop-breaking form: a DC-blocking capacitor Cb between the slewing
detector and the dynamic sources' switch node vsw, so that the boost loop is open at DC.

Every block is hand-written transistors, and every locked row is met at the four corners on the
schematic. Under fixed-seed mismatch every row but the boost ratio holds; that row, and the boosted
loop margin at fast and hot, stand in signoff/pending with their figures. The first stage runs in the thesis's regime: a 40 µA tail gives a plain slew of
21 to 33 V/µs per output, and the boost, a weak-inversion detector on the first-stage outputs with a
built-in threshold, carries a full-scale step at three to five times that. Layout, the real-number
model, the sequencer's own bench and flow come next (signoff/pending lists all that is open).

## Block diagram

```
 ph1 ph1e ph2 ──► phdrv ──► p1/p1b p1e/p1eb p2/p2b eq/eqb ─────────────┐  (TG gates)
 clk en rst_n ──► wake_seq (rtl/, SystemVerilog; in the benches) ─► bias_en amp_en hold ready
                                                                        ▼
 iref ─► bias ─► vbp vbpc vbn vbnc vbnc2 vcmi vo1ref ──►┌──────────── ota ─────────────┐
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

## Results

Schematic throughout (transistors, kit junction areas, estimated wire loads); no layout yet. The
figures come from the `signoff run signoff/furrow-slew.toml` that `.ci/run` made on a clean clone of
commit 7a02da5 (corners typ, slow, slow_cold and fast; fixed-seed mismatch where a row says so);
its table is build/signoff/furrow-slew/spec/table.md. "Worst" is over the corners and samples the
row holds, and "Range" spans them. The crossings of the specification's ranges are in doc/notes/crossings.md.

| Row (limit) | Bench | Range | Worst (where) | Status |
|---|---|---|---|---|
| transfer_typ: gain-of-two error (≤ 0.25 %) | transfer | 0.04337…0.04337% | 0.04337% (typ) | met |
| transfer (≤ 0.25 %) | transfer | 0.03115…0.09635% | 0.09635% (slow) | met |
| settling: error at the end of φ2 (≤ 0.1 %) | settle | 0.002325…0.003225% | 0.003225% (slow_cold) | met |
| wake: nine start states (≤ 1000 ns) | wake | 682.4…807.4ns | 807.4ns (typ start=6) | met |
| pm_diff (≥ 55°) | loop | 76.03…78.1° | 76.03° (slow) | met |
| pm_cm1 (≥ 50°) | loop | 59.86…75.88° | 59.86° (fast) | met |
| pm_cm2 (≥ 50°) | loop | 64.33…78.47° | 64.33° (fast) | met |
| boost_iq (≤ 5 %) | idle | 2.73…3.128% | 3.128% (slow_cold) | met |
| sfdr, typ (≥ 62 dBc) | sfdr | 73.78…73.78 dBc | 73.78 dBc (typ) | met |
| pd_current, fast 85 C (≤ 2 µA) | pd | 0.6197…0.6197 µA | 0.6197 µA (fast temp=85) | met |
| active_power, typ (≤ 2.6 mW) | transfer | 0.8226…0.8226 mW | 0.8226 mW (typ) | met |
| single_state (= 1) | returnmap | 1…1 | 1 (typ) | met |
| boost_ratio_p, project (≥ 2.5) | settle | 3.369…4.702 | 3.369 (slow) | met |
| boost_ratio_n, project (≥ 2.5) | settle | 3.556…4.177 | 3.556 (slow_cold) | met |
| boost_off, project (≤ 20 ns) | settle | 12.18…15.34 ns | 15.34 ns (slow) | met |
| pm_diff_boost, project (≥ 55°) | loop | 59.22…65.16° | 59.22° (fast) | met |
| pm_cm1_boost, project (≥ 50°) | loop | 60.67…76.8° | 60.67° (fast) | met |
| pm_cm2_boost, project (≥ 50°) | loop | 65.11…78.67° | 65.11° (fast) | met |
| pm_diff_boost_hot, project (≥ 55°) | loop | 45.73…47.09° | 45.73° (fast temp=85 vdd=1.32) | **missed**, pending |
| boost_iq_mismatch, 20 samples (≤ 5 %) | idle | 2.641…4.628% | 4.628% (typ sample 12) | met |
| settling_mismatch, 8 samples (≤ 0.1 %) | settle | 0.0003417…0.005942% | 0.005942% (typ sample 1) | met |
| boost_ratio_p_mismatch, 8 samples (≥ 2.5) | settle | 1…4.944 | 1 (fast sample 4) | **missed**, pending |
| boost_ratio_n_mismatch, 8 samples (≥ 2.5) | settle | 1…4.581 | 1 (typ sample 4) | **missed**, pending |
| boost_off_mismatch, 8 samples (≤ 20 ns) | settle | 0…14.71 ns | 14.71 ns (typ sample 7) | met |
| pm_diff_mismatch, 8 samples (≥ 55°) | loop | 76.56…78.32° | 76.56° (fast sample 2) | met |
| pm_cm1_mismatch, 8 samples (≥ 50°) | loop | 54.28…61.94° | 54.28° (fast sample 1) | met |
| pm_cm2_mismatch, 8 samples (≥ 50°) | loop | 63.39…67.2° | 63.39° (fast sample 7) | met |
| offset_sigma, stretch (≤ 3 mV) | offset | 4.607…4.607 mV | 4.607 mV (typ, sigma of 30 samples) | **missed** (stretch) |
| sfdr_corners, stretch (≥ 62 dBc) | sfdr | 58.66…82.42 dBc | 58.66 dBc (slow_cold) | **missed** (stretch) |
| model_agreement, seq_* | — | — | — | not built yet, pending |

Other figures from the same run (typ unless named): A0 69.1 dB (62.8 at slow, 65.3 at slow_cold,
73.4 at fast; budget 74 dB, porting note section 5); dm loop crossover 43 MHz (32 at slow); plain
slew 27.4 / 26.5 V/µs per output, boosted 129 / 109 V/µs; boost on 3.0 ns and off 13.3 ns into φ2;
settle_ns 14.3 boosted against 24.5 plain; ota current 0.60 mA (bench idle). The boost's waveforms
at typ are in doc/boost_slew.png (`make plots`, bench settle). CI time: 1556 s on 8 cores for the whole of .ci/run, 10922 s of bench run time.

Noise: not estimated yet (ngspice's .noise of the amplifier core is on the pending list; the noise
of this clocked circuit will be an estimate from .noise, said so).

## Set-up and use

Two commands do all set-up on a fresh machine of this kind (IHP SG13G2 kit in $PDK_ROOT, ngspice 45,
Icarus Verilog 13, Python 3 with pip):

    make sim      # builds the sequencer image, runs the typical transfer and settle benches, prints their figures
    make check    # the project's tests (pytest), then `signoff run` on every configuration in signoff/

Two more targets stay outside CI: `make plots` redraws doc/boost_slew.png from a settle run at typ,
and `make crossings` runs each block's shortest bench at the six corner crossings and writes
build/crossings/table.md (about 20 minutes on 8 cores).

`.ci/run` installs what the project uses (make and patch from Debian, numpy, pytest and matplotlib from PyPI),
checks that the machine's ngspice, Icarus, signoff and kit are there, calls `make check`, and prints
the time of each bench run.

The project needs **signoff**, the machine's sign-off command (`signoff help`): it runs every bench
at the typical, slow, slow_cold and fast corners, holds each figure to the locked limits
(signoff/furrow-slew.limits.toml, an equal copy of the locked file) and plants the faults listed in
signoff/furrow-slew.toml. Its last line is the verdict, and only **SIGNOFF PASS** is signed off;
SIGNOFF OPEN means that everything that failed is in signoff/pending.

## Repository

- cells/ — SPICE subcircuits, a reason beside each size
- benches/ — ngspice decks (env.inc: clocks, next-stage load, reference source; returnmap_*.sp and
  returnmap.toml: the loops of the return-map tool; wake_seq_cosim.inc: the co-simulated sequencer)
- rtl/ — wake_seq.sv and rtl.mk (its Icarus image for ngspice's d_cosim)
- scripts/ — returnmap.py (return-map tool), spectrum.py (SFDR of a coherent record),
  bench_times.py (CI's bench times), plot_boost.py (the boost's waveforms), crossings.py (the
  crossings run)
- crossings/ — the configuration of the corner crossings, run by `make crossings` outside CI
- signoff/ — the configuration, the locked limits' copy, pending
- tests/ — pytest tests; cases/ (inputs the project writes), faults/ (planted test bugs)
- doc/ — design_review.rst (review table), porting.md (porting note), notes/ (design failures),
  boost_slew.png (the boost's waveforms at typ, made by `make plots`)
