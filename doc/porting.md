# Porting note: from the published 130 nm amplifier to sg13_lv

The amplifier is the two-stage fully-differential folded-cascode class-AB design of "Slew-rate
enhancement and trojan state avoiding for fully-differential operational amplifier" (Chapter 3,
Figures 3.5 to 3.9; its boost in the loop-breaking form of Chapter 4, Figure 4.5), published on a
1.2 V 0.13 µm bulk process. This note says what changed on IHP SG13G2's sg13_lv devices at
1.08 to 1.32 V, and why. Every size is in cells/ota.spice and cells/bias.spice with its reason.
Figures are from the schematic (first cut; `signoff sim` runs at typ unless a run is named).

## What the kit changes
- **Thresholds fall with length.** NMOS Vth is about 0.50 V at L = 0.13 µm and 0.20 V at 10 µm;
  PMOS about −0.47 and −0.36 V. Long devices are used where headroom counts (sinks L = 1 µm,
  CMFB pairs L = 1 µm) and short ones where a high threshold helps (the boost detector, L =
  0.13 µm, whose gates sit at the o1 common mode).
- **Weak PMOS.** A PMOS at L = 0.5 µm needs |Vgs| ≈ 0.46 V for 1 µA/µm and over 0.9 V for
  10 µA/µm. PMOS sources run at 2 µA/µm (vbp ≈ 0.68 V at typ), input pair at 1 µA/µm (gm/Id ≈
  17, against 18.95 in the thesis's Table 3.1).
- **Switches.** A plain transmission gate works at every corner when the NMOS is 0.35 µm long
  (where its threshold is lowest for a short device) and the PMOS 0.13 µm: φ2 switch Ron 615 Ω at
  mid-rail at slow_cold, inside the 1 kΩ budget, so no boosted gate drive (doc/notes/switches.md).

## Cascodes
- **Two NMOS cascodes per side** (fold → x → o1), with their own gate lines vbnc2 and vbnc
  (review R9): the x node is the low-impedance point of the indirect compensation (thesis Figure
  3.14's arrangement in a folded stage) and stays isolated from the input pair's fold node. At typ
  the fold node sits at ~0.2 V, x at ~0.35 V, o1 at ~0.56 V.
- **CMFB1 sets the PMOS top sources**, as in the thesis's Figure 3.9, through NMOS pairs whose tail
  node stays ~0.3 V below o1; PMOS pairs had no room at 1.08 V (doc/notes/cmfb1.md). The loop
  needed 150 fF Miller capacitors from cm1o to o1p/o1n: pm_cm1_deg 69.6 at typ, 62.2 at fast
  (CI run of 44c0e66; 46.0 at fast with 96 fF).
- **Detector cascodes.** M29 and M30/M31 of the boost detector stand under cascodes (gate vbnc):
  at L = 0.13 µm their drain-induced threshold shift was larger than the detector's whole
  turn-on threshold (doc/notes/boost-detector.md).

## Thresholds
- **Boost turn-on.** Equation 2.17's threshold, (√M − 1)·V_od, assumes a square-law device and an o1
  that swings widely when slewing. Here the class-AB stage slews with about ±50 mV on each o1
  while a full-scale static output holds ±12 mV there, so the detector works in moderate inversion
  with M = 2.4 (M30+M31 against 2.4 × M29), firing at about 35 mV of o1 DM/2, and a PMOS
  common-source stage and an inverter (both at a rail at rest) sit between the detector node det and
  Cb. Cb remains the only path from the detector to vsw: the loop is broken at DC as in Figure 4.5.
- **M29's reference.** The thesis biases M29 at the o1 common-mode voltage. Here M29's gate (o1cs)
  follows the o1 common mode through two 54 fF capacitors and is refreshed to the equalized o1 in
  every φ1, with a ~9 MΩ DC tie to vo1ref; the detector then sees the differential swing only
  (review R2) and its rest does not depend on CMFB1's offset.

## Sizes
- **Boost.** Both dynamic sources equal the 80 µA tail (N = 1): the tail source and the cascode-stage
  source (thesis Figure 3.8), steered by a quarter-size copy of the input pair into the x node of the
  side the tail boost does not feed. The folding sinks carry 160 µA ≥ I_tail + I_dyn (R2).
- **Output stage** at L = 0.25 µm (not minimum) for stage-2 gain: A0 = 74.5 dB at typ (loop bench).
  Quiescent current ~150 µA per output, set by vo1ref, a replica of the pull-down at 1/15 its width.
- **Compensation.** Cc = 0.6 pF from each output to its x node: pm_diff_deg 76.6 at typ with the
  dm loop crossing at 83 MHz (β ≈ 0.43 with the sc2x switches); 75.0° and 82 MHz in the CI run
  of 44c0e66, after the CMFB1 capacitors grew.
- **Power-down.** amp_en opens the ota's local copies of vbp and vbn (gates to the rails) with
  short-L pass gates and pulls o1, cm1o and the output mirror gates to the rails that turn their
  devices off; bias cuts iref from its diode and pulls iref to vdd (review R6).
