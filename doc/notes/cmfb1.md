# CMFB1: range, offset and a ringing common-mode loop

Schematic, typ, scratch step decks (ideal capacitors around the ota), 2026-12-24.

1. **No range.** First cut: CMFB1 (PMOS pairs) set the NMOS folding sinks, 16:1 from a 2.5 µm
   diode; vbp at 0.62 V instead of the 0.69 V of 2 µA/µm. The top sources gave ~210 µA against a
   sink range that stopped at ~240 µA; o1 sat at 1.06 V, the class-AB stage drew 10 mA.
   Cause: the PMOS CMFB tails had ~0.1 V of drop left (o1 ~0.55 V + |Vgs| ~0.45 V) and left
   saturation. Fix: NMOS pairs (tail node ~0.3 V below o1, room at 1.08 V), feeding a PMOS diode
   that sets the PMOS top sources (the thesis's arrangement, Figure 3.9); sinks on vbn.
2. **Common-mode loop rang.** With full control of the 120 µA top sources the loop's crossover
   sat far above the pole of cm1o (the top sources' 1 pF of gate): o1 CM and the output CM
   wandered by 60 mV through phase 2. Fix: Miller capacitors of 96 fF from cm1o to o1p and o1n
   (the differential mode cancels at cm1o). Loop bench at typ: pm_cm1_deg = 54.5 (row ≥ 50).
3. **Offset.** The o1 common mode sits 30 to 40 mV below vo1ref because the top sources run at a
   lower Vsd than their diode; the diode was narrowed from 5 to 3.5 µm. Open: the offset moves the
   class-AB quiescent current, not a row; to be read at the corners.
