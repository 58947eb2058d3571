*-------------------------------------------------------------------------------
* tg.sp  on-resistance of the closed sc2x switches
*-------------------------------------------------------------------------------
* The sizes are sc2x's own global parameters, so this deck measures the switches that the stage uses.
.include cells/sc2x.spice

*-------------------------------------------------------------------------------
* Supplies and levels
*-------------------------------------------------------------------------------
* u: the sweep variable, the offset from vcm = vdd/2
* lvl: vcm + u; lve: 0.2 V (u = -0.3) to vcm (u = +0.3), the ota input common mode
Vdd    vdd    0     {vdd}
Vu     u      0     0
Blvl   lvl    0     V = {vdd/2} + v(u)
Blve   lve    0     V = 0.2 + (v(u) + 0.3)*({vdd/2} - 0.2)/0.6

*-------------------------------------------------------------------------------
* Switches
*-------------------------------------------------------------------------------
* Each gate is closed and held at its level with 1 mV across it; Ron = 1 mV / I.

* phi2 switch
Va2    a2     lvl   0
Vb2    b2     lvl   -1m
X2     a2 b2 vdd 0 vdd 0 tg wn={sc2x_w2n} wp={sc2x_w2p} l={sc2x_ln} lp={sc2x_lp} ng={sc2x_ng2n} ngp={sc2x_ng2p}
Br2    r2     0     V = 1m/max(abs(i(Va2)), 1e-15)

* input switch
Vai    ai     lvl   0
Vbi    bi     lvl   -1m
Xi     ai bi vdd 0 vdd 0 tg wn={sc2x_win} wp={sc2x_wip} l={sc2x_ln} lp={sc2x_lp} ng={sc2x_ngin} ngp={sc2x_ngip}
Bri    ri     0     V = 1m/max(abs(i(Vai)), 1e-15)

* p1e switch
Vae    ae     lve   0
Vbe    be     lve   -1m
Xe     ae be vdd 0 vdd 0 tg wn={sc2x_wen} wp={sc2x_wep} l={sc2x_ln} lp={sc2x_lp} ng={sc2x_ngen} ngp={sc2x_ngep}
Bre    re     0     V = 1m/max(abs(i(Vae)), 1e-15)

*-------------------------------------------------------------------------------
* Runs
*-------------------------------------------------------------------------------
.control
dc Vu -0.3 0.3 2m
* grid: index 0 is u = -0.3 V, 75 is -0.15 V, 150 is 0, 225 is +0.15 V, 300 is +0.3 V
if length(u) <> 301
  echo "tg bench: sweep has $&{length(u)} points, expected 301"
  quit 1
end

* phi2 switch: worst over vcm +- 0.3 V, spread over vcm +- 0.15 V, at vcm
let ron_max_ohm = vecmax(v(r2))
let ron_spread_ohm = vecmax(v(r2)[75,225]) - vecmin(v(r2)[75,225])
let ron_mid_ohm = v(r2)[150]

* input switch: at vcm, worst and spread over vcm +- 0.15 V
let ron_in_mid_ohm = v(ri)[150]
let ron_in_max_ohm = vecmax(v(ri)[75,225])
let ron_in_spread_ohm = vecmax(v(ri)[75,225]) - vecmin(v(ri)[75,225])

* p1e switch: worst over 0.2 V to vcm
let ron_e_max_ohm = vecmax(v(re))

* figures
echo "ron_max_ohm = $&ron_max_ohm"
echo "ron_spread_ohm = $&ron_spread_ohm"
echo "ron_mid_ohm = $&ron_mid_ohm"
echo "ron_in_mid_ohm = $&ron_in_mid_ohm"
echo "ron_in_max_ohm = $&ron_in_max_ohm"
echo "ron_in_spread_ohm = $&ron_in_spread_ohm"
echo "ron_e_max_ohm = $&ron_e_max_ohm"
.endc
.end
