# Notes: mismatch samples against every row

CI holds the stage's mismatch with fixed seeds in a few rows: settle with 8 samples at typ and
fast, idle with 20 at typ and loop with 8 at fast (the project rows *_mismatch). Those seeds are 1
to N, and "Kit and tool notes" (Seen in the drawn core's review) records rows that the same design
failed in seeds beyond them. `make mismatch` runs 30 samples of
each of these benches and holds every sample against every row of the configuration that reads the
bench, including the rows that CI holds at the nominal corner alone (boost_ratio_p, boost_off,
pm_diff_boost and the like). It runs outside CI.

## 1 Runs

scripts/mismatch.py runs `signoff sim signoff/furrow-slew.toml BENCH --corner CORNER --samples 30`
for each bench and corner of Table 1, with the seeds that signoff gives (1 to 30). The runs go one
after another, each with `-j JOBS` (4), because a settle run holds most of the samples and would
otherwise leave the other runs' cores idle. signoff also runs each bench's nominal and, for loop,
the two runs at 85 C of pm_diff_boost_hot.

Table 1 lists the runs and their folders.

| Bench | Corner | Samples | Folder |
|---|---|---|---|
| settle | typ | 30 | build/mismatch/settle_typ |
| settle | fast | 30 | build/mismatch/settle_fast |
| idle | typ | 30 | build/mismatch/idle_typ |
| loop | fast | 30 | build/mismatch/loop_fast |

signoff's output for each run goes to build/mismatch/BENCH_CORNER.log and the tables to
build/mismatch/table.md. `--bench` (repeatable) and `--samples` choose a part, for example
`python3 scripts/mismatch.py --bench idle --samples 2 --jobs 2`.

## 2 Table

Each run gives one table, with a line for every row of signoff/furrow-slew.toml and its locked
limits whose figure comes from the bench and whose corners include the run's. Each sample's value
for a row is the worst that the sample printed under the row's figure, as signoff judges it. Table 2
describes the columns.

| Column | Meaning |
|---|---|
| Limit | the row's min, max or both |
| Min, Max, Mean, Sigma | over the samples' values (sigma with N − 1, as signoff prints it) |
| Worst (sample) | the value nearest to or furthest past the limit, and its seed |
| Missed | samples past the limit, of all samples |

A row whose corners leave out the run's corner, or that sets its own conditions (at), is named
under the table and not held. A row with a statistic is judged on that statistic over the samples,
and a stretch row is printed without gating. The script exits 1 when any sample misses a row, and
when a run gives no measurement (signoff exiting with a status other than 0 or 1, a sample folder
missing, or a figure missing or no number in any sample).

## 3 Results

The full run has not been completed on the second-round stage. One run was started on commit
ca2bd1b (the second-round schematic, drawn and extracted, before the steering pair went to 0.5 um
in 34e6076) with `--jobs 3` beside a `signoff run`. It finished settle at typ with 30 samples and
finished 8 of the 30 samples of settle at fast before it was stopped to free the machine for the
release runs; idle and loop were not run. Table 3 gives the figures that it read from the samples'
logs (extracted ota; bias, phdrv and tg schematic).

Table 3. settle, second-round stage at ca2bd1b.

| Figure | Row limit | typ, 30 samples and nominal: min to max | typ: mean, sigma | fast, 8 samples and nominal: min to max |
|---|---|---|---|---|
| error_pct | at most 0.1 | 0.0035 to 0.0128 | 0.0098, 0.0020 | 0.0091 to 0.0140 |
| boost_ratio_p | at least 2.5 | 2.95 to 3.91 | 3.56, 0.32 | 3.15 to 4.02 |
| boost_ratio_n | at least 2.5 | 3.13 to 3.69 | 3.45, 0.12 | 3.24 to 3.71 |
| boost_off_ns | at most 20 | 15.2 to 18.7 | 16.7, 0.74 | 14.0 to 16.0 |
| o1cs_err_mv | within ±1 (nominal corners) | 0.21 to 1.02 | 0.55, 0.23 | 0.34 to 1.03 |
| det_trip_mv | none | 13.2 to 38.3 | 26.1, 6.4 | 13.0 to 32.4 |
| det_slew_margin_mv | 3 sigma above 0 | 52.0 to 113.7 | 85.8, 15.1 | 68.6 to 107.6 |

Every sample met the settling row, the boost ratios and boost_off, and the boost fired in every
sample (the first round lost it in one sample at typ and one at fast). The slewing margin's mean
less three sigma is 40.5 mV at typ. o1cs stays within 1 mV of the o1 common mode in 29 of the 30
samples at typ (1.02 mV in the other) and in 8 of the 9 runs at fast; its row holds the nominal corners
only. boost_off reaches 18.7 ns, 1.3 ns inside its
row. The 30-sample runs of idle and loop, and settle at fast, remain to be made on the last design.
