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
