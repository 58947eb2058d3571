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

## 5 Paired nets drawn mirrored

The extracted wiring of a pair differed by up to 34 % in the drawing of 36e01e0 (xp 21.0 fF against
xn 29.4 fF, o1p 90.7 against o1n 108.3). The rows were mirrored by name only: each spine was placed
one net at a time, a device's lanes lay in the same order on both sides, and CMFB1, the equaliser
and the o1cs devices were not mirrored at all. The detector's shared nodes saw the two halves
unequally too (det 0.56 fF from o1p against 3.06 fF from o1n), and o1cs sat 7.6 to 10.3 mV under
the o1 common mode at the start of the amplify phase.

The script now draws the pairs as mirror images:

- every row is mirrored about the centre line, and a device that carries a paired net has its
  partner at the mirrored place, drawn as its mirror image (source and drain traded where the
  partner has them the other way round); the script stops on a row that breaks this, and an empty
  slot (`-`) keeps a row mirrored where a single device has no partner opposite;
- each matched group is centred in its row with a dummy at both ends: the sinks, the top sources,
  CMFB1 (XMS1a XMR1a XMR1b XMS1b), the detector (XM30 XM29 XM31 between the halves of XMDT), the
  input pair (XM1 XM2 between the halves of XMT) and CMFB2's sense pairs with their tails;
- the equalisers are drawn in two halves with source and drain traded, and a switch between the two
  nets of a pair has its gate lane between them (o1p to o1n fell from 20.0 to 5.3 fF);
- a pair climbs from channel to channel at mirrored columns, at least 2.5 µm from any other net's
  spine, and in each channel it shares one level when its halves keep to their own sides, or else
  takes two levels about a vss shield; vss shields also part the pairs from the other nets;
- no gate's level lies beside its own drain's, and levels are ordered so that lanes from the rows
  above and below do not meet before a net is sent to another channel.

The pairs come from the schematic (layout/netlist.py): two devices of the same model and size whose
names differ only in a last p and n, or a and b, pair the nets they differ in, and two alike devices
that differ in a known pair and otherwise only in unpaired nets pair those too (the input pair and
the steering pair). `make layout` extracts the drawing (`signoff extract signoff/ota.toml ota`) and
prints scripts/paired_nets.py's table; it fails when a pair differs by more than 5 %.

The paired nets of the extracted ota before and after are listed below (extracted wiring, fF, from
`make layout`; before on 36e01e0, after on 802b5c4).

| Pair | 36e01e0 | Difference | 802b5c4 | Difference |
|---|---|---|---|---|
| fp / fn | 54.9 / 52.0 | 5.6 % | 38.8 / 38.2 | 1.5 % |
| xp / xn | 21.0 / 29.4 | 33.5 % | 25.3 / 25.3 | 0.0 % |
| o1p / o1n | 90.7 / 108.3 | 17.7 % | 96.1 / 97.3 | 1.2 % |
| pp / pn | 18.3 / 18.6 | 1.5 % | 16.8 / 16.8 | 0.2 % |
| outp / outn | 23.2 / 23.4 | 1.1 % | 28.1 / 28.1 | 0.2 % |
| dp / dn | 48.3 / 47.9 | 0.9 % | 53.6 / 53.1 | 0.8 % |
| t1a / t1b | 20.3 / 17.2 | 16.2 % | 11.5 / 11.5 | 0.1 % |
| senp / senn | 2.0 / 2.4 | 20.0 % | 2.3 / 2.3 | 0.4 % |
| j3p / j3n | 24.4 / 22.8 | 6.8 % | 23.9 / 23.8 | 0.4 % |
| inp / inn | 23.8 / 23.2 | 2.4 % | 9.3 / 9.2 | 0.6 % |
| k44 / k45 | 35.8 / 35.8 | 0.1 % | 35.3 / 35.5 | 0.6 % |

The detector has no pair of its own: its two sides are o1p and o1n, which meet at o1cs (through Cs
and the refresh switches), det and dtl. The table's second part gives each half's coupling to such a
node; the rows of the detector are listed below (fF).

| Node | 36e01e0, from o1p / o1n | 802b5c4, from o1p / o1n |
|---|---|---|
| o1cs | 11.18 / 11.04 | 8.99 / 9.25 |
| det | 0.56 / 3.06 | 0.35 / 0.35 |
| dtl | 1.08 / 2.96 | 0.90 / 0.84 |
| ampb | 5.73 / 0.68 | 0.52 / 0.60 |

