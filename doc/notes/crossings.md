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
