[[loop]]
name = "ring3"
deck = "returnmap_ring3.sp"
source = "vx"
ret = "v(xdut.a)"
start = "-vdd/4"
stop = "5*vdd/4"
points = 241
[[loop.split]]
subckt = "rm_ring3"
node = "a"
to = "a_brk"
instances = ["xi1"]
