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
