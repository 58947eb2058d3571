[[loop]]
name = "jump"
deck = "returnmap_jump.sp"
source = "vx"
ret = "v(r)"
start = 0
stop = "vdd"
points = 121
