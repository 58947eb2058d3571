# Drawn wiring: the boost, the cm2 margin and the boosted margin

The figures here come from runs of the settle and loop benches on the extracted ota (`signoff sim`
with signoff/ota.toml or signoff/furrow-slew.toml, `--samples 0`), made while layout/ota.py was
drawn, on working trees before commit a331c56 (extracted core; the other blocks schematic); the
kept design is the one that commit holds. Each "removed" figure is the same deck run again in ngspice
with the extracted wiring capacitance of the named nets deleted from the netlist, which shows where
a loss comes from.

## 1 The first drawing lost the boost

Cause: the first version of layout/ota.py brought every net up a spine at the core's left or right
edge, and put the detector's NMOS, its PMOS mirror and gain stage, Cs and Cb in four rows apart.
The detector's nets carried 70 to 180 fF of wiring (o1cs 131 fF, det 80 fF, det2 98 fF, vsw 74 fF),
and the boost never fired at typ: boost_ratio 1.0, error 0.078 %. With the wiring of det, d29,
dtl, detb, det2 and vsw removed, the same run gave a ratio of 4.6 and boost_on 2.3 ns; removing
o1cs alone did not bring it back. The o1cs wiring also coupled 20 fF to eq against 8 fF to eqb, so
the end of each eq phase kicked o1cs 68 mV below the o1 common mode.

Fix, in the layout script:
- a spine runs up the free column nearest its terminals, in the gaps between device slots, with a
  whole pitch of its own to any lane beside it; only supplies and clocks run up the edge;
- a terminal goes down to the channel below when its net lives there, so the detector's NMOS row
  and the vddb row share one channel, and det, d29, detb and det2 stay in it;
- Cs and Cm1 sit in the NMOS row of the o1 switches and Cb in the vddb row; each MIM's bottom plate
  is on the driven side (o1 for Cs, det2 for Cb);
- in each device the source lane lies between the drain and gate lanes (det to detb fell from 6 to
  4 fF); clock tracks keep a 1.5 um pitch.

The wiring fell to det 16 fF, det2 9 fF, vsw 38 fF, o1cs 46 fF. The detector's shared tail went
from 16 to 24 uA (XMDT 12u), which brought boost_on at slow from 6.2 to 5.8 ns.

## 2 The cm2 margin at fast

Cause: c2s, the diode node of CMFB2's proportional path (3.3 uA), carried 47 fF because XMJ2p/n sat
two rows from XMD2 and XMS2. pm_cm2 at fast fell to 46.3 deg (limit 50); removing c2s's wiring gave
60.0 deg. Fix: XMJ2p/n moved into the row of XMD2, next to the channel of XMS2; c2s fell to 22 fF
and pm_cm2 at fast rose to 53.3 deg.

## 3 The boost ratio at slow and the boosted margin at fast

After the fixes above, four attempts were run on the extracted core (settle at slow and slow_cold,
loop at fast), each a change to cells/ota.spice drawn again by the script:

| Attempt | ratio p / n, slow | ratio p / n, slow_cold | pm_diff_boost, fast |
|---|---|---|---|
| 1: XMDT 12u (detector tail 24 uA), Cc 0.72 pF (kept) | 2.49 / 3.03 | 2.66 / 2.35 | 51.2 deg |
| 2: as 1, Cc 0.8 pF | 2.50 / 2.92 | 2.44 / 2.13 | 55.4 deg |
| 3: as 2, dynamic sources 80 uA (XMY1/2 40u) | 2.63 / 3.12 | 2.60 / 2.22 | 52.8 deg |
| 4: as 1, XMDT 16u (32 uA) | 2.92 / 2.93 | 2.57 / 2.21 | 50.9 deg |

The n side at slow_cold stays near 2.2 whatever the detector's speed, and a larger Cc that mends
the margin costs that ratio. Removing the wiring of o1p and o1n (about 100 fF each) gave 57.0 deg at
fast; no other group of nets moved the margin by more than 2 deg. Attempt 4 would raise the boost's
idle share past its 5 % row. Attempt 1 stands; the three rows are in signoff/pending with their
figures.

## 4 CI time

The extraction gives each finger its own transistor: 190 in the extracted ota against 92 in the
schematic, each a PSP instance that every time step evaluates. The benches' run time rose from
10922 s to 16749 s (CI run of a331c56: wake 5641 s, settle 4584 s, sfdr 2656 s, transfer 1425 s,
idle 1317 s), and `signoff run signoff/furrow-slew.toml` alone took 2130 s for its rows. No row's
samples or corners were cut to win the time back. The CI run of a54121b took 2830 s for the whole
of .ci/run (18350 s of bench run time); the aim of 30 minutes stands unmet in signoff/pending.
The CI run of 2de6557, which adds the model bench (673 s at four corners), the sequencer's benches
and its flow (51 s) and two faults, took 2797 s (17084 s of bench run time for furrow-slew, 766 s for
ota): wake 5968 s, settle 4040 s, sfdr 2444 s, transfer 1452 s, idle 1287 s. The CI run of
7d107c6 took 2596 s (15759 s of bench run time for furrow-slew, 706 s for ota).

Attempt on the CI time (working tree after 844bebf): a short script (not kept)
joined the extracted ota's parallel fingers (same model, gate, bulk, length and pair of drain and
source) into one transistor of summed width, areas and perimeters with ng fingers, 190 into 90, for
signoff's `extracted` key. The settle bench at typ ran in 135 s against 193 s, but its figures
moved: settling 0.0071 % against 0.0089 %, boost_ratio_p 3.17 against 3.06, boost_ratio_n 4.03
against 3.96, boost_off 13.07 against 13.24 ns. A check of the sink XMSn alone (8 fingers of
10/1 um against one of 80/1 um, ng = 8, the same summed areas) gave the same drain current at DC and
23 % less drain capacitance at 1 to 100 MHz in the kit's model: ng is not a plain sum of fingers
there. A shortcut that moves rows, one of them pending, is not used; the merge stays out of the
flow.
