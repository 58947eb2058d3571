# records.md  long records on the model

The records of this document are too long for CI: 4096-point coherent spectra, a 257-level static
transfer and settling against step size, each run on the real-number model model/furrow_slew.sv in
Icarus through model/records_tb.sv and scripts/records.py (`make records`). Every figure here comes
from the model, with the parameters that the model bench took from the extracted ota at each
corner in the CI run of 2de6557 (note "The real-number model and its bench", Table 3).

The model is linear in its static gain: it has no static nonlinearity. Its SFDR and INL therefore
show only what slew and settling leave at the end of the amplify phase and what the records' own
arithmetic gives; they are no prediction of the transistors' distortion. The transistor figure is
the sfdr bench's: SFDR 73.8 dBc at typ on the 64-point record, schematic switches with the
extracted ota, CI run of 2de6557 (README, "Results").

## 1 Conditions

Table 1 lists the records; each drives the model with the stage's phases (period 125 ns, ph1 2.1
to 64.4 ns with ph1e falling at 63.4 ns, ph2 66.6 to 124.9 ns) and reads the output difference at
123.7 ns, 0.1 ns before the next stage's early phase falls.

Table 1. Records.

| Record | Input (differential) | Read | Figure |
|---|---|---|---|
| sfdr | sine of 0.3 V peak (0.6 V peak output), bins 53, 509, 1021, 1531 and 2039 of 4096 at 8 MS/s, 8 periods of warm-up | every period, 4096 samples | SFDR: tone over the largest other bin but DC, no window |
| static | 257 DC levels over ±0.3 V, each held 3 periods | the last period of each level | gain error against 2 from the least-squares line, offset at the output, INL as the largest distance from that line |
| step | output stepped −S/2, +S/2, −S/2, +S/2 for S of 20 mV to 1.2 V | the last (rising) amplify phase, every 0.02 ns | settling time from the amplify edge into a band of 0.1 % of the step S itself (1.2 mV at S = 1.2 V), and into 1.2 mV |

The step S is the difference of two successive end-of-phase outputs, as in the settle bench
(−FS then +FS). Each amplify phase starts from what eq leaves of the last output (8.9 % of it at
typ), not from that output. "Plain" is the model with the boost off: SR_BOOST set equal to
SR_PLAIN and FC_BOOST_MHZ equal to FC_MHZ.

## 2 Spurious-free dynamic range

Table 2 gives the SFDR at typ (run R1 of Table 6); the input record's SFDR, taken on the inputs
that the model sampled, is the floor of the records' own arithmetic.

Table 2. SFDR, typ, 4096 points, 0.6 V peak output.

| fin (MHz) | Bin | SFDR (dBc) | Largest spur (bin) | Tone (V peak) | Input record's SFDR (dBc) |
|---|---|---|---|---|---|
| 0.1035 | 53 | 157.52 | 159 | 0.599477 | 293.6 |
| 0.9941 | 509 | 157.50 | 1527 | 0.599477 | 266.7 |
| 1.9941 | 1021 | 157.55 | 1033 | 0.599477 | 263.7 |
| 2.9902 | 1531 | 157.67 | 497 | 0.599477 | 264.0 |
| 3.9824 | 2039 | 157.73 | 2021 | 0.599477 | 255.7 |

Worst: 157.50 dBc at 0.994 MHz. The largest spur is the folded third harmonic at every input
frequency, some 100 dB above the arithmetic's floor: the settling residue at the read, which
depends on the size of each sample's step. It does not grow towards Nyquist, because eq takes
every output back to a fraction of itself before the next amplify phase, so each sample is a step
of about its own size whatever the input frequency. SFDR at slow, slow_cold and fast was not run:
about 10 minutes a corner on 2 cores (Table 6).

## 3 Static transfer

Table 3 gives the static transfer at the four corners (runs R1 to R4 of Table 6); the INL's LSB is
that of a 10-bit converter on 1.2 V (1.17 mV).

Table 3. Static transfer, 257 levels over ±0.3 V input.

| Corner | Gain error (%) | Offset, output (mV) | INL (% of 1.2 V) | INL (LSB, 10 bit) | INL at vin (mV) |
|---|---|---|---|---|---|
| typ | -0.08716 | -0.04256 | 1.086e-06 | 1.112e-05 | -39.8 |
| slow | -0.18760 | -0.01012 | 9.075e-05 | 9.293e-04 | 297.7 |
| slow_cold | -0.12688 | -0.09158 | 2.762e-05 | 2.828e-04 | -300.0 |
| fast | -0.05208 | -0.04877 | 1.367e-08 | 1.400e-07 | -65.6 |

