# Switches: transmission gates, their driver, review finding R1

## 1 R1: Ron of a closed gate at mid-rail

The design review (finding R1) expected a plain transmission gate at L = 0.13 µm to be tens of kΩ at
mid-rail at slow_cold (ss, 1.08 V, −20 °C). The tg bench's method (1 mV forced across the closed
gate, `.dc` over the level) on a 1 µm / 2 µm gate at L = 0.13 µm gives:

| Corner | Ron at vcm, 1/0.13 NMOS + 2/0.13 PMOS |
|---|---|
| typ | 5.1 kΩ |
| slow | 16.5 kΩ |
| slow_cold | 79 kΩ |
| fast | 2.2 kΩ |

The finding holds for short devices. What fixes it without a boosted gate: in this kit the NMOS
threshold falls with L, and at slow_cold mid-rail (0.54 V, Vgs = 0.54 V) the NMOS conducts best
near L = 0.35 µm. Conductance per µm of width (10 µm fingers, 1 mV across, slow_cold):

| NMOS L (µm) | 0.13 | 0.18 | 0.25 | 0.35 | 0.5 | 1.0 | 2.0 |
|---|---|---|---|---|---|---|---|
| at 0.39 V (µS/µm) | 262 | 343 | 367 | 338 | 281 | 171 | 96 |
| at 0.54 V (µS/µm) | 26 | 66 | 106 | 122 | 117 | 82 | 50 |

The PMOS at 0.54 V conducts only 3 to 7 µS/µm at any L, so at slow_cold the NMOS carries mid-rail
and the PMOS the upper half, where L = 0.13 µm is best (69 µS/µm at 0.69 V against 56 at 0.25 µm).
The gates are therefore NMOS L = 0.35 µm, PMOS L = 0.13 µm, PMOS twice the NMOS width (the ratio
that keeps the typ spread over ±0.15 V lowest). A plain gate meets every R1 budget; no boosted NMOS
gate level is needed and phdrv drives the rails.

## 2 Sizes and the tg bench figures

`signoff sim signoff/furrow-slew.toml tg --corner C` (the bench reads the sizes from sc2x's
parameters):

| Switch | NMOS | PMOS | Figure | typ | slow | slow_cold | fast | Budget |
|---|---|---|---|---|---|---|---|---|
| φ2 (Cf→out, Cs→vcm) | 12/0.35, 1 finger | 24/0.13, 4 fingers | ron_mid_ohm | 242 | 512 | 615 | 130 | ≤ 1000 at slow_cold |
| | | | ron_max_ohm (vcm ± 0.3 V) | 242 | 522 | 869 | 131 | |
| | | | ron_spread_ohm (± 0.15 V) | 46 | 203 | 629 | 13 | ≤ 100 at typ |
| input (vin→Cs, vin→Cf) | 10/0.35, 1 finger | 20/0.13, 4 fingers | ron_in_mid_ohm | 296 | 631 | 777 | 158 | ≤ 2000 at slow_cold |
| | | | ron_in_max_ohm (± 0.15 V) | 296 | 644 | 1095 | 160 | |
| | | | ron_in_spread_ohm | 57 | 253 | 799 | 17 | ≤ 100 at typ |
| p1e (sum→vcmi) | 4/0.35, 2 fingers | 2/0.13, 2 fingers | ron_e_max_ohm (0.2 V to vcm) | 1179 | 2484 | 3164 | 635 | |

The p1e gate sits at vcmi, below mid-rail for the PMOS input pair; its worst figure is at vcm, the top
of the range that the bench sweeps. At slow_cold it is 0.62 kΩ at 0.30 V, 0.98 kΩ at 0.40 V,
1.34 kΩ at 0.45 V and 2.0 kΩ at 0.50 V. Its Ron carries no signal (its level is fixed), so it adds
a linear delay and a common-mode step only.

The input switches' spread sets the third harmonic of the tracking error taken at the p1e edge:
about ΔRon·C·ω/4 with C = 0.5 pF a switch, about −75 dBc for 57 Ω at fin = 31/64·8 MHz (even-order
terms cancel between the sides).

Cross-check: a 1 µA current forced through the φ2 gate at mid-rail, typ, gives 241.6 Ω, as the
bench does.

## 3 Capacitance of the switches (AC at 1 MHz, typ, level 0.6 V; p1e at 0.4 V)

| Switch | off, terminal a | off, terminal b | on, whole gate (a = b) |
|---|---|---|---|
| φ2 | 23.1 fF | 24.7 fF | 104 fF |
| input | 19.3 fF | 20.6 fF | 87 fF |
| p1e | 3.7 fF | 4.6 fF | 23 fF |

Where they land in φ2:
- summing node (β): the open p1e gate's terminal a, 3.7 fF, plus 3 fF estimated wire: about 7 fF a
  side of the ~150 fF Cin.
