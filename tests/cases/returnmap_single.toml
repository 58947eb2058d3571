[[loop]]
name = "single"
deck = "returnmap_single.sp"
source = "vx"
ret = "v(xdut.a)"
start = "-vdd/4"
stop = "5*vdd/4"
points = 241
[[loop.split]]
subckt = "rm_single"
node = "a"
to = "a_brk"
instances = ["xi1"]
