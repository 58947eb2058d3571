# Crossings run: the stage at the corners of the specification's ranges

`make crossings` ran each block's shortest bench once at six crossings of process, supply,
temperature and passives (crossings/furrow-slew-crossings.toml, scripts/crossings.py). The run was
made on the schematic of commit 5444f12 with the settle bench's long run at a 1 ns step (its reads
still at 100 ps); its table is build/crossings/table.md. All 60 runs were measured. The sfdr bench,
the longest, was not run there; the stretch row sfdr_corners covers it at the four corners.

## 1 Crossings

Table 1 names the crossings.

| Name | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_1v32_m20c | ss | 1.32 V | −20 C | worst case |
| ff_1v08_85c | ff | 1.08 V | 85 C | best case |
| ff_1v32_85c | ff | 1.32 V | 85 C | best case |
| tt_1v08_m20c | tt | 1.08 V | −20 C | typical |
| ss_1v08_85c_bcs | ss | 1.08 V | 85 C | best case |
| ff_1v32_m20c_wcs | ff | 1.32 V | −20 C | worst case |

## 2 Figures

Table 2 gives the figures of the rows and budgets at each crossing.

| Figure (row) | ss_1v32_m20c | ff_1v08_85c | ff_1v32_85c | tt_1v08_m20c | ss_1v08_85c_bcs | ff_1v32_m20c_wcs |
|---|---|---|---|---|---|---|
| transfer error_pct (≤ 0.25) | 0.019 | 0.205 | 0.163 | 0.052 | 0.100 | 0.030 |
| transfer power_mw (≤ 2.6) | 0.90 | 0.75 | 1.01 | 0.68 | 0.68 | 0.99 |
| settle error_pct (≤ 0.1) | 0.0030 | 0.0004 | 0.0001 | 0.0029 | 0.0022 | 0.0019 |
| settle boost_ratio_p (≥ 2.5) | 5.17 | 4.18 | 2.94 | 4.85 | 3.00 | 5.02 |
| settle boost_ratio_n (≥ 2.5) | 4.19 | 3.91 | 3.79 | 3.92 | 3.54 | 4.08 |
| settle boost_off_ns (≤ 20) | 13.3 | 13.9 | 15.8 | 11.3 | 12.9 | 14.6 |
| settle o1cs_err_mv (within 1) | −0.53 | −0.47 | −0.76 | −0.28 | −0.40 | −0.65 |
| loop pm_diff_deg (≥ 55) | 78.1 | 69.5 | 69.5 | 77.0 | 74.6 | 78.2 |
| loop pm_cm1_deg (≥ 50) | 69.6 | 71.3 | 68.3 | 69.0 | 71.4 | 65.5 |
| loop pm_cm2_deg (≥ 50) | 68.4 | 72.6 | 71.8 | 69.2 | 77.1 | 66.8 |
| loop pm_diff_boost_deg (≥ 55) | 64.6 | **47.1** | **45.7** | 62.7 | 57.4 | 62.3 |
| loop pm_cm1_boost_deg (≥ 50) | 70.0 | 73.0 | 70.0 | 69.2 | 72.4 | 66.3 |
| loop pm_cm2_boost_deg (≥ 50) | 69.2 | 72.6 | 71.9 | 70.1 | 77.3 | 67.5 |
| loop a0_db (budget 74) | 72.5 | 56.1 | 58.7 | 66.7 | 62.4 | 73.8 |
| idle boost_pct (≤ 5) | 2.85 | 2.90 | 2.69 | 3.05 | 3.02 | 2.73 |
| pd current_ua (≤ 2 at fast, 85 C) | **6.99** | 0.58 | 0.63 | 0.003 | 0.042 | 0.015 |
| returnmap crossings (= 1) | 1 | 1 | 1 | 1 | 1 | 1 |
| wake wake_ns, start 0 (≤ 1000) | 682.4 | 682.4 | 682.4 | 682.4 | 682.4 | 682.4 |
| wake wake_ns, start 5 (≤ 1000) | 682.4 | 807.4 | 807.4 | 682.4 | 807.4 | 682.4 |

## 3 What failed, and what was done

- **Power-down at ss, 1.32 V, −20 C: 6.99 µA, all of it from vddb.** With amp_en low the detector's
  tail and MG2 are off, so detb floated and the inverter MG3/MG4 conducted. Fix: XMGd pulls detb to
  vss in power-down. A `signoff sim` of pd at that crossing then gave 0.0014 µA, and at fast, 85 C
  0.62 µA. The first cut's detector had a path of its own there: a pd run at fast, −20 C on commit
  cdd5424 gave 24.6 µA, also from vddb.
- **Boosted differential margin at fast and hot: 47.1 and 45.7 deg.** A0 falls to 56 to 59 dB
  there, and the forced boost lifts the crossover to 90 to 99 MHz. Cc of 0.85 pF in place of 0.72
  gave 51.3 and 50.5 deg (loop bench at both crossings), still short, at the cost of the plain and
  boosted slew everywhere. The case stays as the project row pm_diff_boost_hot (fast corner at
  85 C, both supplies) and stands in signoff/pending with its figure. In operation the boost is on
  for the first 10 to 15 ns of a phase only, and the settling and transfer figures at these
  crossings hold.
