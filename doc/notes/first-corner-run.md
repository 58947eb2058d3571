# First runs at the corners: three failures and their fixes

Schematic, `signoff sim` and the first whole `signoff run` of the tree, 2026-12-24.

1. **Bias conducted in power-down.** bench wake (and pd, before its run at fast, 85 C): bias drew
   20.3 µA from vdd at typ with bias_en low (27.3 µA at fast, 85 C). Cause: XMRt, the triode drop
   above the vcmi replica, had its gate on vss, so vdd → XMRt → XMRi → vcmi → the power-down
   pull-down of vcmi conducted. Fix: its gate on enb (low when enabled, so the same drop when
   running). pd current_ua 0.67 µA at fast, 85 C after it.
2. **CMFB1 phase margin at fast.** bench loop: pm_cm1_deg 46.0 at fast (row ≥ 50) with 96 fF Miller
   capacitors. Fix: 150 fF (10 × 10 µm). pm_cm1_deg 62.2 at fast; pm_diff_deg went from 75.5 to
   73.7 there. The idle figure depends on these capacitors too (doc/notes/benches-static.md).
3. **Operating points at slow_cold.** bench returnmap: the o1_cm and cm1 sweeps fell back to
   ngspice's transient operating point (the tool refuses that, rightly); bench wake, start 4:
   "timestep too small" at the first time point, on the bias's enable node, after the operating
   point failed. Cause: with the stage powered down, or a loop forced to a rail, nodes sit between
   two off devices or behind open switches (summing nodes, capacitor plates) and have no DC path at
   −20 C. A sweep from −vdd/4 to 5vdd/4 and then from 0 to vdd did not help, nor did more Newton
   iterations or a 1 TΩ shunt. Fix: `.option rshunt=1e9` in the return-map surroundings and in the
   wake, transfer and settle decks (a bench setting; its effect on each figure is in the deck's
   comment). single_state = 1 and wake_ns = 682.4 at slow_cold start 4 after it.
