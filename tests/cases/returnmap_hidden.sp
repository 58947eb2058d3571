* hidden latch: x drives xi1 and the weak resistor rw; the return a mixes b and the latch output q
vdd vdd 0 1.2
xdut vdd 0 rm_hidden
vx xdut.a_brk 0 0
