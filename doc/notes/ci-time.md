# Notes: CI time of the benches

## 1 Rule

A bench runs with a maximum step of 1 ns, and a source connected to nothing puts a corner every
100 ps around each instant that a figure is read from, so the step stays at or under 100 ps there.
A window that a figure is averaged over keeps the 0.1 ns step unless the record shows that 1 ns
moves nothing, a window is shortened or moved later only where the record shows that this changes
nothing, and no tolerance changes (trtol stays at the 1 that ngspice sets for a deck with XSPICE
devices). Each change is recorded against a tenth of its row's room (the limit less the figure), and
a change that moves a figure by that much or more is not made.

## 2 transfer

The runs of sections 2 to 5 are `signoff sim signoff/furrow-slew.toml BENCH --corner C --samples 0`
(offset with `--samples 3`) on a copy of the tree at commit 605d251 with its drawn core: the ota
extracted, bias, phdrv and tg schematic. "Before" is the deck of 605d251 and "after" the deck as it
stands. Other sessions' runs shared the machine (load average 3 to 7 on 8 cores), so the wall times
are approximate.

Each guard corner costs about four time points, because ngspice starts the step after a breakpoint
at a tenth of the gap to the next one. Corners every 100 ps over a long window therefore cost more
than a plain 0.1 ns step, and the guards cover short windows only. A PULSE source with a zero pulse
width set no breakpoints at all, so the guards are PWL sources.

The transfer run steps up to 1 ns. From E8 on, a guard repeats every period (PWL with `r=0`) with
corners every 100 ps over four windows: 57.0 to 59.0 ns (ph2l falls, the held read at 58.2 ns, ph2
falls), 61.5 to 62.5 ns (the late read), 121.0 to 122.4 ns (the input and ready reads at 121.5 ns,
ph1e falls) and the last 0.4 ns before each clock edge, where the power window E9 to E18 starts and
ends. The largest step in these windows was 53 ps at typ. Between the windows the power window steps
up to 1 ns as well. Table 1 gives the printed figures.

Table 1. transfer, before and after.

| Figure | Corner | Before | After | Change | Tenth of the room |
|---|---|---|---|---|---|
| error_pct (%) | typ | 0.0523666 | 0.0523236 | −0.0000430 | 0.0198 |
| error_pct (%) | slow_cold | 0.0609269 | 0.0609346 | +0.0000077 | 0.0189 |
| power_mw (mW) | typ | 0.7990365 | 0.7990359 | −0.0000006 | 0.180 |
| power_mw (mW) | slow_cold | 0.6024660 | 0.6024595 | −0.0000065 | no row |
| iref_ua (µA) | typ | 10.172443 | 10.172459 | +0.000016 | no row |
| iref_ua (µA) | slow_cold | 10.018372 | 10.018376 | +0.000003 | no row |

The ten held samples moved by at most 1 µV, the late read's worst error by 0.00008 %, and the
fitted gain error by 0.00005 %. Wall time was 272 s before and 227 s after at typ, and 261 s and
216 s at slow_cold. The same two decks in plain ngspice, run side by side at typ, took 265 s and
216 s for 52564 and 38268 accepted time points. 85 % of the points now lie within 5 ns of the
phase edges (0 to 5, 55 to 65 and 120 to 125 ns into each period), where the truncation error
already holds the step far under 100 ps. At the CI run of 2de6557 the four transfer runs took
1452 s, so the bench should save about 240 s there.

## 3 idle

The idle run steps up to 1 ns through the averaging window of 250 to 500 ns too. No figure is read
at a single instant there, and Table 2 shows that the averages and the minimum of vsw do not need
the 0.1 ns step.

Table 2. idle, before and after.

| Figure | Corner | Before | After | Change | Tenth of the room |
|---|---|---|---|---|---|
| boost_pct (%) | typ | 4.01847 | 4.01974 | +0.00128 | 0.098 |
| boost_pct (%) | fast | 4.37317 | 4.37345 | +0.00028 | 0.063 |
| ota_ua (µA) | typ | 586.907 | 586.905 | −0.003 | no row |
| ota_ua (µA) | fast | 639.995 | 639.993 | −0.001 | no row |
| vddb_ua (µA) | typ | 23.5847 | 23.5921 | +0.0074 | no row |
| vddb_ua (µA) | fast | 27.9881 | 27.9898 | +0.0018 | no row |
| vsw_min_v (V) | typ | 0.543765 | 0.543883 | +0.000118 | no row |
| vsw_min_v (V) | fast | 0.541923 | 0.542049 | +0.000127 | no row |

