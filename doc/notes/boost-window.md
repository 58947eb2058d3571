# Boost window: six failures on the way to a boost that fires at every corner

Schematic throughout. The runs named "study" are scratch transients of the settle bench's sequence
(normal, boost held off, boost forced on; period 3's amplify phase) outside the repository, with the
same cells, kit corners and tolerances; the others are `signoff sim` runs of the committed benches.

## 1. A lower tail alone left the boost dead

The tail went from 80 to 40 µA so that the plain slew lasts longer and the boost carries the step.
In the study at typ, slow_cold and fast the boost then never fired: the first cut's square-law
detector (0.6/0.13 µm devices near 100 mV of overdrive) gives only about 0.2 of its rest current in
excess at 55 mV of o1 DM/2. Fix: the detector devices share a tail (16 µA) and run in weak inversion,
where the excess grows as 2 cosh(dm/nUt); the threshold is the mirror ratio M (3, then 2.85 in item 7).

## 2. A slow mirror held the detector back

With M32/M33 at 2/1 µm and 5.4/1 µm, det fell at 0.06 V/ns while o1 DM/2 was already 80 mV: the
mirror's gate node (about 100 fF against 2 µA) kept M33's current up for about 2 ns. Fix: a short
mirror (first 1/0.25 µm, then 2/0.5 µm for matching, item 6). The boost then fired 2.5 ns into the
phase at typ.

## 3. Halving the class-AB current unbalanced the output stage

The class-AB quiescent current went from 150 to 75 µA to widen the window (the slewing o1 swing
against the static one at full scale): at slow_cold 59 mV against 14 mV in place of 34 against 14.
The inverted copy XMIp kept its width, so CMFB2's share no longer fitted: the output common mode
ended a full-scale phase at 0.48 V at typ (vcm 0.6 V). Fix: XMIp 1.78 µm, and CMFB2 redesigned
(item 5).

## 4. The boosted loop lost its margin

With a tail boost of 2 × tail (80 µA) the loop bench gave pm_diff_boost_deg 52.2 at typ (row 55).
Fix: dynamic sources of 1.5 × tail (60 µA each) and Cc 0.72 pF: 60.7 at typ, 59.4 at fast.
Folding sinks of 120 µA gave 6 dB more A0, but the study at slow showed the slewing o1 swing down to
47 mV and the boost at 6.7 ns with a ratio of 2.1; 140 µA gave 3.1. The sinks stay at 160 µA and A0
stays short of its budget (porting note, Gain).

## 5. CMFB2 saturated at full swing and under mismatch

Two NMOS pairs sensed the outputs against vcm. At full-scale swing they saturate: the output common
mode ended a phase 150 mV low at slow_cold (outn at 0.09 V). In the loop bench at fast, mismatch
sample 6 had no cm2 crossover (output common mode 0.79 V against vcm 0.66 V). Fix: a resistive
sense (2 × 450 kΩ rhigh) and a proportional plus integral loop. The study gives the output common
mode within 6 mV of vcm at the end of a full-scale phase at all four corners, and pm_cm2 is 63 to 67
deg in the eight fast samples.

## 6. Matching against speed in the detector

A DC sweep of the detector alone (30 seeds at typ, o1 common mode at its typ level) gave a threshold
sigma of 7.0 mV with 8/0.5 µm sensing devices and a 1/0.25 µm mirror; the lowest sample tripped at
10.9 mV of o1 DM/2, against 10 mV of static swing at full scale. Devices of 16/1 µm and a 4/1 µm
mirror gave 2.4 mV, but in the study the boost then fired 5.9 ns into the phase at typ and 9.2 ns at
slow, with ratios of 1.9 and 1.5. Cascodes under the large devices (gate vbnc) left no room for the
sensing devices and the boost never fired. The sensing devices stay at 8/0.5 µm with a 2/0.5 and
6/0.5 µm mirror: sigma 5.1 mV, lowest of 30 samples 19.3 mV (16 µA tail, M = 3; item 7 has
the final M). The window's stack (twice the o1cs
error, the corner drift and 4 sigma) does not fit inside it at slow_cold; the rows under mismatch are
held instead, and the ramp on vsw bounds a boost that a low-threshold sample holds on.


## 7. The mismatch samples at both ends of the threshold

The rows boost_ratio_p/n_mismatch (8 samples at typ and at fast) are the record of three attempts on
this detector, each a `signoff sim ... settle --samples` run:

| Attempt | Tail, M | Failing samples | Worst ratio |
|---|---|---|---|
| 1 | 16 µA, 3 | typ sample 1 fires at 6.5 ns | 2.0 |
| 2 | 24 µA, 3 | fast sample 1 fires at 6.6 ns; idle sample 12 fires at rest, boost_pct 6.2 % (row 5 %) | 1.5 |
| 3 | 16 µA, 2.85 | typ and fast sample 4 tripped at rest (det2 low at the end of phase 1, so Cb sees no edge and the boost never fires); fast sample 1 at 4.7 ns | 1.0 |

The third stands: every other row under mismatch is met with it. A lower M moves the slow samples
in and the tripped ones out, and a higher one the reverse; the threshold's sigma (about 6 mV) is
wider than the room between them. The rows stood in signoff/pending with the third attempt's
figures until the drawn core, whose detector tail went to 24 µA (doc/notes/layout-wiring.md): in the
CI run of 2de6557 they are met in all eight samples at typ and fast (worst 2.67 for outp and 3.02
for outn, typ sample 5), and they are no longer pending.

## 8. Offset sigma, a stretch row, moved the wrong way

The offset bench over 30 samples at typ gave 4.6 mV (CI run of 7a02da5) against 2.93 mV for the
first cut, over the stretch row's 3 mV. The tail went from 80 to 40 µA, so the input pair's gm fell
and the mismatch of the sinks and top sources weighs more at the input; the run does not separate
the contributions. The stretch row gates nothing and stays printed as missed.

## 9. The unbroken-boost fault no longer shows as a second return-map state

With Cb shorted (tests/faults/boost_loop_unbroken.patch) the return-map bench gave one crossing for
every loop at slow and slow_cold, and at typ and fast the cm1 loop's coarse sweep jumped (1.009 to
0.590 V between x = 0.568 and 0.648 V at typ) while its refinement failed gmin stepping, so the tool
reported the loop as not measured (`signoff sim` of returnmap on a patched copy, schematic). A run
that cannot be measured is no catch. The settle bench at typ and slow_cold on the same copy showed
the boost held on by the detector: boost_off_ns 20.7 and 24.7, boost ratio 1.06 and 1.20. Fix: the
fault's `fails` names spec:boost_off, which it trips at every corner that fired.
