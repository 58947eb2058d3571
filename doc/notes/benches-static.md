# Notes: the idle, pd, offset and sfdr benches

## 1 The operating point failed on the next stage's floating plates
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

## 2 The sfdr record read after the load's input switch opened
- Seen: the first sfdr deck read the held sample 12.5 ns after ph2l fell, after ph2 had fallen
  too, and gave 62.1 dBc at typ (third harmonic, bin 29). On the same run, outp - outn at the end of
  the amplify phase and the capacitor voltage read between the fall of ph2l and the fall of ph2
  both gave 74.3 dBc; the capacitor voltage stepped when the load's input switch opened.
- Cause: that switch's charge injection kicks each floating plate pair by up to 0.2 V, by an amount
  that depends on the level (at typ, one sample: -185 mV on the side at 0.31 V, +58 mV on the side
  at 0.89 V). The top plate's parasitic capacitance, about 1% of 1 pF, turns that into a change of
  about 2 mV in the capacitor voltage, while the top-plate charge, the sample that the next stage
  transfers, does not change.
- Fix: sfdr and offset read the capacitor voltage at 120.6 ns into the clock period, after ph2l
  has fallen (its switch is off by 120.06 ns at fast and 120.21 ns at slow) and before ph2 falls
  (the input switch starts to open at 121.02 ns at fast and 121.11 ns at slow_cold). At every corner
  the value stays within 3 uV from 120.4 to 120.8 ns.
