# Porting note: the published 130 nm amplifier on sg13_lv

The amplifier is the two-stage fully-differential folded-cascode class-AB design of "Slew-rate
enhancement and trojan state avoiding for fully-differential operational amplifier" (Chapter 3,
Figures 3.5 to 3.9), with its boost in the loop-breaking form of Chapter 4 (Figure 4.5), published
on a 1.2 V 0.13 µm bulk process. This note says what changed on IHP SG13G2's sg13_lv devices at
1.08 to 1.32 V, and why. Every size is in cells/ota.spice and cells/bias.spice with its reason.
Figures are from the schematic. Those marked CI come from the `signoff run` that `.ci/run` made for
the commit named in README; the others name their run.

## 1 What the kit changes

- NMOS Vth is about 0.50 V at L = 0.13 µm and 0.20 V at 10 µm, PMOS about −0.47 and −0.36 V. Long
  devices are used where headroom counts (sinks, CMFB pairs, detector tail) and short ones where a
  high threshold or speed helps (the detector's mirror and gain stage).
- A PMOS at L = 0.5 µm needs |Vgs| ≈ 0.46 V for 1 µA/µm. PMOS sources run at 2 µA/µm.
- A plain transmission gate works at every corner when its NMOS is 0.35 µm long and its PMOS
  0.13 µm, so no boosted gate drive is used (doc/notes/switches.md).
- The bias is driven from the reference current, not self-biased, so it needs no start-up circuit.
  The 10 µA charges its mirror gates well inside the 125 ns between bias_en and amp_en.

## 2 Regime of the first stage and of the boost

The boost must tell a slewing amplifier from a settled full-scale one by the o1 swing alone, and
it must arrive while the step is still slewing. Two ways were open: a faster detector around the
first cut's 80 µA tail (plain step of 4.4 ns), or the thesis's regime, in which a lower tail makes
the plain slew slower and the boost carries the large steps. The second was taken. Table 1 gives
the sizes that set it.

Table 1. First stage and boost of the first round against the first cut (section 8 gives the second
round).

| Quantity | First cut | First round | Reason |
|---|---|---|---|
| Tail current | 80 µA | 40 µA | slower plain slew, lower power |
| Cc | 0.60 pF | 0.72 pF | margin with the boost forced on |
| Class-AB quiescent current per output | 150 µA | 75 µA | wider o1 window |
| Dynamic sources | 1 × tail each | 1.5 × tail each (60 µA) | 2 × tail cost the boosted margin (52°) |
| Folding sinks | 160 µA | 160 µA | 120 µA starved the slewing o1 swing at slow |
| Detector | square law, grounded sources, 0.6/0.13 µm | weak inversion on a 24 µA shared tail, 8/0.5 µm | speed with the drawn wiring, and a defined current |
| Threshold mirror M32:M33 | 2.4 (2/1 and 4.8/1 µm) | 2.85 (2/0.5 and 5.7/0.5 µm) | mirror pole against mismatch |
| o1cs refresh | NMOS only | transmission gates on eq and eqb | conducts at every corner |
| End of the boost | slow pull-up, τ ≥ 100 ns | 8 µA from vbpl recharges Cb | ends the boost whatever the detector does |

In the CI run of 7a02da5 the choice gives a plain slew of 21 to 33 V/µs per output and a boosted
slew of 75 to 152 V/µs (bench settle, four corners). The study runs of doc/notes/boost-window.md gave
a window (slewing o1 DM/2 against the static o1 DM/2 of a full-scale
output) of 52 to 80 mV against 9 to 12 mV over the four corners. The CI figures of the settle bench
are in README.

## 3 Detector and threshold

Equation 2.17's threshold, (√M − 1)·V_od, assumes a square-law device. Here M29, M30 and M31 share
one tail and run in weak inversion, so the current of M30 and M31 against M29 grows as
2 cosh(dm/nUt) and the detector trips where that ratio reaches the mirror ratio M = 2.85. The shared
tail makes the currents independent of the o1 level, and M29's source follows a common-mode move,
so its gate draws little charge from the 54 fF sense capacitors. A DC sweep of the detector alone (a scratch deck of its
devices, schematic, at each corner's o1 common mode) gives a threshold of 26 mV of o1 DM/2 at typ,
25 at slow, 21 at slow_cold and 24 at fast; over 30 seeds at typ its sigma is 6.1 mV (lowest
12.2, highest 35.2 mV).

The threshold stack of the plan (twice the o1cs error, the corner drift and 4 sigma inside the
window) does not fit at slow_cold with this sigma. Devices of 16/1 µm brought the sigma to 2.4 mV
but delayed the boost to 5.9 ns at typ, and cascodes under them left no room at the detector's
tail. The rows under mismatch decide instead: a sample whose threshold lies low trips on the
settled output, and the ramp on vsw ends its boost within 20 ns all the same.

A PMOS common-source stage (4/0.5 µm, tripping about 0.17 V under det's rest at every corner) and
an inverter skewed low sit between det and Cb. Both rest at a rail. Cb remains the only path from
the detector to vsw, so the loop is open at DC as in Figure 4.5.

## 4 Output common mode

Two NMOS pairs sensed the outputs against vcm in the first cut. They saturate at full swing, so
the output common mode ended a full-scale phase 150 mV low at slow_cold, and one fast mismatch sample
lost its cm2 loop. CMFB2 now averages the outputs with two 450 kΩ rhigh resistors and drives the
mirror diodes through a proportional path and an integrator. The resistors cost 0.3 dB of A0.

## 5 Gain

A0 is 66 dB at typ, 63 at slow, 67 at slow_cold and 67 at fast, and 54 to 55 dB at ff 85 C
(bench loop, extracted ota, `signoff run` on the working tree of 38b5896), against a budget of
74 dB. The second round's sinks run at four times the current density of the first round's, so
their output resistance is lower; the first round had 69, 63, 65 and 73 dB. The cost is a static
gain error of 1/(A0·β), 0.17 % at slow with β = 0.43, which leaves the outputs about 1 mV short of a
full-scale sample. The transfer rows (0.25 % of 1.2 V) hold it at the four corners; at ff 85 C,
at 1.08 V and 1.32 V, the transfer row fails for full-scale samples of alternating sign, where the
held output's residue of the previous sample adds to the static error (signoff/pending:
crossings). The settling row compares against the same stage after a long phase, so the static
error cancels there.
The real-number model carries A0 per corner, because its agreement row compares end-of-phase
errors at 0.05 % of full scale.

## 6 Cascodes and CMFB1

- One NMOS cascode per side (x, o1) on the gate line vbnc. x is the fold node and the low-impedance
  point of the indirect compensation. The first round's second cascode (on vbnc2) is gone: its
  0.13 V went to the sinks, which need 0.2 to 0.3 V at gm/I near 10 (section 8).
- The sinks have a gate line of their own, vbns, from a diode at 4 uA/um, switched off by amp_en
  like vbn. The other NMOS sources stay on vbn at 2 uA/um.
- CMFB1 sets the PMOS top sources through NMOS pairs whose tails stay 0.3 V under o1; PMOS pairs
  had no room at 1.08 V (doc/notes/cmfb1.md). Its diode is 1/34 of a top source, so the loop
  balances at the top sources' 340 uA. 490 fF Miller capacitors from cm1o to o1p/o1n set the loop's
  dominant pole; 150 fF left 33 deg once the top sources grew.

## 7 Power-down

amp_en opens the ota's local copies of vbp and vbn with short-L pass gates and pulls o1, cm1o, the
output mirror gates and the CMFB2 integrator to the rails that turn their devices off. bias cuts
iref from its diode and pulls iref to vdd.

## 8 Second round: noise

The first round's amplifier made 260 uV rms at the input (held by the next stage, typ), three times
the kT/C of the sampling capacitors, because its fold had nine times the input pair's gm. The
second round takes the noise from a larger Cc at the same crossover and a fold at lower gm/I
(doc/notes/noise.md). Table 2 gives the first stage against the first round.

Table 2. First stage of the second round.

| Quantity | First round | Second round | Reason |
|---|---|---|---|
| Tail current | 40 uA | 160 uA | gm1 for a 4 x Cc at the same crossover |
| Input pair | 40/0.25 um | 160/0.25 um | weak inversion at 80 uA a side |
| Cc | 0.72 pF | 2.9 pF | noise goes as 1/Cc at a held crossover |
| Sinks | 160 uA at 2 uA/um, gm/I 13.6 | 420 uA at 4 uA/um, gm/I near 10 | lower n_f within the room under o1 |
| Top sources | 60/0.5 um, gm/I 8.7 | 96/1 um, gm/I 6, 0.4 V across | lower n_f; vbpc lowered to vdd - 1.05 V |
| Dynamic sources | 1.5 x tail each | 1 x tail each | the fold must carry r/2 x tail on the rising side |
| Steering pair | 10/0.25 um | 27/0.5 um | its gm lifted the boosted crossover at ff 85 C |
| Cb, ramp | 150 fF, 8 uA | 580 fF, 24 uA | the wider dynamic switches load vsw |

The noise held at the next stage falls from 195 to 261 uV to 82 to 125 uV over the four corners,
and with kT/C the total is 117 to 151 uV against the 170 uV of the noise row (noise bench,
extracted ota, doc/notes/noise.md, Table 3). The untrimmed offset sigma falls with the fold's gm
from 5.0 to 2.4 mV (bench offset, 30 samples at typ, extracted ota, `signoff run` on the working
tree of 38b5896, which stopped before its end). Active power rises from 0.80 to 1.41 mW at typ in
the same run, inside the 2.4 mW that the architecture allows the second round.

