# Long records on the model

The records of this section are too long for CI: 4096-point coherent spectra, a 257-level static
transfer and settling against step size, each run on the real-number model model/furrow_slew.sv in
Icarus through model/records_tb.sv and scripts/records.py. Every figure here comes from the model;
the source column of Table 7 says so, and the commit is the working tree.

The model is linear in its static gain: it has no static nonlinearity. Its SFDR and INL therefore
show only what slew and settling leave at the end of the amplify phase and what the records' own
arithmetic gives; they are not a prediction of the transistors' distortion. The transistor figure
is the sfdr bench's: SFDR 73.8 dBc at typ on the 64-point record, schematic switches with the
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

Table 2 gives the model's parameters at each corner, typed in scripts/records.py from the README's
"Model and sequencer" table (Table 2 there, CI run of 2de6557); A0 is 10^(dB/20) of that table.

Table 2. Model parameters.

| Corner | A0 (dB) | fc / boosted (MHz) | slew plain / boosted (V/µs) | boost on (ns) | offset (mV) | E_TH (mV) | dead (ns) | eq (ns) | BETA |
|---|---|---|---|---|---|---|---|---|---|
| typ | 68.5 | 41.7 / 98.6 | 52.6 / 202 | 3.8 | −0.021 | 17.8 | 1.8 | 25.8 | 0.43 |
| slow | 61.9 | 30.5 / 73.3 | 43.7 / 119 | 5.8 | −0.005 | 17.8 | 1.8 | 25.8 | 0.43 |
| slow_cold | 65.3 | 37.8 / 89.8 | 43.1 / 111 | 5.0 | −0.046 | 17.8 | 1.8 | 25.8 | 0.43 |
| fast | 73.0 | 55.9 / 131 | 63.6 / 266 | 2.8 | −0.024 | 17.8 | 1.8 | 25.8 | 0.43 |

The release level E_TH, the dead time and the eq fall of each corner are in neither the README's
table nor doc/notes/model.md (Table 2 there gives the agreement, and section 3 only the spans
1.2 to 2.7 ns and 19 to 50 ns). Every corner therefore carries the model's defaults, the bench's
figures at typ. The static figures at slow, slow_cold and fast do not depend on these three; the
settling figures there do (section 4).

## 2 Spurious-free dynamic range

Table 3 gives the SFDR at typ (run R1 of Table 7); the input record's SFDR, taken on the inputs
that the model sampled, is the floor of the records' own arithmetic.

Table 3. SFDR, typ, 4096 points, 0.6 V peak output.

| fin (MHz) | Bin | SFDR (dBc) | Largest spur (bin) | Tone (V peak) | Input record's SFDR (dBc) |
|---|---|---|---|---|---|
| 0.1035 | 53 | 157.56 | 159 | 0.599476 | 293.6 |
| 0.9941 | 509 | 157.55 | 1527 | 0.599476 | 266.7 |
| 1.9941 | 1021 | 157.60 | 1033 | 0.599476 | 263.7 |
| 2.9902 | 1531 | 157.72 | 497 | 0.599476 | 264.0 |
| 3.9824 | 2039 | 157.78 | 2021 | 0.599476 | 255.7 |

Worst: 157.55 dBc at 0.994 MHz. The largest spur is the third harmonic (folded) at every input
frequency, 7.7 to 7.9 nV against the 0.6 V tone, some 100 dB above the arithmetic's floor. It
does not grow towards Nyquist: eq takes every output back to 8.9 % of itself before the next
amplify phase, so each sample is a step of about its own size whatever the input frequency, and
what slew, the boost and the plain crossover leave of it at the read is a function of that size
alone. The same residue is the INL of section 3 (12.9 nV at typ). The tone's 0.599476 V is the
gain error of Table 4. SFDR at slow, slow_cold and fast was not run (Table 7).

## 3 Static transfer

Table 4 gives the static transfer at the four corners (runs R1 to R4 of Table 7); the INL's LSB
is that of a 10-bit converter on 1.2 V (1.17 mV).

Table 4. Static transfer, 257 levels over ±0.3 V input.

| Corner | Gain error (%) | Offset at the output (mV) | INL (% of 1.2 V) | INL (LSB) | Largest at vin (mV) |
|---|---|---|---|---|---|
| typ | −0.08734 | −0.04196 | 1.08e-6 | 1.10e-5 | −35.2 |
| slow | −0.18717 | −0.00998 | 6.06e-5 | 6.21e-4 | −37.5 |
| slow_cold | −0.12623 | −0.09188 | 4.50e-6 | 4.60e-5 | −32.8 |
| fast | −0.05204 | −0.04798 | 7.05e-9 | 7.22e-8 | −44.5 |

