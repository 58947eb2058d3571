# Notes: loop margins from the continuous phase

The loop bench writes each of its six loop gains (dm, cm1, cm2 and the same three with the boost
forced on) to loop_NAME.txt, with the gain in dB and ngspice's continuous phase (cph) in degrees,
from 10 Hz to 10 GHz at 20 points a decade. Its post script, scripts/loop_margin.py, reads the files
and prints pm_*_deg and fc_*_mhz; the model bench takes the same figures from it. The deck itself
holds no measure that can fail, so an unstable or open loop still gives a run with a failing
figure, where a failed measure would void the run.

## 1 Margin rule

The rule is read off the continuous phase of each loop:

1. The gain and phase are read at 1 kHz, linear in log frequency.
2. The negative-feedback branch is the multiple of 360° nearest the 1 kHz phase.
3. Every fall of the gain through 0 dB above 1 kHz is interpolated linearly in log frequency, both
   gain and phase. The first is the crossover printed as fc.
4. At each fall the margin is 180° + (phase − branch), and the least over all falls is printed.

A phase that has passed −180° while the gain is above 0 dB therefore gives a negative margin (a
crossover at −185° prints −5°, where the wrapped reading printed 355°). Turns of phase made while
the gain is below 0 dB do not count, because they do not circle the −1 point. A crossover phase
between 0 and +180° from the branch is read as its distance from +180°, so phase lead that brings
the loop near −1 from the other side also fails. A phase that rises past +180° above 0 dB is read
one turn up (section 3).

Table 1 gives the figures printed for loops that have no margin to read. Each prints a line
`loop_margin: NAME: margin ... deg:` with the reason, and the run is not voided.

| Case | pm_*_deg | fc_*_mhz |
|---|---|---|
| 1 kHz phase more than 90° from the branch (wrong-sign loop) | minus that distance, about −180 for positive feedback | first fall, or 0 |
| gain at 1 kHz not above 0 dB | −180 | 0 |
| no fall through 0 dB within the sweep | −180 | 0 |
| missing, empty or garbled file, 1 kHz outside the sweep | none, exit 1 (run void) | none |

## 2 The 1 kHz read

The bench's DC servo returns the output difference to the summing nodes through 1 GΩ, which puts a
high-pass corner near 150 Hz on the differential loop: its phase is about +86° at 10 Hz. At 1 kHz
every loop is above that corner and below its dominant pole. Table 2 gives the 1 kHz phases of the
corner runs of section 4. The common-mode loops sit within 1.4° of their branch, and the
differential loops within 11°, far inside the 90° that marks a wrong-sign loop. Under mismatch
(8 samples at each corner) the common-mode loops stay within 4.1°, except cm1 in sample 6 at
slow_cold, whose gain rises by 10 dB between 100 Hz and 1 kHz and reads +17.1° at 1 kHz.

Table 2. Phase at 1 kHz (degrees), extracted ota.

| Loop | typ | slow | slow_cold | fast |
|---|---|---|---|---|
| dm | 7.29 | 6.85 | 4.67 | 9.01 |
| cm1 | −0.11 | −0.01 | 1.39 | −0.42 |
| cm2 | −0.32 | −0.34 | 0.04 | −0.31 |
| dm_boost | 8.12 | 7.21 | 6.71 | 10.83 |
| cm1_boost | 0.01 | −0.06 | −0.80 | 0.33 |
| cm2_boost | −0.30 | −0.35 | −0.08 | −0.18 |

## 3 Right-half-plane poles in the cm1 loop gain

- Seen: in mismatch sample 3 at fast, the cm1 loop's continuous phase rose by a whole turn between
  10 and 25 MHz while the gain stood 20 to 40 dB above 0 dB, and the crossover at 98.2 MHz came at
  +253.5°. Taken straight, the rule printed pm_cm1_deg = 433.5. An earlier fast mismatch run had
  printed a margin of 419.7°, which is what the wrapped reading was brought in for. The nominal
  fast run shows the same feature as a dip to −134° near 18 MHz that recovers, and sample 8 dips
  to −161°.
- Cause: a zero pair and a pole pair near the cm2 crossover (about 12 MHz) in the cm1 loop gain.
  In sample 3 the pole pair lies in the right half-plane, so the stage with CMFB1 broken is
  unstable, and the phase gains 180° from the poles where it would lose it. A phase that rises
  past +180° above 0 dB circles −1 counterclockwise, which only right-half-plane poles of the loop
  gain allow, two for each turn.
