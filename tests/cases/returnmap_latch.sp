* latch broken at node a: x drives the input of xi1, the return is a (the output of xi2)
vdd vdd 0 1.2
xdut vdd 0 rm_latch
vx xdut.a_brk 0 0
