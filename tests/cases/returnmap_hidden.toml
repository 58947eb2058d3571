[[loop]]
name = "hidden"
deck = "returnmap_hidden.sp"
source = "vx"
ret = "v(xdut.a)"
start = "-vdd/4"
stop = "5*vdd/4"
points = 241
[[loop.split]]
subckt = "rm_hidden"
node = "a"
to = "a_brk"
instances = ["xi1", "rw"]