Wall time was 43 s before and 31 to 32 s after at typ, and 42 s and 32 to 33 s at fast. In plain
ngspice at typ the accepted points fell from 8031 to 4204. A window of one period was tried as
well: 250 to 375 ns and 375 to 500 ns gave boost_pct 4.0209 and 4.0203 against 4.0197 for both
periods (plain ngspice, the new deck with two more averages added), so the window stays at two
periods. At the CI run of 2de6557 idle's 24 runs took 1287 s, so the bench should save about
330 s there.

## 4 offset

The offset run steps up to 1 ns, and a guard puts corners every 100 ps from 59.0 to 60.6 ns (ph1e
falls and the stage takes its sample) and from 119.5 ns to the end of the run at 121 ns (ph2l falls,
the read at 120.6 ns, ph2 falls). The largest step in these windows was 52 ps. The row offset_sigma
is missed (4.98 mV over 30 samples in the CI run of 2de6557, against 3 mV), so it has no room, and
Table 3 holds the change against a tenth of the limit, 0.3 mV.

Table 3. offset at typ, three mismatch samples, before and after.

| Figure | Before | After | Change | Tenth of the limit |
|---|---|---|---|---|
| vos_mv, sample 1 | −0.430688 | −0.430628 | +0.000060 | 0.3 |
| vos_mv, sample 2 | −1.689896 | −1.690101 | −0.000206 | 0.3 |
| vos_mv, sample 3 | −7.049170 | −7.049245 | −0.000075 | 0.3 |
| sigma of the three (mV) | 3.514535 | 3.514560 | +0.000025 | 0.3 |

Wall time for the three samples on one core was 31 s before and 23 s after.

## 5 pd

The pd run steps up to 1 ns through the averaging window of 250 to 500 ns, as idle does. signoff
applies the row's temperature of 85 C at both corners. Table 4 gives the printed figures.

Table 4. pd at 85 C, before and after.

| Figure | Corner | Before | After | Change | Tenth of the room |
|---|---|---|---|---|---|
| current_ua (µA) | fast | 0.612878 | 0.612898 | +0.000020 | 0.139 |
| current_ua (µA) | typ | 0.170683 | 0.170744 | +0.000062 | 0.183 |
| vdd_ua (µA) | fast | 0.536874 | 0.536893 | +0.000020 | no row |
| vdd_ua (µA) | typ | 0.149063 | 0.149125 | +0.000062 | no row |
| vddb_ua (µA) | fast | 0.0751310 | 0.0751312 | +0.0000003 | no row |
| vddb_ua (µA) | typ | 0.0214029 | 0.0214031 | +0.0000002 | no row |
| iref_ua (µA) | fast | 0.000873421 | 0.000873422 | +0.000000001 | no row |
| iref_ua (µA) | typ | 0.000216800 | 0.000216801 | +0.000000001 | no row |

Wall time was 29 s before and 15 to 17 s after at fast, and 28 s and 15 to 18 s at typ. In plain
ngspice at typ the accepted points fell from 6537 to 2208.

## 6 settle

The settle runs step up to 1 ns. The long run keeps its own guard around its three reads, and seven
step guards (`stepguard` in benches/env.inc, four single pulses whose corners fall every 100 ps over
1.5 ns) hold the step at 100 ps around the short runs' reads: the phase-2 starts of periods 1 and 3
with det2 before the latter, and the ends of periods 1, 2 and 3. The plain and forced runs hold vsw
from their start, so their slews are read in period 1, the first full-scale step from a settled
output, and they stop at 252 ns in place of 502 ns. In a run held plain all through, the plain slews
of periods 1 and 3 agree within 0.1 % at slow_cold (23.150 and 23.128 V/µs for outp, 19.927 and
19.920 for outn).

