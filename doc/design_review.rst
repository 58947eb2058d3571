.. ----------------------------------------------------------------------------
.. design_review.rst  review findings, their fixes and checks
.. ----------------------------------------------------------------------------

=============
Design review
=============

1 Findings
==========

The plan was reviewed before any circuit (R1 to R12), the first cut and the revised boost plan
after it (S1, S2, R13 to R21), and the drawn core with its model, sequencer and datasheet, then the
plan of the next rounds (R22 to R33). Table 1 lists every finding with its failing case, its severity, the
fix or the reason for none, and the test or run that covers it. Severity is high where a binding
row or the single-state proof fails, medium where a budget or a project row fails, and low where
only a measurement is at risk. Figures in the table are from the schematic unless they say
extracted; each names its run. The core is drawn (layout/ota.py) and every bench now simulates its
extracted netlist; the README table gives the sign-off figures on it, and section 2 the review of
the drawing.

.. list-table:: Table 1. Review findings
   :header-rows: 1
   :widths: 5 28 8 34 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - Transmission gates barely conduct at mid-rail at slow_cold
     - high
     - Plain TG with a 0.35 µm NMOS (lowest threshold of a short device) and a 0.13 µm PMOS; φ2
       switch 615 Ω at mid-rail at slow_cold; eq TG 3/0.35 + 4/0.13 µm
     - bench tg at every corner
   * - R2
     - A tail-only boost injects common mode into o1
     - high
     - Cascode-stage boost on the same vsw, steered by a quarter-size input pair; sinks carry the
       tail and the tail boost; M29 at the sensed o1 common mode
     - settle: o1cm_peak_mv, slews with and without the boost
   * - R3
     - Boost turn-off not bounded
     - medium
     - vsw restored in every φ1, and recharged after each firing by a bias-defined 8 µA source
       (XMramp), which ends the boost about 10 ns after it fires whatever the detector does
     - project row boost_off (settle boost_off_ns ≤ 20 ns), every corner and 8 samples at typ
       and fast
   * - R4
     - Wake from rail states erased before the loops run
     - high
     - Kit switches force o1p, o1n and vsw until the first φ2 start after hold falls
     - wake, starts 0 to 8, prints o1p_rel, o1n_rel, vsw_rel
   * - R5
     - The return map could not see the boost loop
     - high
     - Loops broken at o1p and o1n together and apart, cm1o to cm1i, senp/senn; up and down sweeps;
       hysteresis, a jump or non-convergence fails
     - scripts/returnmap.py and its tests; bench returnmap (row single_state)
   * - R6
     - Power-down counted the reference pin; leakage rule backwards
     - high
     - iref pulled to vdd and cut from its diode; every path cut by a short-L device
     - pd: current_ua, iref_ua at fast, 85 C
   * - R7
     - Wake schedule missed its own budget
     - medium
     - Sync at edges 1 and 2, bias_en 2, amp_en and hold 3, hold released 5, ready 8
     - wake, en just after and before an edge
   * - R8
     - Simulator error near the figures
     - medium
     - Gear, reltol 1e-4, vntol 1 µV, chgtol 1e-16; samples read on the load before its bottom-plate
       switch opens; sfdr and settle's long run keep 100 ps steps around their sampling instants only
     - recorded runs with tolerances divided by 10 (settle, sfdr), doc/notes/sfdr-speed.md
   * - R9
     - Two NMOS cascodes on one bias line
     - high
     - vbnc2 added
     - loop: a0_db
   * - R10
     - CI run time
     - medium
     - Only transfer and wake co-simulate the sequencer; sfdr 384 s in place of 619 s at typ, and
       settle's long run at a 1 ns step away from its reads
     - .ci/run prints each bench's time
   * - R11
     - Gain budget arithmetic
     - low
     - A0 budget 74 dB
     - loop: a0_db
   * - R12
     - Loop bench operating point
     - low
     - Summing nodes held by a low-pass servo (R20)
     - loop: tail_vsd_mv, o1cm_mv
   * - S1
     - A boost that never turns on passes every row
     - high
     - Project rows on the boosted over plain slew of each output, ≥ 2.5
     - project rows boost_ratio_p and boost_ratio_n, every corner and 8 samples at typ and fast
   * - S2
     - With the clock stopped as en falls, the stage stays powered
     - medium
     - en low clears every flop of wake_seq asynchronously
     - bench seqtb (Icarus): checks fall_clock_stops_high and fall_clock_stops_low; row seq_bench
   * - R13
     - The boost never fires where the NMOS-only o1cs refresh does not conduct (slow_cold and
       three crossings)
     - high
     - o1cs refreshed through two TGs (0.3/0.13 µm each side) on eq and eqb. Met on the
       schematic only (o1cs 0.5 mV off the o1 common mode at the φ2 start). Open on the extracted
       core, where o1cs sits 7.6 to 10.3 mV under it over the corners (CI run of 2de6557); R23,
       the next round of the amplifier, takes it up
     - settle: o1cs_err_mv, within 1 mV at every corner on the schematic; the crossings run
   * - R14
     - The boost comes after the slew it should speed up (3.9 ns against a 4.4 ns plain step)
     - high
     - Thesis regime: tail 40 µA, Cc 0.72 pF, plain slew 21 to 33 V/µs (CI run of 7a02da5); detector in weak
       inversion on a shared tail (16 µA, 24 µA since the core was drawn) with a fast mirror, and a skewed gain stage. The
       five-times turn-on budget is still missed (boost on 2.2 to 5.2 ns against a plain 20 to 80 % step
       of about 6.5 to 9.3 ns)
     - project rows boost_ratio_p/n; settle prints boost_on_ns
   * - R15
     - Window, threshold, reference and matching budgets did not fit together
     - high
     - Window widened by halving the class-AB current (slewing o1 DM/2 52 to 80 mV against 9 to
       12 mV static, study runs of the boost-window note); threshold 21 to 26 mV of o1 DM/2 by the mirror
       ratio M = 2.85 and sigma 6.1 mV (DC sweep of the detector alone, 30 seeds at typ),
       so the 4 sigma stack does not fit at slow_cold, and the rows under mismatch stand instead;
       M29 on the centre line between M30 and M31, with dummies at both ends (layout/ota.py)
     - idle boost_pct, 20 samples; settle under 8 samples at typ and fast; det2_end_v; lvs of
       signoff/ota.toml
   * - R16
     - A matched M29 loads the o1 common-mode sense
     - medium
     - M29 shares its tail with M30 and M31, so its source follows a common-mode move and its gate
       draws little charge from the 54 fF sense capacitors
     - settle: o1cm_peak_mv, boost_off_ns; loop margins
   * - R17
     - A boost held on by a tripped detector corrupts the sample
     - high
     - XMramp recharges Cb after every firing: the boost ends within 20 ns whatever the detector's
       state
     - project rows settling_mismatch and boost_off_mismatch
   * - R18
     - A mid-window threshold fires in linear settling; the boosted loop must keep the margins
     - high
     - Cc 0.72 pF and a tail boost of 1.5 × tail. Short at fast and hot (45.7° at ff 1.32 V
       85 C, crossings run); Cc 0.85 pF gave 50.5°. Kept as the row pm_diff_boost_hot, pending
     - project rows pm_diff_boost, pm_cm1_boost, pm_cm2_boost at every corner, pm_diff_boost_hot
   * - R19
     - The slew figure read a fixed window that a shifted output misses
     - medium
     - Each output's slew taken between 20 % and 80 % of its own step in every run; a missing
       crossing voids the run
     - settle at every corner and the crossings
   * - R20
     - The loop bench cannot run under mismatch
     - medium
     - Low-pass servo below 1 Hz on the summing nodes; the phases were wrapped to ±180°, which
       R22 replaces
     - project rows pm_diff_mismatch, pm_cm1_mismatch, pm_cm2_mismatch (8 samples at fast)
   * - R21
     - A0 below its budget at the slow corners
     - medium
     - Not met: 62.8 to 73.4 dB (CI run of 7a02da5). Folding sinks of 120 µA gave 70 to 79 dB but starved the slewing
       o1 swing at slow; the porting note states the cost
     - loop a0_db at every corner; the crossings run
   * - R22
     - The loop bench cannot fail on an unstable loop: 180° + wrap(crossover phase) prints 355° for
       a margin of −5° and about 270° for a common-mode loop of the wrong sign
     - high
     - The margin is read from the continuous phase (cph), against the negative-feedback branch
       of the phase at 1 kHz; a loop whose 1 kHz phase lies more than 90° from that branch
       prints minus that distance, and a loop with no fall through 0 dB prints −180°
       (scripts/loop_margin.py, the loop bench's post command).
     - tests/test_loop_margin.py (known curves of +40° and −5°, a positive-feedback loop, no
       crossover, garbled files); the planted fault cmfb1_sense_swapped (CMFB1's sense gates
       exchanged, schematic and layout) fails pm_cm1 at every corner
   * - R23
     - The detector's reference is 9 mV off on the drawn core (o1cs 7.6 to 10.3 mV under the o1
       common mode, CI run of 2de6557)
     - high
     - The mirrored drawing of the second round keeps o1cs's lanes off eq's: its coupling to eq
       fell from 2.7 fF to under 1 fF, and o1cs sits within 0.7 mV of the o1 common mode at the
       four corners (settle, extracted ota, working tree of 5b3f0f5)
     - project rows o1cs_err_low and o1cs_err_high (±1 mV) at every corner
   * - R24
     - "Correct output" in the wake row was 0.25 % of twice the input, static gain error included
     - high
     - A sample is correct within 0.1 % of 1.2 V of the same sample of a settled run and within
       0.25 % of twice its input. 8 of the 36 runs moved from 682.4 to 807.4 ns; the worst is
       unchanged at 807.4 ns (doc/notes/benches-cosim.md, section 3)
     - wake prints wake_settled_err_pct and wake_gain_err_pct for each start; row wake
   * - R25
     - The model's agreement row cannot see its dynamics (Cc halved left delta_pct at 0.0035 %)
     - high
     - Replaced by R32's envelope, which a settling time to 0.1 % could not serve
     - project row model_envelope; the fault cc_half_model
   * - R26
     - Matching claims that the drawing does not keep (CMFB1 not mirrored; o1p 91 fF against o1n
       108 fF)
     - medium
     - Section 2 now states only what layout/ota.py draws. The paired wiring within 5 % and the
       mirrored groups are open for the next round of the amplifier
     - section 2 of this review; the paired-net capacitances printed by the layout check, built
       with that round
   * - R27
     - The boost fires in every amplify phase, at any step, on the drawn core
     - high
     - With o1cs within 1 mV the detector rests 5.7 mV from its trip (idle, typ): the boost no
       longer fires at zero input (peak dynamic current 0.0008 % of the tail) nor on 0.05 and
       0.1 V steps at typ (doc/notes/steps.md); the sweep's other corners are not run yet
     - project rows rest_dyn (every corner) and rest_dyn_mismatch (20 samples at typ) on idle's
       rest_dyn_pct; det_rest_margin_3sigma; `make steps`
   * - R28
     - The hot and low-supply crossings sit on or past the margins (pm_diff_boost 40.1° at ff
       1.32 V 85 C; A0 54.9 dB at ff 1.08 V 85 C)
     - high
     - The steering pair at 0.5 µm lifts the boosted margin at ff 1.32 V 85 C from 51.8° to 57.5°
       on the extracted core (loop, working tree of 34e6076). A0 is not raised: the second round's
       sinks run at four times the current density (A0 54 to 55 dB at ff 85 C, budget_a0). The
       crossings are not run on the second round yet; at ff 85 C the transfer row fails for
       full-scale samples of alternating sign, a step the staircase of the transfer bench never
       takes (crossings in signoff/pending)
     - row pm_diff_boost_hot; `make crossings`
   * - R29
     - The fold cannot shed its current into the boost, so dynamic sinks do not buy noise
     - medium
     - The dynamic-sink means is struck from the plan. The second round takes the noise from a
       4 x Cc at the same crossover (tail 160 µA) and a fold at gm/I 6 and 10 (n_f 9.5 to 4.3);
       the noise held by the next stage with kT/C is 117 to 151 µV against 170
       (doc/notes/noise.md)
     - noise bench in CI with its project row noise_total; budget_noise in signoff/pending
   * - R30
     - The CI budget does not hold what the next steps add (16465 s of bench time)
     - medium
     - A 1 ns step away from the reads with 100 ps held around each read, and shorter plain and
       forced runs, each recorded against a tenth of its row's room (doc/notes/ci-time.md).
     - .ci/run prints every bench's time and the total; ci_time in signoff/pending
   * - R31
     - A later sample of the same run cannot show a state that persists
     - high
     - The wake's reference is a settled transient of the same stage in the same deck, 320 ns long;
       the co-simulated sequencer is left out of it by an `.if`, since Icarus runs once in a process
     - wake prints both errors of each sample and of the wake sample
   * - R32
     - A settling time to 0.1 % follows the phase margin in steps
     - high
     - The model bench compares the settling envelope, the largest error from 15 ns into φ2 to its
       end, of the model and of the transistors, both polarities.
     - project row model_envelope (≤ 12 dB) at every corner; cc_half_model fails it at every corner
   * - R33
     - Eight samples miss the threshold events (a boost that never fires in 1 of 30 samples)
     - high
     - 3σ rows on the detector's rest margin (idle, 20 samples at typ), its slewing margin (settle,
       8 samples at typ and fast) and pm_cm2 at fast. `make mismatch` ran settle at typ with 30
       samples on the second round (every sample fired the boost and met every row); its fast,
       idle and loop runs are not made yet (doc/notes/mismatch.md)
     - `make mismatch`; rows det_rest_margin_3sigma, det_slew_margin_3sigma, pm_cm2_3sigma

