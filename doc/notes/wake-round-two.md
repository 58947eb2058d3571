# wake-round-two.md  the wake row at slow_cold on the second-round stage

## 1 Failure

The wake row (at most 1000 ns from enable to the first correct output) is missed at slow_cold on
the second-round stage: 1057.4 ns for start states 3 to 5 (`signoff run --release` on 34e6076,
extracted ota; 807.4 ns in the first round). In start 8 of a scratch run, samples 6 and 7 after
the enable lie 0.15 % of 1.2 V from the settled run (the limit is 0.1 %), and sample 8 lies
0.04 %: a tail of about 2 mV that decays over some 250 ns.

## 2 Cause, as far as it is known

The second round loads the bias lines about four times as much (tail, dynamic sources, sinks on
vbns), and its A0 at slow_cold is 67 dB, so the static gain error moves with the bias and CM loops
while they settle. This is a hypothesis: the tail has not been traced to one node.

## 3 Attempt

The bias lines at four times their current (XMN1, XMP1, XMP3 and XMN3 four times wider): starts 3
to 5 fell to 807.4 ns, start 8 rose from 932.4 to 1057.4 ns, and the worst figure stayed at
1057.4 ns (wake at slow_cold, `signoff sim --samples 0`, scratch tree of 34e6076). Not kept. The
row stands in signoff/pending.
