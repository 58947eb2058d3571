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

Table 1. First stage and boost against the first cut.

| Quantity | First cut | Now | Reason |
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

A0 is 69 dB at typ, 63 at slow, 65 at slow_cold and 73 at fast (CI, bench loop), against a budget
of 74 dB. The shortfall comes from the halved tail and class-AB current. Its cost is a static gain
error of 1/(A0·β), 0.16 % at slow with β = 0.43, which leaves the outputs about 1 mV short of a
full-scale sample. The transfer rows (0.25 % of 1.2 V) hold it with margin, and the settling row
compares against the same stage after a long phase, so the static error cancels there. The
real-number model must carry this A0 per corner, because its agreement row compares end-of-phase
errors at 0.05 % of full scale. Folding sinks of 120 µA gave 70 to 79 dB but starved the boost at
slow (doc/notes/boost-window.md).

## 6 Cascodes and CMFB1

- Two NMOS cascodes per side (fold, x, o1) with their own gate lines vbnc2 and vbnc. The x node is
  the low-impedance point of the indirect compensation and stays isolated from the fold node.
- CMFB1 sets the PMOS top sources through NMOS pairs whose tails stay 0.3 V under o1; PMOS pairs
  had no room at 1.08 V (doc/notes/cmfb1.md). 150 fF Miller capacitors from cm1o to o1p/o1n set
  the loop's dominant pole.

## 7 Power-down

amp_en opens the ota's local copies of vbp and vbn with short-L pass gates and pulls o1, cm1o, the
output mirror gates and the CMFB2 integrator to the rails that turn their devices off. bias cuts
iref from its diode and pulls iref to vdd.
