* Test cells of the return-map tool, on ngspice's built-in level-1 MOS (no kit needed).
.model rm_n nmos level=1 vto=0.4 kp=200u lambda=0.05   $ threshold near a third of 1.2 V
.model rm_p pmos level=1 vto=-0.4 kp=100u lambda=0.05  $ half the mobility of the n device

* inverter: p twice as wide as n, so the switching point sits near vdd/2
.subckt rm_inv in out vdd vss
MN out in vss vss rm_n w=1u l=1u
MP out in vdd vdd rm_p w=2u l=1u
.ends rm_inv

* latch: two inverters in a ring; states at 0, vdd/2 (unstable) and vdd
.subckt rm_latch vdd vss
xi1 a b vdd vss rm_inv
xi2 b a vdd vss rm_inv
.ends rm_latch

* buffer loop: one inverter whose output closes on its input through 1 kohm; one state
.subckt rm_single vdd vss
xi1 a b vdd vss rm_inv
rfb b a 1k
.ends rm_single

* hidden latch: the loop a -> xi1 -> b -> a is one inverter (one state), but a separate latch
* (p, q), weakly driven from a through rw, adds its output q to the return through rq
.subckt rm_hidden vdd vss
xi1 a b vdd vss rm_inv
rb b a 10k
rw a p 5k      $ weak drive: overpowers the latch near the rails only
xl1 p q vdd vss rm_inv
xl2 q p vdd vss rm_inv
rq q a 10k
.ends rm_hidden

* three inverters in a ring: one state, and a return of gain near 1e5 at it (steep, continuous)
.subckt rm_ring3 vdd vss
xi1 a b vdd vss rm_inv
xi2 b c vdd vss rm_inv
xi3 c a vdd vss rm_inv
.ends rm_ring3