The gain error is the model's static gain, −1/(1 + A0·BETA), plus the part of each step still
unsettled at the read, which the fitted line takes as gain. The offset is the static gain times the
corner's offset. The INL is the settling residue's bend, far below a 10-bit LSB at every corner.

## 4 Settling against step size

Table 4 gives the settling time at typ, boosted and plain, from the amplify edge (run R1 of
Table 6); the amplify phase offers 57.1 ns up to the read. Plain is the model with the boost off
(SR_BOOST equal to SR_PLAIN, FC_BOOST_MHZ equal to FC_MHZ).

Table 4. Settling time, typ.

| Step S (mV) | Band (µV) | Boosted (ns) | Plain (ns) | Boosted, 1.2 mV (ns) | Plain, 1.2 mV (ns) |
|---|---|---|---|---|---|
| 20 | 20 | 25.84 | 25.84 | 10.21 | 10.21 |
| 50 | 50 | 25.85 | 25.85 | 13.72 | 13.72 |
| 100 | 100 | 24.54 | 25.85 | 15.06 | 16.37 |
| 200 | 200 | 23.02 | 25.85 | 16.18 | 19.01 |
| 300 | 300 | 22.12 | 25.86 | 16.83 | 20.56 |
| 400 | 400 | 21.51 | 25.87 | 17.31 | 21.67 |
| 600 | 600 | 20.81 | 26.39 | 18.16 | 23.74 |
| 800 | 800 | 20.37 | 27.36 | 18.82 | 25.81 |
| 1000 | 1000 | 20.05 | 28.58 | 19.35 | 27.88 |
| 1200 | 1200 | 19.89 | 29.96 | 19.89 | 29.95 |

To 0.1 % of the step, the boosted model's worst is 25.85 ns at S = 50 mV, where the boost does not
fire, and the plain model's 29.96 ns at 1.2 V; at 1.2 V the boost saves 10.07 ns. The 19.89 ns at
1.2 V agrees with the model bench's settle_model_ns of 19.7 ns (read every 0.1 ns there).

Table 5 gives the same record at the other corners (runs R2 to R4 of Table 6), each with its own
parameters.

Table 5. Settling time to 0.1 % of the step, 1.2 V step and worst, four corners.

| Corner | Boosted, 1.2 V (ns) | Boosted, worst (ns, at S) | Plain, 1.2 V (ns) | Model bench's settle_model_ns (ns) |
|---|---|---|---|---|
| typ | 19.89 | 25.85 (50 mV) | 29.96 | 19.7 |
| slow | 34.96 | 36.07 (400 mV) | 41.30 | 34.8 |
| slow_cold | 32.50 | 32.50 (1200 mV) | 36.99 | 32.4 |
| fast | 17.03 | 19.01 (50 mV) | 22.41 | 16.9 |

At slow and slow_cold the detector's release level (152 and 336 mV of output error) keeps the boost
from firing on steps under 0.6 V at slow and 0.8 V at slow_cold, so the boosted and plain figures
agree there. Every figure,
at every corner, lies inside the 57.1 ns up to the read.

## 5 Runs

Table 6 lists the runs behind every figure; all ran on the working tree after d299c28 with the
model as the source, Icarus Verilog 13.0, two Icarus runs at a time.

Table 6. Runs.

| Run | Command | Corner | Records | Time | Result |
|---|---|---|---|---|---|
| R1 | `python3 scripts/records.py --corner typ --workdir build/records/typ --table build/records/typ.md` | typ | sfdr, static, step | 630 s | exit 0 |
| R2 | `python3 scripts/records.py --corner slow --records static,step --workdir build/records/slow --table build/records/slow.md` | slow | static, step | 38 s | exit 0 |
| R3 | the same, `--corner slow_cold` | slow_cold | static, step | 38 s | exit 0 |
| R4 | the same, `--corner fast` | fast | static, step | 38 s | exit 0 |
| — | sfdr at slow, slow_cold and fast | — | sfdr | — | not run: about 10 minutes a corner on 2 cores |

An earlier run of R1 failed: two runs of the records wrote the same folder at once, and every SFDR
record read a file that the other was rewriting ("no 'done 4104' line: the bench stopped early").
R1 above ran alone.
