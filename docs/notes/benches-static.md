# Notes: the idle, pd, offset and sfdr benches

## The operating point failed on the next stage's floating plates
- Seen: the first idle deck (stage, next-stage load, clocks starting in phase 1) logged "Dynamic
  gmin stepping failed", "True gmin stepping failed" and "source stepping failed", then fell back
  to the transient operating point. The same deck without the load converged by dynamic gmin
  stepping. Removing only the load's two 1 pF capacitors, or only its gate-driver inverters, also
  let it converge; removing only its switches did not.
- Cause: at t = 0 (phase 1) both switches of each load capacitor are open, so ldp, ldn, topp and
  topn connect to the circuit through off transmission gates only, each side of a 1 pF capacitor
  with a 55 mOhm series resistor. gmin and source stepping do not converge with these nodes
  floating. A fallback to the transient operating point is the case the kit notes warn about: it
  can leave a latch in an unintended state, with no error.
- Fix: a bench-only 1 GOhm resistor from each of ldp, ldn, topp and topn to vcm (1 TOhm was not
  enough). The operating point then converges by dynamic gmin stepping in idle, pd, offset and sfdr.
  The resistors touch no pin of the IP. Over the 12.5 ns between the hold and the read they move a
  0.3 V held level by about 4 uV, in proportion to it, so they add a gain error and no spur. The
  idle figure was the same with and without them (9.188 % and 9.187 % on one copy of the cells), so
  that run had reached the intended state through the fallback too.
