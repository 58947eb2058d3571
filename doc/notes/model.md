# model.md  the real-number model and its bench

## 1 What the bench does

Table 1 lists the transistor runs of the command bench `model` (scripts/model_bench.py) at each
corner, on the cells that signoff gives it (the ota extracted, bias, tg and phdrv schematic).

| Run | Deck | Gives |
|---|---|---|
| loop | benches/loop.sp, the loop bench's own deck | a0_db, fc_mhz (fc_dm), fc_boost_mhz (fc_dm_boost), pm_diff_deg |
| plain | model/step.sp, vsw held at vddb, 250 ns | sr_plain_vus (20 to 80 % of the second sample's step), dead_ns |
| offset | model/step.sp, zero input, 250 ns | vos_mv (second sample's output over the gain of 2) |
| settle | model/step.sp, the settle bench's four samples, 502 ns | sr_boost_vus, boost_on_ns, e_th_mv (second sample), eq_ns (third sample's phase 1), the two reads |

The settle run's second sample gives the boosted slew and the boost's timing; its third and fourth
samples (−FS then +FS) give the end-of-phase outputs that the model is held to, read 0.1 ns before
the next stage's early phase falls (373.7 and 498.7 ns). model/settle_tb.sv drives the model with
the same phase edges and input, and the bench prints delta_pct, the larger of the two differences
of the model's and the transistors' errors against 2·vin, in % of 1.2 V.

## 2 Agreement, run of the working tree before the first CI run of the model

Table 2 gives `signoff sim signoff/furrow-slew.toml model --samples 0` on the working tree before
2de6557 (the ota extracted from the drawing of a331c56), four corners; the CI run of 2de6557 gave
the same figures.

| Corner | delta_pct | error, transistors (read2 / read3) | error, model | settle ns, transistors / model |
|---|---|---|---|---|
| typ | 0.0049 | 0.0429 / −0.0520 % | 0.0400 / −0.0471 % | 17.7 / 19.7 |
| slow | 0.0156 | 0.1042 / −0.1106 % | 0.0934 / −0.0951 % | 29.8 / 34.8 |
| slow_cold | 0.0163 | 0.0724 / −0.0799 % | 0.0560 / −0.0713 % | 29.5 / 32.4 |
| fast | 0.0027 | 0.0223 / −0.0328 % | 0.0220 / −0.0301 % | 14.1 / 16.9 |

The model's static error comes from the small-signal loop gain at 1 kHz; the transistors lose more
gain at the ends of the 0.6 V output swing, so the model reads low by up to 0.016 % at slow and
slow_cold. The settling time (information, not a row) reads 2 to 5 ns long in the model: the
transistors overshoot as the dynamic current decays, where the model's boost ends at a threshold.

## 3 Parameters at each corner

Table 3 gives every parameter that the model bench printed at each corner in the CI run of 2de6557
(build/signoff/furrow-slew/spec/model/CORNER/command.log); the model's defaults are the typ column.

| Parameter | typ | slow | slow_cold | fast |
|---|---|---|---|---|
| a0_db | 68.518 | 61.948 | 65.265 | 72.992 |
| fc_mhz | 41.697 | 30.467 | 37.840 | 55.856 |
| fc_boost_mhz | 98.550 | 73.273 | 89.763 | 131.252 |
| sr_plain_vus | 52.562 | 43.708 | 43.063 | 63.648 |
| sr_boost_vus | 201.98 | 118.94 | 111.50 | 266.06 |
| boost_on_ns | 3.8006 | 5.7858 | 5.0051 | 2.8140 |
| e_th_mv | 17.843 | 152.03 | 336.42 | 72.301 |
| dead_ns | 1.8124 | 2.6505 | 2.2061 | 1.2027 |
| eq_ns | 25.791 | 41.035 | 49.974 | 18.515 |
| vos_mv | −0.02130 | −0.00507 | −0.04585 | −0.02440 |

## 4 Failures and fixes

- The boost fired at the amplify edge in the first model run (settle 23.6 ns against 17.7 for the
  transistors). Cause: the phase-2 edge and the model's step loop fell in the same time step, so the
  loop saw the new phase with the previous phase's start time, and the turn-on delay had passed.
  Fix: the loop itself notes the start of each amplify phase and takes its target there.
- With the detector's release read where the dynamic current falls to half its peak (196 mV of
  output error at typ), the model ended the boost early and settled 6 ns late. The release is now
  read where the current falls to a quarter of its peak, the boosted phase settles with the boosted
  crossover (fc_boost_mhz), and two delays of the transistors were added: the amplify edge to the
  output's first move (dead_ns, 1.2 to 2.7 ns) and the slow fall of the output difference under eq
  (eq_ns, 19 to 50 ns), so that each amplify phase starts from the level the transistors start from.
- The first bench rejected the loop run for "gmin stepping failed" lines: gmin stepping fails and
  source stepping then finds the operating point, as in the loop bench under signoff. A failed
  source stepping still voids the run.

## 5 The circuit fault that moves the model

tests/faults/cc_half.patch draws Cc at half its area. `signoff sim` of the loop bench at fast on the
patched tree (layout drawn again): pm_diff 52.3 deg against 55 (row pm_diff fails). The model bench
at typ on the same tree printed fc_mhz 69.2 (41.7 without the slip), fc_boost_mhz 138.8 (98.6),
pm_diff_deg 55.2 and sr_plain_vus 98.3 (52.6): the model carries the moved crossover and slew, and
delta_pct stayed 0.0035 %, because the end-of-phase error is set by the loop gain, not by Cc. The
transistors then ring (settle 23.0 ns against 17.7), which the first-order model does not (16.3 ns).
