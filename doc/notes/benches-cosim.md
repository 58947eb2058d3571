# Notes: the co-simulating benches (transfer, wake)

## 1 A held sample read after the load's bottom-plate switch opened: +0.2 % of error from the bench
- Seen: the first transfer and wake runs at typ read the held sample on the next stage's capacitors
  at E + 62 ns, in phase 1. Every full-scale sample came out 2.5 mV too large (held 0.60249 V
  against 0.6 V; error 0.21 % of 1.2 V, 0.16 % at half scale), while outp − outn at the end of
  phase 2 was 0.59967 V (−0.055 %, the finite loop gain). The error used 85 % of the 0.25 % limit
  of the transfer rows and of the wake bench's criterion.
- Cause: the load (the bench's next stage) holds the sample as charge on its top plate, which
  floats from ph2l's fall (E + 57.4 ns). v(ldp) − v(topp) equals that charge over Cl only while the
  bottom plate is driven. When ph2n falls (E + 58.3 ns) the bottom-plate switch opens with both
  plates floating; its channel charge kicks the pair by a signal-dependent amount (ldn −185 mV,
  ldp +57 mV at full scale, typ), and through the top plate's parasitic, about 1.2 % of Cl, that
  moves v(ldp) − v(topp) by 0.7 to 2.2 mV per side, although the charge that the next stage holds
  does not change.
- Fix: both benches read v(ldp) − v(topp) − v(ldn) + v(topn) at E + 58.2 ns, after ph2l falls and
  before ph2n falls; it is flat from E + 57.8 ns to E + 58.4 ns (within 2 µV at typ). The transfer
  error at typ is then 0.026 %, and the line fit gives a gain error of −0.050 %, the loop gain's.
  The transfer bench still echoes the worst error of a read at E + 62 ns ("late read") so that the
  difference stays visible.

## 2 The wake's correct output, against a settled run of the same stage
- Seen: the wake bench called a sample correct within 0.25 % of twice its input, with the static
  gain error inside that allowance. At typ, where the stage's own settled sample is 0.05 % from
  twice the input, a sample still 0.19 % away from its settled value passed (typ, start 5).
- Fix: a sample is correct when it lies within 0.1 % of 1.2 V of the same sample of a settled run
  and within 0.25 % of twice its input, and wake_ns is the end of the first amplify phase from which
  every later sample to the eighth is correct by both. The settled run is a second transient in the
  same deck, so it keeps the run's mismatch: the control pins at their running levels through
  1 kΩ, the forcing off, the clocks one period earlier so that its operating point lies in a phase 1
  that has sampled the first input. Its samples 1 (+FS) and 2 (−FS) each follow a full-scale sample
  of the other sign, as every sample of a running stage does, and serve the odd and even samples
  of the wake run; 320 ns is all that it needs. The bench prints both errors of the wake sample
  (wake_settled_err_pct, wake_gain_err_pct) and the settled run's own error against twice the input
  (settled_gain_err_pct), and echoes both errors of every sample.
- Failure on the way: the first settled run followed the wake run through `alterparam` and
  `reset`, and ngspice re-created the co-simulated sequencer, which Icarus cannot start twice in one
  process ("This VVP simulation has already run and can not be reused", then a port-count warning
  that voids the run under signoff). A second `tran` without `reset` re-initialises the instance
  the same way. Fix: the sequencer's instance stands in an `.if` on the deck's parameter `settled`,
  which `reset` evaluates anew, so the settled run has no co-simulator at all and the pins are held
  by resistors in the `.else`.

## 3 What the tighter wake test moved
Table 1 counts the 36 runs of the wake row (four corners, starts 0 to 8) under the old criterion
(0.25 % of twice the input alone, read from the same runs' echoed errors) and the new one. The runs
are `signoff sim signoff/furrow-slew.toml wake --corner C --samples 0` on the deck as it stands,
with the extracted ota. The settled run is 0.04 % (fast) to 0.11 % (slow) from twice the input.

Table 1. wake_ns under the old and the new criterion.

| Old (ns) | New (ns) | Runs |
|---|---|---|
| 682.4 | 682.4 | 16 |
| 682.4 | 807.4 | 8 |
| 807.4 | 807.4 | 12 |

The eight that moved are typ starts 3 to 6, slow starts 3 and 4, slow_cold start 4 and fast start
6. In each, sample 5 passed the old test (0.088 % to 0.243 % from twice the input) while it was
0.106 % to 0.240 % from its settled value. The worst wake is unchanged at 807.4 ns (the end of the
amplify phase of cycle 7), 193 ns inside the 1000 ns row, and no start at any corner needs more.
The sample that wakes the stage lies within 0.084 % of its settled value in every run.