- Fix: such a turn is read on the branch one turn up, that is on the assumption of the fewest
  right-half-plane poles the curve shows, and the post script prints a line naming it.
  pm_cm1_deg is then 73.54° in sample 3. The assumption was checked in a scratch copy of the loop
  deck that ends with a 3 µs transient after a 2 µA, 2 ns common-mode current kick into cm1o and
  both outputs, so that the loop gains and the transient come from one die (`signoff sim` at fast,
  --samples 3). In sample 3 the deviation of cm1o fell from 2.29 mV to 3 nV by the end of the
  transient: the stage with every loop closed is stable. The resonance is a design observation
  of its own, because its pole pair crosses the jω axis under mismatch at fast.

## 4 Figures

Table 3 compares the margins of the present deck with those of the deck that wrapped the phase, at
each corner. Both come from `signoff sim` of the loop bench on the extracted ota of the working
tree after 605d251, the wrapped deck with --samples 0 and the present deck with its post script and
--samples 8. The two differ by at most 0.08°, from the interpolation (the wrapped deck's measure
interpolated the magnitude linearly in frequency, which also set its crossovers about 0.3 %
higher).

Table 3. Phase margins (degrees), wrapped deck / present deck, and A0 (dB).

| Figure | typ | slow | slow_cold | fast |
|---|---|---|---|---|
| pm_diff_deg | 73.42 / 73.44 | 72.28 / 72.30 | 73.90 / 73.92 | 73.72 / 73.72 |
| pm_cm1_deg | 84.98 / 84.95 | 91.24 / 91.22 | 96.31 / 96.31 | 78.40 / 78.38 |
| pm_cm2_deg | 62.37 / 62.45 | 73.79 / 73.85 | 70.20 / 70.22 | 53.35 / 53.40 |
| pm_diff_boost_deg | 53.03 / 53.06 | 53.43 / 53.47 | 57.78 / 57.79 | 51.24 / 51.30 |
| pm_cm1_boost_deg | 85.41 / 85.39 | 91.82 / 91.80 | 95.43 / 95.42 | 78.88 / 78.87 |
| pm_cm2_boost_deg | 62.78 / 62.86 | 73.90 / 73.97 | 71.82 / 71.89 | 53.91 / 53.94 |
| a0_db | 68.52 | 61.95 | 65.26 | 72.99 |

In the 8 mismatch samples at fast, the rows' corner, the least margins are pm_diff 72.63° (sample
6), pm_cm1 73.54° (sample 3, section 3) and pm_cm2 50.77° (sample 3), and the boosted ones
pm_diff_boost 49.95° (sample 6), pm_cm1_boost 73.98° and pm_cm2_boost 51.81° (sample 3).

The planted fault tests/faults/cmfb1_sense_swapped.patch swaps CMFB1's sense and reference gates,
so the first-stage common-mode loop has the wrong sign. The o1 common mode then runs to a rail and
every corner prints a failing pm_cm1, as Table 4 gives (`signoff sim` of the loop bench on a patched
copy, layout drawn again, --samples 0). The wrapped deck voids the same run at typ, because its
crossover measures find nothing.

Table 4. The fault at the four corners.

| Corner | o1cm_mv | pm_cm1_deg | Reason printed |
|---|---|---|---|
| typ | 1084 | −179.93 | 1 kHz phase −180.07°, a wrong-sign loop |
| slow | 8.8 | −180 | gain −96.4 dB at 1 kHz |
| slow_cold | 6.1 | −180 | gain −108.0 dB at 1 kHz |
| fast | 1221 | −179.94 | 1 kHz phase −180.06°, a wrong-sign loop |

## 5 Little output common-mode loop gain at slow_cold

- Seen: the cm2 loop's gain at 1 kHz is 29.1 dB at typ, 25.0 at slow and 32.1 at fast, but 11.0 dB
  at slow_cold, flat from 10 Hz. Across the 8 samples at slow_cold it spreads from 2.3 to 30.8 dB,
  and in sample 6 the boosted cm2 loop has −0.08 dB at 1 kHz, so it prints pm_cm2_boost_deg =
  −180. The wrapped deck's measure would have found its crossover near 130 Hz at −0.5° and
  printed a margin of about 180°. No row runs mismatch at slow_cold, so no row fails on it.
- Cause: not found here. The flat gain points at CMFB2's integrator, which should carry the loop's
  gain at low frequency, sitting near the end of its range at slow_cold.
- Fix: none in the bench; it is a design item for CMFB2.
