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

The full run has not been made yet. Tables 3 and 4 give the script's first runs on commit a5face8,
with 2 samples each (`--bench idle --samples 2` and `--bench loop --samples 2`, `--jobs 2`), the
ota extracted and bias, phdrv and tg schematic.

Table 3. idle at typ, 2 samples.

| Row | Limit | Min | Max | Mean | Sigma | Worst (sample) | Missed |
|---|---|---|---|---|---|---|---|
| boost_iq | ≤ 5 % | 4.012 | 4.116 | 4.064 | 0.0737 | 4.116 (2) | 0 of 2 |
| boost_iq_mismatch | ≤ 5 % | 4.012 | 4.116 | 4.064 | 0.0737 | 4.116 (2) | 0 of 2 |

Table 4. loop at fast, 2 samples.

| Row | Limit | Min | Max | Mean | Sigma | Worst (sample) | Missed |
|---|---|---|---|---|---|---|---|
| pm_diff | ≥ 55 deg | 73.4 | 74.52 | 73.96 | 0.79 | 73.4 (2) | 0 of 2 |
| pm_cm1 | ≥ 50 deg | 78.2 | 78.59 | 78.39 | 0.275 | 78.2 (1) | 0 of 2 |
| pm_cm2 | ≥ 50 deg | 56.01 | 57.96 | 56.98 | 1.38 | 56.01 (2) | 0 of 2 |
| pm_diff_boost | ≥ 55 deg | 50.73 | 53.33 | 52.03 | 1.84 | 50.73 (2) | **2** of 2 |
| pm_cm1_boost | ≥ 50 deg | 78.78 | 79.25 | 79.02 | 0.333 | 78.78 (1) | 0 of 2 |
| pm_cm2_boost | ≥ 50 deg | 56.41 | 58.45 | 57.43 | 1.44 | 56.41 (2) | 0 of 2 |
| pm_diff_mismatch | ≥ 55 deg | 73.4 | 74.52 | 73.96 | 0.79 | 73.4 (2) | 0 of 2 |
| pm_cm1_mismatch | ≥ 50 deg | 78.2 | 78.59 | 78.39 | 0.275 | 78.2 (1) | 0 of 2 |
| pm_cm2_mismatch | ≥ 50 deg | 56.01 | 57.96 | 56.98 | 1.38 | 56.01 (2) | 0 of 2 |

pm_diff_boost_hot was named and not held, since its runs are at 85 C. Both samples miss
pm_diff_boost at fast, a row that signoff/pending already holds for its nominal figure (51.30° in
the CI run of b889f96), so the loop run exited 1.