2 Drawn core
============

layout/ota.py draws the ota from the kit's PCells in nine rows with a routing channel between each
pair of rows. Every row is mirrored about one vertical centre line: the devices right of it are
drawn as mirror images, and a device that carries one net of a pair has its partner at the mirrored
place. Table 2 lists the rows from the bottom as the script places them, in the drawing of 802b5c4.

.. list-table:: Table 2. Rows of the drawn core
   :header-rows: 1
   :widths: 5 40 45

   * - Row
     - Devices
     - Placement
   * - 0
     - Cc
     - XCcp and XCcn either side of the centre line
   * - 1
     - sinks, NMOS cascodes, class-AB pull-downs, steering mirrors
     - the sinks side by side at the centre with dummies; the rest mirrored
   * - 2
     - top sources, PMOS cascodes, class-AB pull-ups and their diodes, CMFB2's integrator outputs,
       the PMOS of the equaliser and of the o1cs refresh, the o1cs tie, power-down switches
     - the top sources side by side at the centre with dummies, the equaliser's halves either side,
       then the refresh switches and the PMOS cascodes; the o1cs tie at the left end
   * - 3
     - CMFB1, Cm1, Cs, the NMOS of the equaliser and of the o1cs refresh, the inverted copies,
       power-down switches
     - CMFB1 at the centre with dummies (XMS1a XMR1a XMR1b XMS1b), the equaliser's halves and the
       inverted copies either side, Cs and Cm1 at the ends
   * - 4
     - detector NMOS and tail, the gain stage's and inverter's NMOS
     - the detector at the centre with dummies (below); the gain stage's and inverter's NMOS on
       the left
   * - 5
     - dynamic sources, steering pair, detector mirror, Cb, the gain stage's and inverter's PMOS,
       vsw restore, ramp and pull-up (all on vddb)
     - the steering pair at the centre, the detector's mirror right of it and the gain stage and
       inverter left of it, Cb opposite the pull-up, the dynamic sources at the ends
   * - 6
     - input pair and tail, CMFB1's diode, CMFB2's diode and its copies, the integrator's load,
       the PMOS of the enable inverter and bias switches
     - the input pair at the centre with dummies (below), CMFB2's copies either side
   * - 7
     - CMFB2's pairs, tails and fixed sinks, the NMOS of the enable inverter and bias switches
     - CMFB2's sense pairs and tails at the centre with dummies (XMS3 XMS2 XMK2 XMK3 XMR2 XMR3),
       the fixed sinks either side
   * - 8
     - CMFB2's resistors and C3
     - XRcp and XRcn either side of C3 on the centre line

These review points of a matched analog core are drawn into it:

- the input pair side by side, XM1 left and XM2 right of the centre line, between the tail's
  halves, with a dummy at each end; no other net's lane or spine crosses the pair. It is not
  common-centroid, so a linear gradient across it is not cancelled;
- M30, M29 and M31 side by side between the halves of the detector's tail, M30 and M31 mirrored,
  with dummies at both ends;
- each pair's wiring mirrored: equal within 1.5 % in the extraction of 802b5c4 (o1p 96.1 fF
  against o1n 97.3 fF, xp and xn 25.3 fF), and the detector's nodes see o1p and o1n alike (det
  0.35 fF from each); doc/notes/layout-wiring.md, section 5, gives the table and the runs;
- substrate ties along every NMOS row and well ties along every PMOS row, and a ring of substrate
  ties around the core;
- the detector's nets kept in one channel, no gate's track beside its own drain's, and each MIM's
  bottom plate on its driven net.

`make layout` prints each pair's extracted wiring and fails when a pair differs by more than 5 %.
drc, lvs and pex run in signoff/ota.toml; layout/rules.py checks LU.b and the wide-line spacing
(`make rules`).