One shortcut was tried and dropped: a single run forced through period 1 and held plain from
period 2 on. Its plain slew in period 3 came out 7 % low at slow_cold (21.51 against 23.15 V/µs for
outp), because the forced periods leave the stage's slow nodes away from their plain state, and
boost_ratio_n moved from 2.353 to 2.524, more than a tenth of its room.

Table 5 gives the rows' figures of the deck of 605d251 (before) and of the deck as it stands (after),
each `signoff sim signoff/furrow-slew.toml settle --corner C --samples 0` on the extracted core, the
"before" runs through a copy of the configuration that names the old deck. The room of a row that
is missed (boost_ratio_n at slow_cold) is its distance from the limit.

Table 5. settle, before and after.

| Figure | Corner | Before | After | Change | Tenth of the room |
|---|---|---|---|---|---|
| error_pct (%) | typ | 0.0089167 | 0.0089167 | 0 | 0.0091 |
| error_pct (%) | slow_cold | 0.0079583 | 0.0080250 | +0.0000667 | 0.0092 |
| error_pct (%) | fast | 0.0092000 | 0.0091917 | −0.0000083 | 0.0091 |
| boost_ratio_p | typ | 3.0561 | 3.0661 | +0.0100 | 0.056 |
| boost_ratio_p | slow_cold | 2.6630 | 2.6641 | +0.0011 | 0.016 |
| boost_ratio_p | fast | 3.3060 | 3.3185 | +0.0125 | 0.081 |
| boost_ratio_n | typ | 3.9602 | 3.9770 | +0.0168 | 0.146 |
| boost_ratio_n | slow_cold | 2.3528 | 2.3575 | +0.0047 | 0.015 |
| boost_ratio_n | fast | 4.2973 | 4.3197 | +0.0224 | 0.180 |
| boost_off_ns (ns) | typ | 13.237 | 13.110 | −0.127 | 0.676 |
| boost_off_ns (ns) | slow_cold | 11.605 | 11.195 | −0.410 | 0.840 |
| boost_off_ns (ns) | fast | 11.915 | 11.937 | +0.022 | 0.809 |

The figures with no row moved by as little: the plain slews by 0.4 % or less, the forced ones by
0.2 % or less, boost_on_ns by 0.02 ns, o1cs_err_mv by 0.001 mV. Wall time was 157 to 166 s before
and 97 to 101 s after at the three corners, with other runs sharing the machine.

## 7 wake

The wake run steps up to 1 ns. Pulse trains connected to nothing put a corner every 100 ps over
1.5 ns around every held sample (E_k + 58.2 ns) and every input read (E_k − 3.5 ns), and a step
guard does the same around the release instant. The settled run added in this change (the
correct-output test of doc/notes/benches-cosim.md, section 2) is 320 ns long with the same step
rule. Table 6 compares the held samples of the wake run under the deck of 605d251 and under the
deck as it stands, as their error against twice the input; the wake row's criterion is 0.1 % and
0.25 %, and every change is under 0.005 % of 1.2 V.

Table 6. wake, errors of samples 5 to 8 against twice the input (%), before and after.

| Corner, start | Sample 5 | Sample 6 | Sample 7 | Sample 8 |
|---|---|---|---|---|
| typ 2, before | 0.096908 | 0.042219 | 0.051590 | 0.042616 |
| typ 2, after | 0.096787 | 0.042217 | 0.051575 | 0.042610 |
| slow 2, before | 0.285733 | 0.109019 | 0.112196 | 0.105602 |
| slow 2, after | 0.290077 | 0.108982 | 0.112124 | 0.105544 |
| fast 5, before | 0.119683 | 0.028808 | 0.037198 | 0.026883 |
| fast 5, after | 0.119669 | 0.028806 | 0.037184 | 0.026881 |

Sample 5 at slow start 2 is still settling from the release of hold, so it moves most; it fails
both criteria either way. wake_ns is the same in each pair. A wake run with its settled run takes
115 to 120 s, against 117 to 124 s for the wake run alone before: the step rule pays for the
settled run, and the bench's share of CI stays where it was.

## 8 Not used: trtol for the co-simulating benches