- **A0 at fast and hot** (56.1 and 58.7 dB) costs the transfer row most there: 0.205 % at
  ff 1.08 V 85 C against 0.25 %.

## 4 The run on the extracted core

`make crossings` on the working tree of 6cbfd1a, with the ota extracted (the other blocks
schematic) and the benches of that commit (margins from the continuous phase, the wake against a
settled run), measured all 60 runs; its table is build/crossings/table.md. Table 3 gives the
figures as in Table 2. Bold marks a figure past its row's limit, and the figures within a tenth of
the room are named below.

Table 3. Figures at each crossing, extracted ota.

| Figure (row) | ss_1v32_m20c | ff_1v08_85c | ff_1v32_85c | tt_1v08_m20c | ss_1v08_85c_bcs | ff_1v32_m20c_wcs |
|---|---|---|---|---|---|---|
| transfer error_pct (≤ 0.25) | 0.024 | 0.240 | 0.187 | 0.057 | 0.115 | 0.036 |
| transfer power_mw (≤ 2.6) | 0.85 | 0.75 | 1.01 | 0.65 | 0.66 | 0.96 |
| settle error_pct (≤ 0.1) | 0.0068 | 0.0053 | 0.0044 | 0.0094 | 0.0076 | 0.0086 |
| settle boost_ratio_p (≥ 2.5) | 4.30 | 2.70 | 2.68 | 3.24 | **2.03** | 4.31 |
| settle boost_ratio_n (≥ 2.5) | 4.25 | 3.56 | 3.77 | 3.23 | **2.20** | 4.40 |
| settle boost_off_ns (≤ 20) | 12.2 | 14.0 | 15.8 | 10.6 | 12.6 | 14.5 |
| settle o1cs_err_mv (within 1) | **−9.5** | **−8.4** | **−10.1** | **−8.1** | **−8.8** | **−9.1** |
| loop pm_diff_deg (≥ 55) | 74.1 | 66.7 | 66.8 | 73.2 | 70.5 | 75.4 |
| loop pm_cm1_deg (≥ 50) | 90.1 | 85.0 | 81.7 | 89.1 | 88.2 | 81.5 |
| loop pm_cm2_deg (≥ 50) | 59.5 | 65.7 | 61.9 | 63.8 | 76.2 | 53.7 |
| loop pm_diff_boost_deg (≥ 55) | 56.8 | **41.5** | **40.2** | 55.3 | **49.6** | 55.5 |
| loop pm_cm1_boost_deg (≥ 50) | 89.7 | 86.4 | 83.1 | 88.8 | 88.9 | 81.9 |
| loop pm_cm2_boost_deg (≥ 50) | 60.8 | 65.8 | 61.9 | 65.0 | 76.3 | 54.2 |
| loop a0_db (budget 74) | 71.9 | 54.9 | 57.6 | 66.6 | 61.5 | 73.4 |
| idle boost_pct (≤ 5) | 3.91 | 4.25 | 4.91 | 3.66 | 3.63 | 4.67 |
| pd current_ua (≤ 2 at fast, 85 C) | 0.001 | 0.55 | 0.61 | 0.003 | 0.044 | 0.014 |
| returnmap crossings (= 1) | 1 | 1 | 1 | 1 | 1 | 1 |
| wake wake_ns, start 0 (≤ 1000) | 682.4 | 807.4 | 682.4 | 682.4 | 682.4 | 682.4 |
| wake wake_ns, start 5 (≤ 1000) | 807.4 | 807.4 | 807.4 | 807.4 | 807.4 | 682.4 |

What the drawn core and the stricter benches show at the crossings:

- The boosted differential margin misses 55° at both fast and hot crossings (41.5° and 40.2°, the
  row pm_diff_boost_hot) and at ss 1.08 V 85 C with best-case passives (49.6°), and the boost
  ratio misses 2.5 there too (2.03 and 2.20). These stand in signoff/pending
  (pm_diff_boost_hot, crossings) for the next round of the amplifier.
- o1cs sits 8 to 10 mV under the o1 common mode at every crossing, as at the corners (review R23).
- Figures within a tenth of their room: the transfer error at ff 1.08 V 85 C (0.240 % against
  0.25 %, with A0 at 54.9 dB), and there the wake's sample against twice its input (0.233 % and
  0.234 % against 0.25 %, the settled run itself at 0.239 %), so the wake at that crossing rests on
  the transfer's room; boost_pct at ff 1.32 V 85 C (4.91 % against 5 %). Each is a finding of
  review R28 that the next round of the amplifier takes up (A0 of 74 dB at every crossing).
- The wake at ff 1.08 V 85 C, start 0, needs one sample more (807.4 ns) under the settled-run
  test; no crossing needs more than 807.4 ns.

## 5 Second round: the transfer row at ff 85 C

Failure: on the second-round stage the transfer row fails at ff 85 C with best-case passives, at
1.08 V and 1.32 V, for full-scale samples of alternating sign. Cause: A0 is 54 to 55 dB there
(bench loop, extracted ota, release run of 34e6076; budget_a0), and the held output carries a
small part of the previous output, so a full-scale sample after one of the other sign misses twice
its input by more than any sample of the transfer bench's staircase, which never takes that step; `make crossings` runs the same staircase and was
not rerun on the second round. Fix: none yet; the case stands in signoff/pending (crossings) until
the amplifier's A0 is raised towards its 74 dB budget.