The input pair is no longer common-centroid. Drawn ABBA twice, which is also mirrored, it put fp
and fn across the centre line, on two levels between three shields in the channel above it (fp 64 fF
against 46 fF side by side, working tree after 36e01e0). A linear gradient across the pair is not
cancelled now; the mismatch rows draw random mismatch only.

### 5.1 The boost of the first mirrored drawing

The first mirrored drawing (working tree after 36e01e0) lost the boost: boost_ratio_p 2.19 at typ
against 3.07. Two causes, each found by the same deck run again with the wiring of named nets
deleted:

- det lay beside detb in channel 4 (4.6 fF across the gain stage's XMG1, whose gain multiplies it);
  with the wiring of det, d29, dtl, detb and det2 removed the ratio was 4.06. The levels now keep a
  gate apart from its own drain;
- detb ran 28 µm between the gain stage's NMOS at both ends of the detector's row; removing detb
  alone gave 4.03 from 2.63. The gain stage and its inverter now sit on one side (detb 9.4 fF, det
  9.1 fF).

Without the 7.6 to 10.3 mV that the old drawing held o1cs under the o1 common mode, the detector
trips at its designed threshold, later than the old drawing's did for the same wiring.

### 5.2 The stage before and after

The stage's rows on the two drawings are listed below, each from `signoff sim` of
signoff/furrow-slew.toml with `--samples 0` on a copy of the commit (extracted ota, the other blocks
schematic).

| Row or figure | Corner | 36e01e0 | 802b5c4 |
|---|---|---|---|
| boost_ratio_p / n | typ | 3.07 / 3.98 | 3.29 / 4.07 |
| boost_ratio_p / n | slow | 2.50 / 3.04 | 2.69 / 3.28 |
| boost_ratio_p / n | slow_cold | 2.66 / 2.36 | 3.14 / 2.80 |
| boost_ratio_p / n | fast | 3.32 / 4.32 | 3.28 / 4.24 |
| o1cs_err_mv | typ, slow, slow_cold, fast | -9.0, -7.8, -7.6, -10.3 | 0.10, -0.20, 0.02, 0.38 |
| settling (%) | worst of four | 0.0097 (slow) | 0.0042 (slow_cold) |
| pm_cm2 (deg) | fast, typ | 53.4, 62.4 | 55.3, 64.4 |
| pm_diff_boost (deg) | fast, typ | 51.3, 53.1 | 51.6, 53.3 |
| pm_cm1 (deg) | fast, typ | 78.4, 84.9 | 76.0, 82.8 |
| ota.area_um2 | | 22721 | 24808 |

pm_cm2 gained from cmx and c2s, the nets its loop is most sensitive to: in the loop run at fast on
the working tree after 36e01e0, removing the wiring of cmx (11.5 fF, with senp and senn) gave 5.6 deg
more and that of c2s (20.3 fF) 6.2 deg more. XRcp and XRcn now meet at the centre line either side
of C3 (cmx 6.9 fF), and XMD2 sits beside the input pair (c2s 20.4 fF). The core grew from
100.6 × 225.9 to 106.0 × 234.2 µm: the supplies climb both edges, and the shields take room in the
channels.

### 5.3 Rows under mismatch

Under mismatch the mirrored drawing misses rows that the drawing before met. `signoff sim` of
settle with `--samples 8` at typ and fast on 802b5c4 gave boost_ratio_p down to 1.00 (fast sample 8,
where the boost turns on at 13.2 ns, after the slew), 7 of the 16 samples under 2.5, and
boost_off 20.96 ns in the same sample; the CI run of b889f96 on the drawing before gave 2.68 at
worst. The loop's and idle's rows under mismatch stay met (pm_cm2 53.4 deg at worst at fast,
boost_pct 3.50 % at worst of 20 samples at typ).

The drawing before held o1cs 7.6 to 10.3 mV under the o1 common mode, which lowered the detector's
threshold for every sample. The same deck of fast sample 8 run again with XM29's gate 9 mV under
o1cs gave a ratio of 3.57, while in typ sample 1 (1.80) the same offset tripped the detector at
rest (det2 at 0.2 mV at the end), so the boost never fired in the step. The window between a late
trip and a trip at rest is narrower than the threshold's spread (review R15), and the offset only
moved it. On the first-round schematic these rows stood in signoff/pending. The second-round stage
on the same drawing script (34e6076) meets them: boost ratios 2.81 to 3.46 and boost_off at most
18.3 ns over the 8 samples at typ and fast (`signoff run --release` on 34e6076).