ngspice lowers trtol from 7 to 1 whenever a deck holds an XSPICE device ("Reducing trtol to 1 for
xspice 'A' devices"), so transfer and wake run with a tighter truncation-error control than every
other bench; `set xtrtol=7` keeps it at 7. On the wake run at typ, start 2 (plain ngspice on the
deck that `signoff sim` wrote), it cut the time from 117 s to 86 s with a 0.1 ns step limit and
from 98 s to 56 s with the 1 ns limit, and moved no held sample by more than 0.0002 % of 1.2 V. It
is not used: it raises a tolerance that the runs have today.

## 9 The CI run

.ci/run on a clean clone of b889f96, with shared/ beside it and an empty HOME, took 1955 s on 8
cores, against 2596 s for 7d107c6. Table 7 gives the bench run time of each bench as
scripts/bench_times.py printed it, beside the CI run of 2de6557 where the note "layout wiring"
(section 4) gives it. The planted faults took 394 s more.

Table 7. Bench run time in CI (s).

| Bench | Runs | 2de6557 | b889f96 |
|---|---|---|---|
| wake | 36 | 5968 | 4205 (with the settled runs) |
| sfdr | 4 | 2444 | 2012 |
| settle, furrow-slew | 20 | 4040 | 1986 |
| settle, ota | 4 | | 361 |
| transfer | 4 | 1452 | 848 |
| idle | 24 | 1287 | 750 |
| loop | 14 | | 504 |
| model | 4 | 673 | 416 |
| offset | 30 | | 222 |
| returnmap, pd, flow, seqtb | 7 | | 152 |
| all | | 17084 and 766 | 11095 and 361 |

A second run on a clean clone of 4045466, whose benches differ only in the start of settle's
waveform records, took 2110 s with 11910 s and 463 s of bench run time and gave every figure the
same: the wall time of one run varies by about 8 % on this machine. The 8000 s of bench run time
and the 30 minutes stand unmet in signoff/pending (ci_time). The wake
bench holds 38 % of it: its 36 runs each simulate 1.075 µs of a co-simulated wake, most of whose
time points fall at the clock edges, and the settled run that the correct-output test needs adds
about 20 s a run.

## 10 One step guard

The settle, offset and model decks typed their 100 ps corners out as PWL lists; they now use the
step guard of benches/env.inc, as settle's short runs already did, with each window the same or up
to 0.3 ns wider. `signoff sim` at typ on the working tree after 2dfdaf9 gave settle's and offset's
figures unchanged to the printed digits, and the model bench delta_pct 0.0048846 against 0.0048869
and envelope_db 5.915 against 5.892 (a tenth of the room: 0.0045 % and 0.61 dB). The periodic guards
of transfer (a PWL repeated every period) and wake (pulse trains) stay as they are, since a single
step guard does not repeat.

## 11 Trip sweeps in settle and idle

The trip figures of the boost detector (notes on the boost detector, section 3) come from dc sweeps
after the transients, each of which starts from its own operating point (about 1 s). settle runs
four sweeps and idle two, each trip found on a 1 mV grid and then on a 20 µV grid across that
step. idle reads its phase-2 start at 437.5 ns inside a step guard from 436.9 ns.

Table 8 compares the decks of 36e01e0 (before) and c3fd19b (after) in plain ngspice at typ on the
deck that `signoff sim` wrote, the two decks of each bench run side by side. settle's figures are
unchanged to the eighth digit.

Table 8. settle and idle at typ, before and after.

| Bench or figure | Before | After | Change | Tenth of the room |
|---|---|---|---|---|
| settle, wall time (s) | 97.8 | 101.9 | +4.1 | |
| idle, wall time (s) | 30.9 | 32.5 | +1.6 | |
| idle boost_pct (%) | 4.01974 | 4.02009 | +0.00035 | 0.098 |
| idle vsw_min_v (V) | 0.543883 | 0.543808 | −0.000075 | no row |

The peak dynamic current is read with the idle run's 1 ns step limit. With 0.1 ns the same deck
gave rest_dyn_ua 114.67 µA against 114.69 µA and det_rest_margin_mv −3.2563 against −3.2558 (the
deck of 01b9fd2, typ). Over the 24 idle runs and 24 settle runs of CI, the sweeps
should add about 140 s of bench run time.
