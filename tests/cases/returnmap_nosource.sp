* the latch, but its break source is named vbrk while the loop file names vx
vdd vdd 0 1.2
xdut vdd 0 rm_latch
vbrk xdut.a_brk 0 0
