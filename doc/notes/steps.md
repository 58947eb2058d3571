# Notes: settling over output step size

The settle bench steps the differential input of the stage from −full_scale to +full_scale and back
(full_scale 0.15 V), so each amplify phase ends on an output 8 × full_scale, 1.2 V, away from the
last. The boost is meant for that full-scale step, but it also fires on small steps on the drawn
core (design review, R27), where its late end can disturb an output that has already settled.
`make steps` runs the same deck over a range of steps and holds every step to the settling row and
to boost_off. It runs outside CI.

## 1 Runs

scripts/steps.py runs `signoff sim crossings/furrow-slew-crossings.toml settle --samples 0` once
for each corner and step, with `--at full_scale=STEP/8`. signoff sets the deck's own full_scale
from that option, so the sweep needs no copy of the deck. The crossings configuration includes the
stage's own and adds the crossing ff_1v32_85c, so one configuration holds all four corners. Every
run is the whole settle deck (long, plain, forced and normal runs), because the deck has no switch
that runs the normal run alone and its settling error needs the long run. The ota is its extracted
layout unless `--schematic` is given, and the table names the netlists that signoff reports.

Table 1 gives the sweep that `make steps` runs.

| Setting | Values |
|---|---|
| Corners | typ, slow_cold, fast, ff_1v32_85c (ff, 1.32 V, 85 C, best-case passives) |
| Output steps (V) | 0.05, 0.1, 0.2, 0.3, 0.6, 0.9, 1.2 |
| full_scale (V) | the step over 8 |
| Runs at a time | JOBS (4), one ngspice thread each |

The 28 runs write to build/steps/runs/CORNER/STEP, signoff's output for each to build/steps/logs,
and the table to build/steps/table.md. A run at typ took about 95 s on one thread, so the whole
sweep takes about 45 minutes of CPU time. `--corner` and `--step` (each repeatable) choose a part
of the sweep, for example `python3 scripts/steps.py --corner typ --step 0.1 --step 1.2 --jobs 2`.

## 2 Table

Each corner and step gives two table rows, one a polarity. The deck's periods 2 and 3 amplify −FS
and +FS samples, so the output falls in period 2 and rises in period 3. Of the deck's printed
figures, only the end-of-phase errors e2 and e3 are read in both periods. The boost's timing
(boost_on_ns, boost_off_ns) and the waveform record are taken in period 3 alone, so the falling
rows carry no boost or overshoot figure. Table 2 describes the columns.

| Column | Source | Limit |
|---|---|---|
| Error (%) | e2 (falling) or e3 (rising): end-of-phase output against the long run's, % of 1.2 V | row settling, at most 0.1 % |
| Boost on (ns) | boost_on_ns: φ2 start to half the forced run's dynamic current ("never" for 9999) | none |
| Boost off (ns) | boost_off_ns: last instant at which a dynamic source carries over 1 % of the tail | row boost_off, at most 20 ns |
| Overshoot (mV) | largest excursion of outp − outn past final3 in the step's direction, from the φ2 start to the end of the settling band (441.7 to 498.7 ns, read from the deck as run) | none |
| Status | met, missed with the figure and its limit, or not measured with the reason | |

The limits are read from the rows settling and boost_off of the configuration, so a changed row
changes the table. The script checks that the long run's two outputs differ by the step asked for
(within 2 %), so a full_scale that did not reach the deck cannot pass. It exits 1 and names each
row when any error or boost_off lies past its limit, or when a run gave no measurement (signoff
exiting with a status other than 0 or 1, a missing log or waveform, or a figure that is no number).

## 3 Results

The full sweep has not been run on the second-round stage. Table 3 gives a run at typ of three
steps, `python3 scripts/steps.py --corner typ --step 0.05 --step 0.1 --step 0.3 --jobs 2` on the
working tree of 34e6076 (the last design), with the ota extracted and bias, phdrv and tg schematic.

| Corner | Step (V) | Polarity | Error (%) | Boost on (ns) | Boost off (ns) | Overshoot (mV) | Status |
|---|---|---|---|---|---|---|---|
| typ | 0.05 | falling | 0.000373 | – | – | – | met |
| typ | 0.05 | rising | 0.001271 | never | – | 0.00 | met |
| typ | 0.1 | falling | 0.0000275 | – | – | – | met |
| typ | 0.1 | rising | 0.001951 | never | – | 0.00 | met |
| typ | 0.3 | falling | 0.003108 | – | – | – | met |
| typ | 0.3 | rising | 0.002592 | 4.8 | 18.0 | 0.66 | met |

The small steps no longer fire the boost: with o1cs within 1 mV of the o1 common mode the detector
sits 5.7 mV from its trip at rest (doc/notes/boost-detector.md, section 4). The 0.3 V step fires it
4.8 ns into phase 2 and it ends at 18.0 ns, 2 ns inside boost_off. The first round's run at typ
(commit a5face8) fired the boost on a 0.1 V step at 14.1 ns and ended it at 21.6 ns, past boost_off.
The corners slow_cold, fast and ff 1.32 V 85 C, and the steps from 0.6 V up, remain to be run.
