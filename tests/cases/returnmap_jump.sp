* a memoryless return with a discontinuity at x = 0.6137 V (no hysteresis): f = 0.2 V below, 1.0 V above
vx x 0 0
bret r 0 v = v(x) > 0.6137 ? 1.0 : 0.2
rload r 0 1meg