The gain error is the model's static gain, −1/(1 + A0·BETA): −0.08733 % at typ and −0.18653 % at
slow, where the record reads 0.0006 % more: the part of each step still unsettled at the read,
in proportion to the step, which the fitted line takes as gain. The offset is the static gain
times VOS_MV of Table 2. At typ the end-of-phase residue against the model's own static target is
odd in the output: it grows in proportion to the output up to about 40 mV of output, where the
boost starts to fire, and slowly above it (16 nV short at 38 mV of output, 61 nV at 0.6 V). The
fitted line leaves its largest distance where that slope changes, at 33 to 45 mV of input at
every corner.

## 4 Settling against step size

Table 5 gives the settling time at typ, boosted and plain (run R1 of Table 7), from the amplify
edge; the amplify phase offers 57.1 ns up to the read.

Table 5. Settling time, typ.

| Step S (mV) | Band (µV) | Boosted (ns) | Plain (ns) | Boosted, to 1.2 mV (ns) | Plain, to 1.2 mV (ns) |
|---|---|---|---|---|---|
| 20 | 20 | 25.84 | 25.84 | 10.21 | 10.21 |
| 50 | 50 | 25.85 | 25.85 | 13.72 | 13.72 |
| 100 | 100 | 24.52 | 25.83 | 15.04 | 16.35 |
| 200 | 200 | 23.00 | 25.83 | 16.15 | 18.99 |
| 300 | 300 | 22.10 | 25.83 | 16.80 | 20.54 |
| 400 | 400 | 21.45 | 25.85 | 17.26 | 21.65 |
| 600 | 600 | 20.78 | 26.37 | 18.13 | 23.72 |
| 800 | 800 | 20.34 | 27.34 | 18.79 | 25.79 |
| 1000 | 1000 | 20.04 | 28.58 | 19.35 | 27.88 |
| 1200 | 1200 | 19.89 | 29.95 | 19.88 | 29.95 |

To 0.1 % of the step, the boosted model's worst is 25.85 ns at S = 50 mV and the plain model's
29.95 ns at 1.2 V. Below about 50 mV the error never exceeds E_TH once the turn-on delay has
passed, the boost stays off and both settle with the plain crossover; from 100 mV up the boost
shortens the settling, by 10.06 ns at 1.2 V. At 1.2 V the figure, 19.89 ns, meets the model's
19.7 ns of doc/notes/model.md (Table 2, read every 0.1 ns).

Table 6 gives the same record at the other corners (runs R2 to R4 of Table 7), with typ for
reference; these corners carry typ's E_TH, dead time and eq fall (section 1), so they are not the
corner's model, and the last column shows by how much.

Table 6. Settling time to 0.1 % of the step, four corners.

| Corner | Boosted, 1.2 V (ns) | Boosted, worst (ns, at S) | Plain, 1.2 V (ns) | Model's settle, doc/notes/model.md Table 2 (ns) |
|---|---|---|---|---|
| typ | 19.89 | 25.85 (50 mV) | 29.95 | 19.7 |
| slow | 27.51 | 34.61 (20 and 50 mV) | 38.75 | 34.8 |
| slow_cold | 23.47 | 28.32 (50 mV) | 33.86 | 32.4 |
| fast | 14.99 | 19.74 (20 mV) | 23.52 | 16.9 |

At slow and slow_cold the records read 7 to 9 ns shorter than the corner's model, and 1.9 ns at
fast: the corner's own dead time, eq fall and release level are needed before these rows stand
for the corner. Every figure, at every corner, lies inside the 57.1 ns up to the read.

## 5 Runs

Table 7 lists the runs behind every figure; all ran on the working tree with the model as source,
Icarus Verilog 13.0, two Icarus runs at a time, on a machine shared with other jobs.

Table 7. Runs.

| Run | Command | Corner | Records | Source | Commit | Time | Result |
|---|---|---|---|---|---|---|---|
| R1 | `python3 scripts/records.py --corner typ --workdir build/records --table build/records/typ.md` | typ | sfdr, static, step | model | working tree | 612 s | exit 0 |
| R2 | `python3 scripts/records.py --corner slow --records static,step --workdir build/records --table build/records/slow.md` | slow | static, step | model | working tree | 38 s | exit 0 |
| R3 | the same, `--corner slow_cold` | slow_cold | static, step | model | working tree | 38 s | exit 0 |
| R4 | the same, `--corner fast` | fast | static, step | model | working tree | 38 s | exit 0 |
| — | sfdr at slow, slow_cold and fast | — | sfdr | — | — | — | not run: about 10 minutes a corner on 2 cores, beyond the 10 minutes given to the whole |

No record failed to run. Each SFDR record is 4104 periods, about 200 s of one core; two at a
time, the five of a corner take about 10 minutes, nearly all of R1.
