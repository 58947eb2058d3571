# Boost detector: resting tripped, then firing too weakly and too late

## 1 The first detector

Schematic, typ, bench settle (scratch copy with the normal run only, and the full deck), 2026-12-24.

The detector (M29 to M33) compares the current of M30+M31 (gates o1p, o1n) with M times that of
M29 (gate at the sensed o1 common mode). The o1 differential swing it must see is small in this
port: the class-AB stage delivers the slewing current with about ±50 mV on each o1, while a
full-scale static output already holds about ±12 to ±18 mV there (stage-2 gain ~16 to 25).

1. **Tripped at rest.** M29's gate tied to vo1ref at DC; CMFB1 holds the o1 common mode 40 mV
   away from vo1ref, which the weak-inversion detector reads as a full trip (det at 0.01 V).
   Fix: o1cs, M29's gate, is refreshed to the o1 average by two switches on eq in every phase 1
   and follows the common mode through 54 fF capacitors in phase 2; the ~9 MΩ tie to vo1ref only
   sets DC.
2. **Threshold eaten by DIBL.** With M = 2.2 and L = 0.13 µm, the drain voltages of M29 (~0.6 V)
   and M30/M31 (det) differ; the resting det sat at 0.6 to 0.8 V and barely moved when slewing.
   Fix: cascodes (gate vbnc) under both branches: det rests near 1 V and falls past 0.6 V at about
   30 to 35 mV of o1 DM/2. These cascodes are no longer in the netlist (section 2).
3. **Too little swing through Cb.** det moved 0.3 V; through Cb that left vsw above 1.05 V and
   the switches off: boosted and plain slew were equal. Fix: a PMOS common-source stage and an
   inverter between det and Cb (both at a rail at rest, no static current), and M = 2.4 so the
   resting det keeps clear of the stage's threshold (with M = 2.2 the static full-scale o1 swing
   held the boost on through the whole phase). The output stage went to L = 0.25 µm for more
   stage-2 gain (smaller static o1 swing).

Result (bench settle, typ, schematic): the boost fires about 4.5 ns into phase 2 and is off 17 ns
into it (boost_off_ns = 17.1, budget 20); error_pct = 0.0023; but the slew over each output's window
(vcm to vcm ± 0.2 V) is 82.5 and 87.1 V/µs against 66.2 and 62.8 V/µs with vsw held at vddb:
boost_ratio_p = 1.25, boost_ratio_n = 1.39, against the project rows' 2.5. The boost comes after
most of that window. In the CI run of 44c0e66 (after the read instant moved before ph2n falls, and a
1 GΩ shunt in the deck) the ratios are 1.18 / 1.30 at typ, 1.04 / 1.00 at slow, 1.00 / 1.00 at
slow_cold (the boost never fires) and 1.44 / 3.30 at fast. These figures were the rows' record until
the detector of section 2 replaced this one.

## 2 The detector now

The detector in cells/ota.spice keeps the refreshed o1cs of item 1 and, between det and Cb, the PMOS
common-source stage (now 4/0.5 µm on a 1 µA load) and inverter of item 3. It has no cascodes. M29,
M30 and M31 are 8/0.5 µm devices in weak inversion on one shared tail (XMDT, 24 µA since the core
was drawn), and their drains go straight to the mirror M32:M33 (2/0.5 and 5.7/0.5 µm, M = 2.85). The
notes on the boost window (sections 1, 2, 6 and 7) give the runs that led there. Cascodes under the
larger detector devices tried there left the sensing devices no room, and the boost never fired.

Table 1 gives the two boost-ratio rows as they stand: met on the schematic, and pending in
signoff/pending on the extracted core only. The extracted figures are from the CI run of 2de6557,
and the schematic figures are those that signoff/pending states.

| Row (limit) | Schematic | Extracted core |
|---|---|---|
| boost_ratio_p (≥ 2.5) | met, 3.37 | 2.49 at slow, pending |
| boost_ratio_n (≥ 2.5) | met, 3.56 | 2.35 at slow_cold, pending |

On the extracted core the ratios are lost to the wiring of o1p and o1n; the four layout attempts
are recorded in the notes on the drawn wiring, section 3.

## 3 Trip margins

The detector trips when det2 falls through half of vddb. Its margins are read at the end of the
settle and idle runs from dc sweeps of the same sample, in which bench sources drive o1p, o1n and
o1cs through resistors held at 1 POhm during the transients, so the trip is that of the core's own
detector and gain stage. The dynamic current is read through the nominal copies of XMT, XMW1 and
XMW2 that the settle bench already uses, because the extracted core numbers its devices anew.

