*-------------------------------------------------------------------------------
* sequence.inc  phases and input of the settle sequence
*-------------------------------------------------------------------------------
* Parameters from the deck: vdd sample_period amplify_width stretch start2 start3 full_scale
* period k: phase 1 from 2.2 to 64.5 ns into it, phase 2 from 66.7 ns for amplify_width
Vp1    p1a    0     pwl(0 {vdd} 64.3n {vdd} 64.5n 0
+ {sample_period+2n} 0 {sample_period+2.2n} {vdd} {sample_period+64.3n} {vdd} {sample_period+64.5n} 0
+ {start2+2n} 0 {start2+2.2n} {vdd} {start2+64.3n} {vdd} {start2+64.5n} 0
+ {start3+2n} 0 {start3+2.2n} {vdd} {start3+64.3n} {vdd} {start3+64.5n} 0)
Vp1e   pea    0     pwl(0 {vdd} 63.3n {vdd} 63.5n 0
+ {sample_period+2n} 0 {sample_period+2.2n} {vdd} {sample_period+63.3n} {vdd} {sample_period+63.5n} 0
+ {start2+2n} 0 {start2+2.2n} {vdd} {start2+63.3n} {vdd} {start2+63.5n} 0
+ {start3+2n} 0 {start3+2.2n} {vdd} {start3+63.3n} {vdd} {start3+63.5n} 0)
Vp2    p2a    0     pwl(0 0 66.5n 0 66.7n {vdd} {66.7n+amplify_width} {vdd} {66.9n+amplify_width} 0
+ {sample_period+66.5n} 0 {sample_period+66.7n} {vdd}
+ {sample_period+66.7n+amplify_width} {vdd} {sample_period+66.9n+amplify_width} 0
+ {start2+66.5n} 0 {start2+66.7n} {vdd}
+ {start2+66.7n+stretch*amplify_width} {vdd} {start2+66.9n+stretch*amplify_width} 0
+ {start3+66.5n} 0 {start3+66.7n} {vdd}
+ {start3+66.7n+stretch*amplify_width} {vdd} {start3+66.9n+stretch*amplify_width} 0)

* the next stage's early phase: as phase 2, falling 1 ns earlier
Vp2l   p2l    0     pwl(0 0 66.5n 0 66.7n {vdd} {65.7n+amplify_width} {vdd} {65.9n+amplify_width} 0
+ {sample_period+66.5n} 0 {sample_period+66.7n} {vdd}
+ {sample_period+65.7n+amplify_width} {vdd} {sample_period+65.9n+amplify_width} 0
+ {start2+66.5n} 0 {start2+66.7n} {vdd}
+ {start2+65.7n+stretch*amplify_width} {vdd} {start2+65.9n+stretch*amplify_width} 0
+ {start3+66.5n} 0 {start3+66.7n} {vdd}
+ {start3+65.7n+stretch*amplify_width} {vdd} {start3+65.9n+stretch*amplify_width} 0)

* inverter-like drive
Rp1    p1a    ph1   500
Rp1e   pea    ph1e  500
Rp2    p2a    ph2   500
Rp2n   p2a    ph2n  500
Rp2l   p2l    ph2l  500

*-------------------------------------------------------------------------------
* Input
*-------------------------------------------------------------------------------
* -FS on even samples, +FS on odd ones, changing in the middle of each amplify phase
Vinp   ia     0     pwl(0 {vdd/2-full_scale} {sample_period-30n} {vdd/2-full_scale}
+ {sample_period-29n} {vdd/2+full_scale} {start2-30n} {vdd/2+full_scale} {start2-29n} {vdd/2-full_scale}
+ {start3-30n} {vdd/2-full_scale} {start3-29n} {vdd/2+full_scale})
Vinn   ib     0     pwl(0 {vdd/2+full_scale} {sample_period-30n} {vdd/2+full_scale}
+ {sample_period-29n} {vdd/2-full_scale} {start2-30n} {vdd/2-full_scale} {start2-29n} {vdd/2+full_scale}
+ {start3-30n} {vdd/2+full_scale} {start3-29n} {vdd/2-full_scale})
* source resistance
Rinp   ia     vinp  200
Rinn   ib     vinn  200

