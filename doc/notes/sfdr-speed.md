# Notes: a shorter sfdr run

The sfdr deck still simulates 8.25 µs (66 periods, the record being periods 2 to 65) with the
[spice] options of the configuration. What changed is the step. ngspice 45's transient takes one
maximum step for the whole run, and the old deck's 0.1 ns held the step at 0.1 ns through the quiet
part of every period, where the truncation error alone would allow far more. The deck now runs with
a maximum step of 1 ns and adds a bench-only source, `Vguard`, connected to nothing, whose
piecewise-linear corners fall every 100 ps in two windows of each period. ngspice never steps
across a breakpoint, so the step stays at or under 100 ps in those windows.

## 1 Windows

Table 1 gives the two windows against the switch timing measured at the slow, slow_cold and fast
corners, from the first movement of a switch's gate to its arrival within 0.1 V of the rail.

| Window (ns into the period) | What happens there | Measured span |
|---|---|---|
| 59.3 to 60.5 | ph1e falls and the p1e switches open, so the stage takes its input | 59.61 to 60.21 ns |
| 119.8 to 120.8 | ph2l falls, the load's top-plate switches open, and the record is read at 120.6 ns | 120.02 to 120.21 ns |

The load's input switch starts to open at 121.03 ns at the earliest, after the second window. A
breakpoint falls on 120.6 ns, so every record instant is a time point of the run. In the new run at
typ the largest step was 44 ps in the first window and 53 ps in the second.

## 2 What the step costs

Table 2 compares short runs of 9 periods (1125 ns) at typ, made with ngspice on the deck that
`signoff sim` wrote for the schematic of commit cdd5424. The iteration count is the better measure,
since other runs shared the machine.

| Maximum step | Guard windows (ns) | Accepted points | Rejected points | Newton iterations | Time (s) |
|---|---|---|---|---|---|
| 0.1 ns | none | 18834 | 2917 | 60489 | 89 |
| 1 ns | none | 10360 | 3182 | 42365 | 56 |
| 1 ns | 59.0 to 61.5 and 119.5 to 121.5 | 11516 | 3051 | 44736 | 62 |
| 1 ns | 59.3 to 60.5 and 119.8 to 120.8 | 10754 | 3078 | 42932 | 60 |
| 2 ns | 59.0 to 61.5 and 119.5 to 121.5 | 11168 | 3065 | 43758 | 68 |

In the full run at typ a period now takes 1140 points against 2065 before. Of these, 990 fall from
55 to 70 ns and from 115 to 125 ns, around the clock edges, where the truncation error already
holds the step to a few picoseconds, so a larger maximum step gains nothing more. Raising the
Newton limit (`itl4=40`) left every count unchanged, so the rejected points come from the
truncation error and not from convergence. The deck already saves only the four load nodes.

The record could start one period earlier. Sample 1 lies within 3 µV of sample 65, which has the
same input phase, and a record of samples 1 to 64 gives 74.339 dBc against 74.344 dBc. That would
save 125 ns of 8250 (1.5 %), but the first instant is given in the bench's post command in the
configuration, so it was left as it is. A record split into pieces that each start from a saved
state would not cut the CPU time, because one deck runs them one after another.

## 3 Accuracy (review R8)

Table 3 lists the runs at typ, all `signoff sim signoff/furrow-slew.toml sfdr --corner typ` on the
schematic of commit cdd5424, each alone in a copy of the tree. The tolerance run used a copy of the
configuration with reltol 1e-5, vntol 0.1 µV and chgtol 1e-17, and a copy of the deck with its
guard corners every 10 ps over 59.0 to 61.5 ns and 119.5 to 121.5 ns and a maximum step of 0.1 ns
elsewhere (largest step in its windows 5.3 ps). Other sessions' runs shared the machine, so the
wall times are approximate.

| Run | Step in the windows | Step elsewhere | sfdr_dbc | Wall time (s) |
|---|---|---|---|---|
| Old deck | ≤ 0.1 ns | ≤ 0.1 ns | 74.344 | 619 |
| New deck | ≤ 0.1 ns | ≤ 1 ns | 74.345 | 384 |
| New deck, tolerances ÷ 10 | ≤ 10 ps | ≤ 0.1 ns | 74.348 | 1450 |

The margin to the 62 dBc limit is 12.3 dB, so 10 % of it is 1.2 dB. The new deck moves the figure
by 0.001 dB against the old deck and by 0.003 dB against the tolerance run. Its 64 record samples
lie within 0.7 µV of the old deck's and within 5.0 µV of the tolerance run's.

Table 4 gives the other corners, each a `signoff sim` run on the same schematic. The old deck's
slow and slow_cold figures come from the CI run of 44c0e66, whose cells differ from cdd5424 in
comments only.

| Corner | Old deck (dBc) | New deck (dBc) | Old deck time (s) | New deck time (s) |
|---|---|---|---|---|
| slow | 61.4 | 61.405 | — | 310 |
| slow_cold | 57.2 | 57.247 | — | 349 |
| fast | 83.070 | 83.040 | 597 | 404 |

## 4 The settle bench's long run

The settle bench's long run (1.55 µs, amplify phases ten times longer) now runs with a maximum step
of 1 ns, with a guard source putting corners every 100 ps around its three reads (897.4, 1544.5 and
1545.3 ns). The plain, forced and normal runs keep a 0.1 ns step throughout. Table 4 gives
`signoff sim signoff/furrow-slew.toml settle --corner typ --samples 0` on the schematic of commit
5444f12, each in its own copy of the tree while other runs shared the machine.

| Run | error_pct | boost_ratio_p | boost_ratio_n | boost_off_ns | Wall time (s) |
|---|---|---|---|---|---|
| 0.1 ns throughout | 0.0023333 | 4.7163 | 4.1097 | 13.297 | about 290 |
| long run at 1 ns, guarded | 0.0023333 | 4.7163 | 4.1097 | 13.297 | 137 |
| tolerances ÷ 10, 0.1 ns throughout | 0.0023250 | 4.7198 | 4.1104 | 13.354 | 354 |

Against the tolerance run, error_pct moves by 0.0000083 % with 0.0977 % of margin to the 0.1 %
limit, and the boost ratio by 0.004 with 2.2 of margin to 2.5.