- each output: the closed Cf→out gate, about 104 fF (partly behind its Ron), and the open Cf input
  gate's terminal a, about 19 fF, plus 8 fF estimated wire: about 0.13 pF a side, inside the 1.4 pF
  load budget.
- vcm: the closed Cs→vcm gate and the open Cs input gate, about 123 fF a side.

Gate loads on phdrv: p1 about 175 fF (4 × NMOS 10/0.35 at its on level), p1b about 110 fF, p2
about 210 fF, p2b about 130 fF, p1e about 35 fF, p1eb about 10 fF, plus sc2x's and phdrv's
estimated wire loads.

## 4 eq gate in the ota (not in sc2x)

The gate size first planned for eq (about 1 µm/0.13 µm NMOS and 2 µm PMOS) is the 79 kΩ gate of
the first table at slow_cold, far from the 5 kΩ budget of R1. By the same method: 3/0.35 NMOS +
4/0.13 PMOS gives 3.7 kΩ at mid-rail at slow_cold (1.26 kΩ typ); 4/0.35 NMOS + 4/0.13 PMOS gives
2.6 kΩ at mid-rail and 5.1 kΩ worst over vcm ± 0.3 V at slow_cold (0.98 kΩ typ). phdrv's eq chain
is sized for the 3/0.35 + 4/0.13 gate and a 2 µm PMOS restore gate; 4/0.35 adds about 5 fF.

## 5 phdrv

Each output pair: the first gate (NAND2 with amp_en, or OAI21 for eq) holds everything behind it
when amp_en is low; an inverter; then two branches of equal delay (an inverter, or an always-on
transmission gate in place of the inversion) with a cross-coupled pair joining the two pre-final
nodes; final inverters scaled to the loads above. A transient of phdrv driving sc2x and the eq load
(clocks through 100 Ω with 200 ps edges, 8 MHz, amp_en falling at 400 ns) gave:

| Corner | c to cb skew (50 %) | 10–90 % edges | input to output delay | p1e falls before p1 | p1 fall to p2 rise |
|---|---|---|---|---|---|
| typ | ≤ 17 ps | 128 to 232 ps | 0.35 to 0.46 ns | 1.044 ns | 1.974 ns |
| slow | ≤ 31 ps | 196 to 358 ps | 0.55 to 0.71 ns | 1.065 ns | 1.970 ns |
| slow_cold | ≤ 31 ps | 180 to 344 ps | 0.54 to 0.70 ns | 1.067 ns | 1.985 ns |
| fast | ≤ 23 ps | 90 to 153 ps | 0.23 to 0.33 ns | 1.034 ns | 1.959 ns |

Driver supply power at 8 MHz: 8.8 µW at typ (budget 0.1 mW). With amp_en low and the clocks
running, every output sat at its open level (p1, p1e, p2, eq at vss, complements at vdd, to within
0.1 mV) and the driver's supply current, averaged over whole clock periods, was 3.5 nA at typ and
111 nA at fast, 85 °C: leakage of about 30 µm of off width at L = 0.13 µm (the final drivers' PMOS
of the c outputs are half of it). The clocks still move the gate charge of the first gates' clock
devices in and out of vdd (about 4 fC at each edge of ph1 with ph1e, 1 fC at each edge of
ph2, zero over a period): a power-down current taken over a
window that is not a whole number of clock periods reads this charge as tens of nA.

A transient of sc2x with phdrv and an ideal 1 mS, 10 MΩ amplifier (outputs' common mode held at
vcm, 1 pF loads) with the input alternating ±0.3 V differential gave 2·vin to within 0.13 mV,
the finite-gain error of that amplifier, and the sign outp − outn = 2·(vinp − vinn).

## 6 Failures and traps met

- **A wide single-finger PMOS conducts far less per µm.** The first φ2 candidate (11/0.35 NMOS,
  22/0.13 PMOS, one finger each), sized from 10 µm test devices to 1 kΩ worst at slow_cold, read
  2.7 kΩ at 0.67 V. Cause: the kit's PMOS model loses conductance per µm when one finger is wider
  than about 15 µm (at typ, 0.75 V: 160 µS/µm at 10 µm, 104 at 20 µm, 41 at 30 µm). Fix: PMOS in
  fingers of 5 to 6 µm (24 µm in 4). The NMOS goes the other way: narrow fingers conduct less
  (slow_cold, 0.54 V, L = 0.35 µm: 99 µS/µm at 5 µm fingers, 122 at 10 µm), so the φ2 and input
  NMOS are single fingers of 10 to 12 µm.
- **`v(eq)` does not parse in ngspice expressions**: `eq` is an operator (a `wrdata` or `let` of
  v(eq) fails with "syntax error in line segment"). Decks that probe the eq net at the top need
  another top-level net name or the quoted form.
