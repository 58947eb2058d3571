# Notes: the measurement scripts (returnmap.py, spectrum.py)

## 1 A steep continuous return read as a jump
- Seen: the first jump criterion of scripts/returnmap.py re-swept every interval of the return
  where f stepped by at least J = max(20 mV, 2% of the swing), 4 levels deep with 32 sub-intervals
  each, and called any sub-interval still stepping by J at the last level a jump. The three-inverter
  ring of tests/cases (one state, slope near 9e6 V/V there) failed with 14 "jumps" of 62.5 mV, one
  per 7 nV sub-interval: a ramp, not a step.
- Cause: a fixed threshold. Any continuous return steeper than J over the last sub-interval
  (about 3e6 V/V from a 241-point sweep of 1.8 V) keeps steps above J at every level.
- Fix: a sub-interval is re-swept, and at the end called a jump, only if it keeps at least half of
  its parent interval's step. A discontinuity keeps its whole step in one sub-interval at every
  level; a continuous return spreads over several once resolved. Slopes up to about 1e8 V/V now
  pass (checked on synthetic tanh returns: 1e8 passes, 3e8 is called a jump), and the test
  test_steep_continuous_return_is_no_jump runs the ring on ngspice.

## 2 A discontinuity placed on a grid point shows as hysteresis
- Seen: a test return with a step at exactly x = 0.6 V, on the sweep grid, failed on hysteresis
  and "another state" rather than on a jump.
- Cause: ngspice's DC sweep adds the step to x point by point. A plain sweep of 0..1.2 V in 10 mV
  steps, written with 17 digits, gives 0.600000000000000311 going up and 0.599999999999999645 going
  down: the two sweeps sit on opposite sides of a step placed at that point. The loop still fails,
  as it must for a discontinuous return.
- Fix (test only): the jump case puts its step off the grid, at 0.6137 V, so that it exercises the
  jump criterion alone.

## 3 Another state was an error, so the planted fault could not be caught
- Seen: in the first CI run, the copy with Cb shorted gave the cm1 loop hysteresis at slow (19.7 mV
  at x = 0.511 V; a fresh re-sweep landed on the other branch). The tool exited 1 on it, signoff took
  that as a bench that could not run, and its faults check counted it as no catch.
- Cause: the tool treated evidence of another DC state (hysteresis, a jump, a re-sweep that finds
  another state, unequal counts up and down) like a run that could not be measured.
- Fix: such a loop now prints its figure, `crossings = N` with N at least 2, and names what it found
  on the same line and on stderr; the exit status stays 0 for it. Runs that can't be measured
  (ngspice errors, non-convergence, garbled sweeps, a jump check that can't decide) still exit 1 with
  no figure. The tests of the hidden latch and of the step now read the figure.

## 4 A check printed with no name
- Seen: the first reset bench of the sequencer (benches/reset_tb.sv) printed `PASS ` with an empty
  name, and scripts/seqtb.py refused the line.
- Cause: in Icarus 13 a `?:` that picks between two `$sformatf` strings gives an empty string.
- Fix: reset_tb.sv builds the name with if and else (its comment says why); seqtb.py still refuses
  any line without a check name.

## 5 Two record runs in one folder
- Seen: the long records at typ failed with "no 'done 4104' line: the bench stopped early" on every
  SFDR record, though each output file ended with that line.
- Cause: a second run of scripts/records.py, left from an interrupted loop, wrote the same work
  folder at the same time, and each read files that the other was rewriting.
- Fix: one run a folder (`make records` gives each corner its own); the run alone then passed
  (doc/records.md, section 5).
