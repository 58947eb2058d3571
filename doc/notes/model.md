# model.md  the real-number model and its bench

## 1 What the bench does

Table 1 lists the transistor runs of the command bench `model` (scripts/model_bench.py) at each
corner, on the cells that signoff gives it (the ota extracted, bias, tg and phdrv schematic).

| Run | Deck | Gives |
|---|---|---|
| loop | benches/loop.sp, the loop bench's own deck | a0_db (the deck's print); fc_mhz (fc_dm_mhz), fc_boost_mhz (fc_dm_boost_mhz) and pm_diff_deg from its loop gain files through scripts/loop_margin.py |
| plain | model/step.sp, vsw held at vddb, 250 ns | sr_plain_vus (20 to 80 % of the second sample's step), dead_ns |
| offset | model/step.sp, zero input, 250 ns | vos_mv (second sample's output over the gain of 2) |
| settle | model/step.sp, the settle bench's four samples, 502 ns | sr_boost_vus, boost_on_ns, boost_release_ns (second sample), eq_ns (third sample's phase 1), the two reads and the two settling envelopes |

The settle run's second sample gives the boosted slew and the boost's timing; its third and fourth
samples (−FS then +FS) give the end-of-phase outputs that the model is held to, read 0.1 ns before
the next stage's early phase falls (373.7 and 498.7 ns). model/settle_tb.sv drives the model with
the same phase edges and input and records its output difference from 180 ns on, which holds the
second sample's amplify phase and both read phases. The model's release level e_th_mv comes from a
first model run (section 6). The bench prints delta_pct, the larger of the two differences of the
model's and the transistors' errors against 2·vin in % of 1.2 V, and envelope_db, the settling
envelope of the model against the transistors' (section 6).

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

The release level e_th_mv of this table is the older reading, the transistors' own error where
their dynamic current last fell under a quarter of its peak. Section 6 gives the present one.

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
- With the release level read as the transistors' error where their dynamic current last fell
  under a quarter of its peak, the envelope row failed on the clean tree at slow_cold (13.3 dB)
  and fast (12.4 dB). That error is ill-conditioned, because the transistors overshoot while the
  boost is still on: it read 17.8 mV at typ, near a zero crossing, and 336 mV at slow_cold. Fix:
  the model ends its boost at the instant the transistors' current falls under 10 % of its peak
  (section 6). The model's equations are unchanged.

## 5 The circuit fault that moves the model

tests/faults/cc_half.patch draws Cc at half its area. `signoff sim` of the loop bench at fast on the
patched tree (layout drawn again): pm_diff 52.3 deg against 55 (row pm_diff fails). The model bench
at typ on the same tree printed fc_mhz 69.2 (41.7 without the slip), fc_boost_mhz 138.8 (98.6),
pm_diff_deg 55.2 and sr_plain_vus 98.3 (52.6): the model carries the moved crossover and slew, and
delta_pct stayed 0.0035 %, because the end-of-phase error is set by the loop gain, not by Cc. The
transistors then ring (settle 23.0 ns against 17.7), which the first-order model does not (16.3 ns).
The settling envelope (section 6) sees the ringing at every corner.

## 6 Settling envelope

The model is also held to how the transistors settle, not only to where they end. For each read
phase, the third sample's (output difference falling to −0.6 V, ending in read2) and the fourth's
(rising to +0.6 V, ending in read3), the bench takes the settling envelope: the largest
|v(t) − v(read)| from 15 ns after the amplify edge to the read (331.7 to 373.7 ns and 456.7 to
498.7 ns), from the transistors' settle run and from the model's own record. It prints each
envelope in mV, the signed ratio 20·log10(model / transistors) of each phase as envelope_read2_db
and envelope_read3_db, and envelope_db, the larger magnitude of the two. The project row
model_envelope holds envelope_db at 12 dB or less at every corner. A record that does not cover a
window, or that steps more than 1 ns inside it, voids the run, as does an envelope of zero.

A settling time to 0.1 % is not used for this row, because it moves in steps of several ns as the
loop's margin moves by a degree. The envelope is continuous in the margin. The model settles with
one pole at the loop's crossover, so the row also reads the second pole: at the design's margin of
72 to 74° the transistors' linear tail is faster than the model's, and with Cc at half its area
(margin 52 to 60°) the transistors ring while the model, at the raised crossover, settles faster
still. The settle_*_ns prints stay as information.

The model's boost ends when its error falls under E_TH_MV. The bench takes the instant at which
the transistors' dynamic current last falls under 10 % of its peak in the second sample
(boost_release_ns), runs the model once with E_TH_MV = 0 so that it stays boosted, and takes
e_th_mv as that run's own error at the same instant. The model's boost then lasts as long as the
transistors'. Table 4 gives the signed ratio of the worse polarity (dB) for three shares of the
peak, from the model run on the transistor records of the bench at the four corners (working tree
after 605d251, step deck with the 0.1 ns step). A quarter fails at slow_cold and a twentieth comes
within 1 dB of the limit at fast, so 10 % was chosen, which leaves the widest room at both ends.

| Share of the peak | typ | slow | slow_cold | fast |
|---|---|---|---|---|
| 25 % | −1.0 | +0.8 | +12.4 | +3.7 |
| 10 % | −6.1 | −3.3 | +8.6 | −7.9 |
| 5 % | −8.9 | −5.6 | +6.6 | −11.2 |

Table 5 gives the envelopes from `signoff sim signoff/furrow-slew.toml model --corner CORNER
--samples 0` at each corner on the working tree after 605d251, with the loop deck that writes its
loop gains for scripts/loop_margin.py and the step deck of section 7 (the ota extracted; bias,
tg and phdrv schematic). The worst corner, slow_cold, leaves 3.6 dB.

| Corner | transistors, read2 / read3 (mV) | model, read2 / read3 (mV) | read2 / read3 (dB) | envelope_db | e_th_mv |
|---|---|---|---|---|---|
| typ | 6.40 / 7.64 | 3.88 / 3.88 | −4.35 / −5.89 | 5.89 | 15.3 |
| slow | 47.7 / 49.5 | 33.1 / 33.1 | −3.19 / −3.51 | 3.51 | 64.5 |
| slow_cold | 16.8 / 18.3 | 44.0 / 44.0 | +8.36 / +7.60 | 8.36 | 174.0 |
| fast | 1.02 / 0.553 | 0.424 / 0.424 | −7.61 / −2.31 | 7.61 | 3.60 |

Table 6 gives the same bench on a copy of that tree with tests/faults/cc_half.patch applied and
the core drawn again (`make rtl layout` in the copy). The model's envelope falls 24 to 59 dB under
the transistors' at every corner, so the fault's second entry fails model_envelope at all four, by
12 dB at slow and by 47 dB at fast; delta_pct stays within 0.0130 %.

| Corner | pm_diff_deg | fc_mhz | transistors, read2 / read3 (mV) | model, read2 / read3 (mV) | read2 / read3 (dB) | envelope_db |
|---|---|---|---|---|---|---|
| typ | 55.2 | 69.0 | 25.8 / 28.2 | 0.297 / 0.297 | −38.8 / −39.5 | 39.5 |
| slow | 58.3 | 49.6 | 51.4 / 55.1 | 3.44 / 3.44 | −23.5 / −24.1 | 24.1 |
| slow_cold | 60.1 | 62.0 | 32.7 / 35.5 | 1.96 / 1.96 | −24.4 / −25.2 | 25.2 |
| fast | 52.3 | 94.5 | 10.9 / 13.1 | 0.0140 / 0.0140 | −57.8 / −59.4 | 59.4 |

## 7 Time step of the step runs

The three transients of model/step.sp step up to 1 ns. A PWL source connected to nothing puts a
corner every 100 ps from 0.5 ns before to 0.5 ns after each instant that a figure is read at
(191.7, 248.7, 260, 290, 331.7, 373.7, 456.7 and 498.7 ns), so the step stays at or under 100 ps
there. The runs keep their lengths, and the deck keeps its tolerances. Corners every 100 ps cost
more than a 100 ps step limit, because the simulator restarts with a tenth of the gap after each
one (about 45 time points a ns against 10 in a test deck), so they are held only around fixed
instants. The crossings (slews, dead time, the boost's turn-on and release, the settling times)
are interpolated between time points, and the boost's rest level is its median on an even 0.1 ns
grid.

Table 7 gives every printed figure before (0.1 ns step throughout) and after, from `signoff sim
signoff/furrow-slew.toml model --corner CORNER --samples 0` on two copies of the working tree after
605d251 that differ only in model/step.sp (the earlier loop deck, which printed its own margins;
the ota extracted), each pair run side by side. Both rows move by far less than a tenth of their
room: delta_pct by 0.00016 % against 0.005 %, envelope_db by 0.23 dB against 1.2 dB.

| Figure | typ before | typ after | slow_cold before | slow_cold after | largest change |
|---|---|---|---|---|---|
| delta_pct | 0.0049163 | 0.0048871 | 0.016470 | 0.016306 | 0.00016 % (row: 0.05 %) |
| envelope_db | 6.138 | 5.974 | 8.550 | 8.321 | 0.23 dB (row: 12 dB) |
| a0_db, fc_mhz, fc_boost_mhz, pm_diff_deg | from the loop run | same | from the loop run | same | none |
| sr_plain_vus | 52.562 | 52.391 | 43.063 | 43.011 | 0.33 % |
| sr_boost_vus | 201.98 | 201.89 | 111.50 | 111.53 | 0.05 % |
| dead_ns | 1.8124 | 1.8072 | 2.2061 | 2.2031 | 5 ps |
| eq_ns | 25.791 | 25.776 | 49.974 | 49.954 | 20 ps |
| boost_on_ns | 3.7987 | 3.7978 | 4.9962 | 4.9945 | 2 ps |
| boost_release_ns | 9.7553 | 9.7566 | 9.1970 | 9.1985 | 2 ps |
| vos_mv | −0.021299 | −0.021407 | −0.045850 | −0.044842 | 1.0 µV |
| e_th_mv | 15.199 | 15.204 | 174.15 | 173.94 | 0.21 mV (0.12 %) |
| error_read2_transistor_pct | 0.042882 | 0.042872 | 0.072351 | 0.072355 | 0.00001 % |
| error_read2_model_pct | 0.040032 | 0.040014 | 0.055881 | 0.056049 | 0.00017 % |
| error_read3_transistor_pct | −0.052042 | −0.052031 | −0.079851 | −0.079837 | 0.00001 % |
| error_read3_model_pct | −0.047126 | −0.047144 | −0.071145 | −0.070977 | 0.00017 % |
| envelope_read2_transistor_mv | 6.5704 | 6.4026 | 16.371 | 16.801 | 2.6 % |
| envelope_read2_model_mv | 3.8391 | 3.8434 | 43.809 | 43.792 | 0.11 % |
| envelope_read2_db | −4.667 | −4.433 | +8.550 | +8.321 | 0.23 dB |
| envelope_read3_transistor_mv | 7.7807 | 7.6437 | 17.949 | 18.331 | 2.1 % |
| envelope_read3_model_mv | 3.8382 | 3.8425 | 43.779 | 43.763 | 0.11 % |
| envelope_read3_db | −6.138 | −5.974 | +7.744 | +7.558 | 0.19 dB |
| settle_transistor_ns | 17.754 | 17.608 | 29.537 | 29.400 | 0.15 ns |
| settle_model_ns | 19.438 | 19.442 | 30.122 | 30.120 | 4 ps |

Table 8 gives the wall time of the same runs. The step runs take a third less. The loop run, which
the change does not touch, takes most of the rest (100 s at typ, 26 s at slow_cold).

| Corner | bench, before / after (s) | step runs, before / after (s) | time points, before / after |
|---|---|---|---|
| typ | 181.7 / 160.7 | 79.0 / 54.1 | 15721 / 8510 |
| slow_cold | 110.6 / 84.9 | 81.9 / 55.9 | 15560 / 8291 |

## 8 Envelope of the second-round stage

The second-round stage (34e6076) misses the envelope row at three corners: 21.1 dB at fast,
15.8 dB at typ and 13.1 dB at slow against 12 dB, with 6.5 dB at slow_cold (`signoff run
--release` on 34e6076). The end-of-phase agreement holds (0.018 to 0.043 %). Table 5 gives the
typ run's two waveforms of the rising step in period 3 (model bench, extracted ota), as output
difference in V against time into phase 2; both settle to about 0.599 V.

| Time into phase 2 | Transistors | Model |
|---|---|---|
| 6.3 ns | 0.248 | 0.328 |
| 8.3 ns | 0.519 | 0.484 |
| 10.3 ns | 0.597 | 0.550 |
| 12.3 ns | 0.603 | 0.578 |
| 15.0 ns | 0.601 | 0.590 |
| 16.3 ns | 0.600 | 0.593 |

The transistors slew faster once the boost is on, overshoot by about 4 mV near 12 ns and are within
1.6 mV of their final value from 15 ns on. The model has no overshoot: its boost ends at its e_th
(13.8 mV at typ, the model's own error at the transistors' release instant), and from there it
settles with the plain loop's time constant (4.2 ns at 37.6 MHz), which leaves 9.2 mV at 15 ns. A
model that carries the boosted loop's second-order response, or releases on the transistors' own
error, is the next step; the row stands in signoff/pending until then.
