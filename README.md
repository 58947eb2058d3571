# furrow-slew

A fully-differential switched-capacitor gain-of-two stage on IHP SG13G2 (sg13_lv devices, cap_cmim)
at 1.2 V (1.08 to 1.32 V, −20 to 85 C): the sample-and-amplify front of a link-monitor converter.
It settles to 0.1 % of a 1.2 V differential step inside one amplify phase at 8 MS/s, powers down in
every idle and wakes through its sequencer to a correct output within 1 µs. Its amplifier is the
two-stage folded-cascode class-AB design of "Slew-rate enhancement and trojan state avoiding for
fully-differential operational amplifier" (Chapters 2 to 4), with slew-rate enhancement by excess
transient feedback in its loop-breaking form: a DC-blocking capacitor Cb between the slewing
detector and the dynamic sources' switch node vsw, so that the boost loop is open at DC.

This is the first cut: every block as hand-written transistors, working at the typical corner,
with a bench for every transistor row. Corners, mismatch, layout, the real-number model, the
sequencer's own bench and flow come next (signoff/pending lists all that is open).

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

First-cut schematic (transistors, kit junction areas, estimated wire loads); no layout yet. Each
figure names its bench and corner; all come from `signoff sim signoff/furrow-slew.toml BENCH
--corner C` runs of this tree, or the `signoff run` whose table is in
build/signoff/furrow-slew/spec/table.md after `make check`.

Figures below come from the `signoff run signoff/furrow-slew.toml` that `.ci/run` made on a clean
clone of commit 44c0e66 (2026-12-24; schematic; corners typ, slow, slow_cold and fast); its
table is build/signoff/furrow-slew/spec/table.md. "Worst" is over the corners the row holds.

| Row (limit) | Bench | Typ | Worst (corner) | Status |
|---|---|---|---|---|
| transfer_typ, transfer: gain-of-two error (≤ 0.25 %) | transfer | 0.026 % | 0.059 % (slow_cold) | met |
| settling: error at the end of φ2, full-scale step (≤ 0.1 %) | settle | 0.0030 % | 0.0031 % (slow) | met on the schematic; the row asks for the extracted core (layout pending) |
| wake: enable to first correct output, nine start states (≤ 1000 ns) | wake | 682.4 ns, every start | 807.4 ns (slow, start 5) | met |
| pm_diff (≥ 55°) | loop | 75.0° | 73.7° (fast) | met |
| pm_cm1 (≥ 50°) | loop | 69.6° | 62.2° (fast) | met |
| pm_cm2 (≥ 50°) | loop | 126° | 122° (fast) | met |
| boost_iq: boost quiescent current (≤ 5 %) | idle | 1.68 % | 1.90 % (slow) | met |
| sfdr (≥ 62 dBc, typ) | sfdr | 74.3 dBc | — | met |
| pd_current (≤ 2 µA, fast, 85 C) | pd | — | 0.67 µA (fast, 85 C) | met |
| active_power (≤ 2.6 mW) | transfer | 1.18 mW | — | met |
| single_state: crossings of each loop (= 1) | returnmap | 1 | 1 at every corner | met; the planted fault (Cb shorted) gives 2 at slow and is caught |
| boost_ratio_p/n, project rows: boosted over plain slew (≥ 2.5) | settle | 1.18 / 1.30 | 1.00 (slow_cold: the boost does not fire) | **unmet**, pending |
| offset_sigma, stretch (≤ 3 mV) | offset, 30 samples | 2.93 mV | — | met (stretch) |
| sfdr_corners, stretch (≥ 62 dBc) | sfdr | 74.3 dBc | 57.2 dBc (slow_cold; 61.4 at slow) | missed (stretch, gates nothing) |
| model_agreement, seq_* | — | — | — | not built yet, pending |

Other figures from the same run (schematic, typ unless named): A0 74.5 dB (67.8 at slow, 68.6 at
slow_cold: under the 74 dB budget there); dm loop crossover 82 MHz; o1 common-mode peak while
boosted 24.9 mV; boost off 18.0 ns into φ2 (19.4 at fast); slew 78 / 82 V/µs boosted against
66 / 63 V/µs with the boost held off. From `signoff sim` runs: φ2 switch Ron 615 Ω at mid-rail at
slow_cold (bench tg); ota current 0.90 mA (bench idle); power-down iref pin current 0.9 nA at
fast, 85 C (bench pd). CI took 1271 s on 8 cores, 7473 s of bench run time.

Noise: not estimated yet (ngspice's .noise of the amplifier core is on the pending list; the noise
of this clocked circuit will be an estimate from .noise, said so).

## Set-up and use

Two commands do all set-up on a fresh machine of this kind (IHP SG13G2 kit in $PDK_ROOT, ngspice 45,
Icarus Verilog 13, Python 3 with pip):

    make sim      # builds the sequencer image, runs the typical transfer and settle benches, prints their figures
    make check    # the project's tests (pytest), then `signoff run` on every configuration in signoff/

`.ci/run` installs what the project uses (make and patch from Debian, numpy and pytest from PyPI),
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
  bench_times.py (CI's bench times)
- signoff/ — the configuration, the locked limits' copy, pending
- tests/ — pytest tests; cases/ (inputs the project writes), faults/ (planted test bugs)
- doc/ — review.md (review table), porting.md (porting note), notes/ (design failures)