The rest margin is taken on o1cs, M29's gate, because a detector tripped at rest has no o1 DM at
which it trips (its excess current is even in the DM), while an o1cs level at which it trips exists
on either side of the trip. It is read at the phase-2 start, as ph2 begins to rise and after eq has
released o1 and o1cs, so it includes the refresh error of o1cs and the o1 DM that the stage
develops in the non-overlap. It is a rest figure at zero input only: in settle a full-scale sample
already drives o1 DM to about 30 mV before ph2 rises, and the detector is meant to trip there, so
settle reads the threshold and the slewing margin alone (from 128ad03 on).

Table 2 defines the figures.

| Figure | Bench | Definition |
|---|---|---|
| det_rest_margin_mv | idle (settle before 128ad03) | o1cs at the phase-2 start (441.5 ns in settle, 437.5 ns in idle) less the o1cs level at which the detector trips, with o1p and o1n held at their phase-2 start levels (positive when not tripped) |
| det_trip_mv | settle | o1 DM/2 at which the detector trips, swept out from zero on the side of the step's slew with o1cs at the o1 common mode of the phase-2 start (zero for a detector tripped at zero drive) |
| det_slew_margin_mv | settle | peak o1 DM/2 of the plain run's step (vsw held at vddb) less det_trip_mv (positive when the slew exceeds the threshold) |
| rest_dyn_ua | idle | peak current of XMW1 plus XMW2 from 250 to 500 ns at zero input |
| rest_dyn_pct | idle | rest_dyn_ua as a share of the tail current, averaged over the same window |

Table 3 gives the figures on the extracted core (ota drawn, bias, phdrv and tg schematic), from
`signoff sim signoff/furrow-slew.toml settle` and `... idle` on c3fd19b, at each corner with
`--samples 0` and at typ with `--samples 2`. A sample number is a draw of its own bench, so the
settle and idle samples are not the same devices.

| Figure | typ | slow | slow_cold | fast | typ sample 1 | typ sample 2 |
|---|---|---|---|---|---|---|
| settle det_rest_margin_mv | −4.85 | −4.10 | −5.31 | −6.76 | −7.40 | −5.31 |
| settle det_trip_mv | 26.77 | 26.89 | 22.17 | 24.66 | 20.39 | 28.87 |
| settle det_slew_margin_mv | 50.48 | 36.09 | 39.79 | 57.27 | 38.39 | 52.29 |
| settle o1cs_err_mv | −9.02 | −7.84 | −7.62 | −10.25 | −8.88 | −9.06 |
| idle det_rest_margin_mv | −3.40 | −2.67 | −2.35 | −5.18 | −8.10 | −4.31 |
| idle rest_dyn_ua | 114.7 | 12.4 | 14.2 | 157.2 | 96.3 | 137.8 |
| idle rest_dyn_pct | 261 | 30 | 37 | 334 | 226 | 294 |

The detector is tripped at rest in every run. After eq releases, o1cs sits 7.6 to 10.3 mV under
the o1 common mode, while at zero o1 DM the detector trips once o1cs is about 6 mV under it (idle,
typ). In settle the step follows within 2 ns, before det has fallen to its trip level, so the boost
fires on the step. At zero input it fires in every amplify phase. The boost_iq row does not see
this, since boost_pct, an average over the period, stays at 3.4 to 4.4 % in the same idle runs
against its 5 %.

## 4 Second round

In the second-round drawing (5b3f0f5 on, mirrored rows) o1cs no longer runs beside eq: its
extracted coupling to eq fell from 2.7 fF against 0.6 fF to eqb, to below 1 fF either way, and
o1cs sits within 0.7 mV of the o1 common mode at the four corners (settle, extracted ota). Table 4
gives the figures on the working tree of 5b3f0f5 (typ, `--samples 0`), against Table 3's.

| Figure | Table 3, typ | Second round, typ |
|---|---|---|
| settle o1cs_err_mv | −9.02 | +0.44 |
| settle det_trip_mv | 26.77 | 26.42 |
| settle det_slew_margin_mv | 50.48 | 89.59 |
| idle det_rest_margin_mv | −3.40 | +5.72 |
| idle rest_dyn_pct | 261 | 0.0008 |
| idle boost_pct | 4.02 | 1.77 |

At zero input the boost no longer fires, and a 0.05 V or 0.1 V step does not fire it at typ (make
steps on the working tree of 34e6076, doc/notes/steps.md).

