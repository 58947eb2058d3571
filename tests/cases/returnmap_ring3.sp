* three-inverter ring broken at node a
vdd vdd 0 1.2
xdut vdd 0 rm_ring3
vx xdut.a_brk 0 0
