# Review table

The findings of the plan's design review ("furrow-slew: design review of the plan", R1 to R12) and
of a second review of the plan (S1, S2), each with the test or run that answers it and its result.
Figures come from the schematic (first-cut transistors) at the corner named, from the runs named;
nothing here is extracted yet. "Open" means the run exists and the figure misses, or the part is
not built; every open item is in signoff/pending.

| # | Finding | Test or run | Result |
|---|---|---|---|
| R1 | TGs barely conduct at mid-rail at slow_cold | bench tg, all corners (`signoff sim ... tg --corner C`) | Met with a plain TG: NMOS L = 0.35 µm (lowest threshold of a short device), PMOS 0.13 µm. φ2 switch Ron 615 Ω mid-rail / 869 Ω worst over the swing at slow_cold (≤ 1 kΩ); input switch 777 Ω (≤ 2 kΩ); spread 46 and 57 Ω at typ (≤ 100). eq switch resized to 3/0.35 + 4/0.13 µm (3.7 kΩ at slow_cold by the tg-bench method, ≤ 5 kΩ). docs/notes/switches.md |
| R2 | A tail-only boost injects common mode into o1 | bench settle: o1cm_peak_mv, slew_p_vus, slew_n_vus | Built: cascode-stage boost (steering pair, 1/4 of the input pair) on the same vsw; sinks 160 µA ≥ I_tail + I_dyn; M29's gate follows the sensed o1 common mode. o1cm_peak_mv 24.9 at typ, 24.5 at slow, 20.7 at slow_cold, 22.6 at fast (≤ 50; CI run of 44c0e66). The boost is weak: see S1 |
| R3 | Boost turn-off not bounded | bench settle: boost_off_ns; bench loop: pm_diff_boost_deg | vsw restored in every φ1 (eq) and by a slow pull-up. boost_off_ns 18.0 at typ, 16.6 at slow, 19.4 at fast (≤ 20; the boost does not fire at slow_cold). pm_diff_boost_deg 65.3 at typ (≥ 45) |
| R4 | Wake from rail states erased before the loops run | bench wake: o1p_rel, o1n_rel, vsw_rel, starts 0 to 8 | Forcing by kit switches until the φ2 start after hold falls; at release o1 nodes read 1.13 to 1.19 V (forced high) and 0.02 to 0.05 V (low), vsw 0.0002 or 1.2 V; wake_ns 682.4 for all nine starts at typ (and at slow_cold, start 4). The planted fault "Cb shorted" is caught by single_state (R5) |
| R5 | The return map could not see the boost loop | scripts/returnmap.py and its tests; bench returnmap | Loops o1_cm and o1_dm broken at o1p/o1n (split of the drivers XMC1, XMPC), cm1 at cm1o→cm1i, cm2 at senp/senn; each swept up and down, failing on hysteresis, a jump or non-convergence. Tests: latch 3, buffer 1, garbled sweep fails, hidden latch fails on hysteresis. crossings = 1 for every loop at every corner; at slow_cold only after a 1 GΩ shunt on every node of the bench (the o1_cm and cm1 sweeps had fallen back to ngspice's transient operating point, which the tool refuses). Planted fault boost_loop_unbroken (Cb shorted): at typ every loop still has one crossing (the differential boost adds no common mode), but at slow the cm1 loop's up and down sweeps hold different states (19.7 mV apart at x = 0.511 V, and a fresh re-sweep lands on the other one): the tool reports 2 states and single_state fails, so the fault is caught |
| R6 | Power-down counted the reference pin; leakage rule backwards | bench pd: current_ua, iref_ua | iref pulled to vdd and cut from its diode in power-down. current_ua 0.67 at fast, 85 C (≤ 2), iref_ua 0.0009. A replica branch of the vcmi generator conducted 20 µA in power-down (gate on vss); fixed, its gate is on the enable |
| R7 | Wake schedule missed its own budget | bench wake, en_phase 0 and 1 | Sequencer: sync at edges 1 to 2, bias_en 2, amp_en and hold 3, hold released 5, ready 8. wake_ns 682.4 (en after an edge) and 559.4 (before) at typ (≤ 800); in the CI run of 44c0e66, 682.4 at every corner and start but slow start 5, 807.4 (≤ 1000; over the 800 ns target) |
| R8 | Simulator error near the figures | [spice] options (gear, reltol 1e-4, vntol 1 µV, chgtol 1e-16), 0.1 ns steps; samples read on the load; one recorded run of settle and sfdr at typ with reltol 1e-5, vntol 0.1 µV, chgtol 1e-17 (`signoff sim` with a copy of the configuration whose only change is [spice] options, 2026-12-24) | settle error_pct 0.003025 % both ways (no change; boost_ratio_p 1.183 against 1.185); sfdr_dbc 74.348 against 74.344 dBc: each figure moves by far less than 10 % of its margin |
| R9 | Two NMOS cascodes, one bias line | bench loop: a0_db; bias vbnc2 | vbnc2 added. a0_db 74.5 at typ, 67.8 at slow, 68.6 at slow_cold, 78.7 at fast: below the 74 dB budget at the slow corners (transfer row still to be read there) |
| R10 | CI run time | .ci/run prints each bench's time (scripts/bench_times.py) | 1271 s in all on 8 cores for the CI run of 44c0e66 (7473 s of bench run time; sfdr 583 s and transfer 222 s the longest single runs); within 30 minutes |
| R11 | Gain budget arithmetic | bench loop: a0_db | As R9 |
| R12 | Loop bench operating point | bench loop: tail_vsd_mv, o1cm_mv | 1 GΩ from each summing node to vcmi. tail_vsd_mv 215, o1cm_mv 568 at typ; 215 and 617 at slow_cold |
| S1 | A boost that never turns on passes every row | project rows boost_ratio_p/n (settle: boosted slew over the slew with vsw held at vddb, ≥ 2.5, every corner) | The case holds: at slow_cold the boost never fires (ratio 1.00) and the settling row is met all the same (0.0004 %). CI run of 44c0e66: 1.18 / 1.30 at typ, 1.04 / 1.00 at slow, 1.44 / 3.30 at fast. Open, with three recorded attempts (docs/notes/boost-detector.md) |
| S2 | If the clock stops when en falls, the stage stays powered | tests/test_wake_seq.py (Icarus): en falling with the clock stopped | Fixed: en low clears every flop of wake_seq asynchronously; only en's rise is synchronized. The test passes; the analog pd bench does not co-simulate the sequencer |
