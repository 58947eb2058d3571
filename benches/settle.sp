*-------------------------------------------------------------------------------
* settle.sp  full-scale step settling and boost slew
*-------------------------------------------------------------------------------
.include benches/env.inc
.include cells/sc2x.spice
.include cells/furrow_slew.spice
* Blocks that a configuration leaves out of its cells (signoff/ota.toml lists the ota alone)
.include cells/bias.spice
.include cells/phdrv.spice
.include cells/tg.spice

* Plates behind open switches float in phase 1, and the operating point fails at slow_cold
* without a shunt. The 1 GOhm moves a held 0.3 V sample by about 30 uV over 58 ns.
.option rshunt=1e9

.param full_scale    = 0.15
.param amplify_width = 58.1n
.param sample_period = 125n
.param stretch       = 1
.param plain         = 0
.param forced        = 0

* The long run stretches the amplify phases of periods 2 and 3, so period 3 starts later there.
.param start2        = 250n
.param start3        = {start2 + 66.7n + stretch*amplify_width + 0.2n}

*-------------------------------------------------------------------------------
* Supplies
*-------------------------------------------------------------------------------
Vdd    vdd    0     {vdd}
Vddb   vddb   0     {vdd}
Xref   iref   vdd   0      irefsrc
Xvcm   vcm    0     vcmsrc

*-------------------------------------------------------------------------------
* Stage
*-------------------------------------------------------------------------------
Xst    vinp vinn outp outn vcm iref ph1 ph1e ph2 ben aen hld vdd vddb 0 furrow_slew

* control pins at their running levels
Rben   vdd    ben   1k
Raen   vdd    aen   1k
Rhld   hld    0     1k

*-------------------------------------------------------------------------------
* Phases and input
*-------------------------------------------------------------------------------
.include benches/sequence.inc

*-------------------------------------------------------------------------------
* Load
*-------------------------------------------------------------------------------
Xld    outp outn ldp ldn topp topn ph2n ph2l vcm vdd 0 nextstage

*-------------------------------------------------------------------------------
* Probes
*-------------------------------------------------------------------------------
* vsw held at vddb in run plain and at vss in run forced, by kit switches off in the other runs
XMplain   xst.xota.vsw  gate_plain   vddb  vddb  sg13_lv_pmos  w=2u  l=0.13u
Vplain    gate_plain    0            {vdd*(1 - plain)}
XMforced  xst.xota.vsw  gate_forced  0     0     sg13_lv_nmos  w=2u  l=0.13u
Vforced   gate_forced   0            {vdd*forced}

* Every run steps up to 1 ns, with a 100 ps step held around each read by these step guards: the
* long run's (897.4, 1544.5 and 1545.3 ns), and the short runs' (the phase-2 starts of periods 1
* and 3 with det2 before the latter, and the ends of periods 1, 2 and 3).
Xguardl1  stepguard  t0=896.7n
Xguardl2  stepguard  t0=1543.9n
Xguard1   stepguard  t0=189.0n
Xguard2   stepguard  t0=190.6n
Xguard3   stepguard  t0=248.2n
Xguard4   stepguard  t0=373.8n
Xguard5   stepguard  t0=438.8n
Xguard6   stepguard  t0=440.4n
Xguard7   stepguard  t0=498.2n

.save v(outp) v(outn) v(ldp) v(ldn) v(topp) v(topn)
.save v(xst.xota.o1p) v(xst.xota.o1n) v(xst.xota.o1cs) v(xst.xota.det) v(xst.xota.det2) v(xst.xota.vsw)
* The extracted core numbers its devices anew, so the tail and the two dynamic sources are read
* as the channel current of copies driven at the core's own node voltages (nominal copies: their
* mismatch is not the core's).
Etail_d   tail_d        0            xst.xota.tail  0  1
Etail_g   tail_g        0            xst.xota.vbpl  0  1
XMtail    tail_d        tail_g       vdd       vdd   sg13_lv_pmos  w=80u  l=0.5u   ng=8
Ew1_d     w1_d          0            xst.xota.tail  0  1
Ew1_g     w1_g          0            xst.xota.vsw   0  1
Ew1_s     w1_s          0            xst.xota.ny1   0  1
XMw1      w1_d          w1_g         w1_s      vddb  sg13_lv_pmos  w=27u  l=0.13u  ng=6
Ew2_d     w2_d          0            xst.xota.ns    0  1
Ew2_s     w2_s          0            xst.xota.ny2   0  1
XMw2      w2_d          w1_g         w2_s      vddb  sg13_lv_pmos  w=27u  l=0.13u  ng=6
.save @n.xmtail.nsg13_lv_pmos[ids] @n.xmw1.nsg13_lv_pmos[ids] @n.xmw2.nsg13_lv_pmos[ids]

* detector trip drive
* The closing dc sweeps drive o1p, o1n and o1cs from these sources, so the trip is that of the
* core's own detector and gain stage in this sample. The transient runs hold the resistors at 1 POhm.
Vtrip_cm  trip_cm   0         0
Vtrip_dm  trip_dm   0         0
Vtrip_cs  trip_cs   0         0
Etrip_p   trip_p    trip_cm   trip_dm  0   1
Etrip_n   trip_n    trip_cm   trip_dm  0  -1
Rtrip_p   trip_p    xst.xota.o1p   1e15
Rtrip_n   trip_n    xst.xota.o1n   1e15
Rtrip_cs  trip_cs   xst.xota.o1cs  1e15
.save v(vddb)

*-------------------------------------------------------------------------------
* Runs
*-------------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames
define level(start, stop, share)  start + share*(stop - start)

* Samples are read 0.5 ns after the next stage's early phase has fallen and before ph2n falls,
* because the opening bottom-plate switch kicks the floating pair.

* long run
alterparam stretch=10
reset
tran 0.1n 1.55u 0 1n
set long_plot = $curplot
let ld = v(ldp) - v(topp) - v(ldn) + v(topn)
meas tran ref2 find ld at=897.4n
meas tran ref3 find ld at=1545.3n
let differential = v(outp) - v(outn)
meas tran final3 find differential at=1544.5n

* plain and forced runs
* Each holds vsw from its start, so its slew is read in period 1, the first full-scale step from
* a settled output, and the run stops there.
alterparam stretch=1
alterparam plain=1
reset
tran 0.1n 252n 0 1n
set plain_plot = $curplot
alterparam plain=0
alterparam forced=1
reset
tran 0.1n 252n 0 1n
set forced_plot = $curplot

* normal run
alterparam forced=0
reset
tran 0.1n 502n 0 1n
set normal_plot = $curplot
let ld = v(ldp) - v(topp) - v(ldn) + v(topn)
meas tran got2 find ld at=374.5n
meas tran got3 find ld at=499.5n

* step reads: plain and forced in period 1, normal in period 3
set runs      = ( plain forced normal )
set run_plots = ( $plain_plot $forced_plot $normal_plot )
set offsets   = ( 250 250 0 )
foreach run $runs
  setplot $run_plots[1]
  set offset = $offsets[1]
  shift run_plots
  shift offsets
  let from = 441.7n - $offset*1n
  let to   = 499.5n - $offset*1n
  let band_to = 498.7n - $offset*1n
  set from    = "$&from"
  set to      = "$&to"
  set band_to = "$&band_to"
  let window        = (time gt from) * (time lt to + 0.3n)
  let o1dm          = abs(v(xst.xota.o1p) - v(xst.xota.o1n))/2
  let tail_boost    = abs(@n.xmw1.nsg13_lv_pmos[ids])
  let cascode_boost = abs(@n.xmw2.nsg13_lv_pmos[ids])
  let {$run}_o1dm_peak = vecmax(o1dm*window)
  let {$run}_o1dm_high = vecmax((v(xst.xota.o1p) - v(xst.xota.o1n))/2*window)
  let {$run}_o1dm_low  = vecmin((v(xst.xota.o1p) - v(xst.xota.o1n))/2*window)
  let {$run}_tail_peak = vecmax(tail_boost*window)

  * slew of each output
  * A missing crossing leaves its measure undefined, and the slew that uses it voids the run.
  foreach side p n
    meas tran {$run}_start_$side find v(out$side) at=$from
    meas tran {$run}_end_$side find v(out$side) at=$to
    let low  = level({$run}_start_$side, {$run}_end_$side, 0.2)
    let high = level({$run}_start_$side, {$run}_end_$side, 0.8)
    set low  = "$&low"
    set high = "$&high"
    meas tran {$run}_low_$side when v(out$side)=$low cross=1 td=$from
    meas tran {$run}_high_$side when v(out$side)=$high cross=1 td=$from
    let step = abs({$run}_end_$side - {$run}_start_$side)
    let {$run}_slew_$side = 0.6*step/({$run}_high_$side - {$run}_low_$side)/1e6
  end

  * settling time
  * The band and its final value end 0.1 ns before the next stage's early phase falls (498.7 and
  * 1544.5 ns), since that switch's kick is no part of the sample. Periods 1 and 3 amplify the same
  * input.
  let band   = abs(v(outp) - v(outn) - {$long_plot}.final3)
  let beyond = (band gt 1.2m) * (time ge from) * (time le band_to)
  meas tran {$run}_band_end find band at=$band_to
  let band_end = {$run}_band_end
  let settle   = 0
  if vecmax(beyond) > 0
    let settle = vecmax(beyond*(time - from))*1e9
  end
  if band_end > 1.2m
    let settle = 9999
  end
  let {$run}_settle = settle

  * waveforms
  * wrdata writes the plot's own time scale, so the cut record moves to a plot of its own, on
  * period 3's time axis. It starts at the last time point before 430 ns (period 3).
  let first = floor(mean(time lt from - 11.7n)*length(time) + 0.5) - 1
  let last  = floor(mean(time le to + 0.5n)*length(time) + 0.5) - 1
  set first = "$&first"
  set last  = "$&last"
  let wave_time          = time[$first,$last] + $offset*1n
  let wave_outp          = v(outp)[$first,$last]
  let wave_outn          = v(outn)[$first,$last]
  let wave_tail_boost    = tail_boost[$first,$last]
  let wave_cascode_boost = cascode_boost[$first,$last]
  foreach net o1p o1n o1cs det det2 vsw
    let wave_$net = v(xst.xota.$net)[$first,$last]
  end
  set source_plot = $curplot
  setplot new
  foreach name time outp outn o1p o1n o1cs det det2 vsw tail_boost cascode_boost
    let $name = {$source_plot}.wave_$name
  end
  setscale time
  wrdata wave_{$run}.txt outp outn o1p o1n o1cs det det2 vsw tail_boost cascode_boost
end

* settling error
setplot $normal_plot
let e2 = abs(got2 - {$long_plot}.ref2)/1.2*100
let e3 = abs(got3 - {$long_plot}.ref3)/1.2*100
let error_pct = e2
if e3 > e2
  let error_pct = e3
end

* boost timing
* The boost never fires at some corners, so its turn-on is a vector search that gives 9999
* there, where a measure would fail and void the run.
let itail = abs(@n.xmtail.nsg13_lv_pmos[ids])
let on    = (tail_boost ge {$forced_plot}.forced_tail_peak/2) * window
let late  = (((tail_boost gt 0.01*itail) + (cascode_boost gt 0.01*itail)) gt 0) * window
let boost_on_ns  = 9999
if vecmax(on) > 0
  let boost_on_ns = vecmin(on*(time - 441.7n) + (1 - on))*1e9
end
let boost_off_ns = 0
if vecmax(late) > 0
  let boost_off_ns = vecmax(late*(time - 441.7n))*1e9
end

* slews
let slew_p_vus        = normal_slew_p
let slew_n_vus        = normal_slew_n
let slew_plain_p_vus  = {$plain_plot}.plain_slew_p
let slew_plain_n_vus  = {$plain_plot}.plain_slew_n
let slew_forced_p_vus = {$forced_plot}.forced_slew_p
let slew_forced_n_vus = {$forced_plot}.forced_slew_n
let boost_ratio_p     = slew_p_vus/slew_plain_p_vus
let boost_ratio_n     = slew_n_vus/slew_plain_n_vus
let forced_ratio_p    = slew_forced_p_vus/slew_plain_p_vus
let forced_ratio_n    = slew_forced_n_vus/slew_plain_n_vus

* detector reference and window
let o1cm = (v(xst.xota.o1p) + v(xst.xota.o1n))/2
meas tran o1cm_start find o1cm at=441.7n
meas tran o1cs_start find v(xst.xota.o1cs) at=441.7n
meas tran det2_end find v(xst.xota.det2) at=439.4n
meas tran o1dm_end find o1dm at=499.5n
let o1cm_peak_mv = vecmax(abs(o1cm - o1cm_start)*window)*1000
let o1cs_err_mv  = (o1cs_start - o1cm_start)*1000
let det2_end_v   = det2_end
let o1dm_slew_mv = {$plain_plot}.plain_o1dm_peak*1000
let o1dm_end_mv  = o1dm_end*1000

* settling
let settle_ns       = normal_settle
let settle_plain_ns = {$plain_plot}.plain_settle

print error_pct e2 e3 boost_ratio_p boost_ratio_n forced_ratio_p forced_ratio_n
print boost_on_ns boost_off_ns o1cm_peak_mv o1cs_err_mv det2_end_v o1dm_slew_mv o1dm_end_mv
print slew_p_vus slew_n_vus slew_plain_p_vus slew_plain_n_vus slew_forced_p_vus slew_forced_n_vus
print settle_ns settle_plain_ns

* detector threshold against the slew
set rest_plot = $curplot
meas tran rest_p find v(xst.xota.o1p) at=441.5n
meas tran rest_n find v(xst.xota.o1n) at=441.5n
let rest_cm   = (rest_p + rest_n)/2
set rest_cm   = "$&rest_cm"

* side of the plain run's slew
let slew_high = {$plain_plot}.plain_o1dm_high
let slew_low  = -{$plain_plot}.plain_o1dm_low
let slew_peak = slew_high
let side      = 1
if slew_low > slew_high
  let slew_peak = slew_low
  let side      = -1
end
let reach = 0.1*side
let step  = 1m*side
let fine  = 20u*side
set reach = "$&reach"
set step  = "$&step"
set fine  = "$&fine"

* trip sweeps
* det2 turns over within about 0.1 mV of o1 drive, so the trip is found on a 1 mV grid and then
* on a 20 uV grid across that step. A sweep that never crosses the trip leaves its measure
* undefined and voids the run.
alter rtrip_p = 1
alter rtrip_n = 1
alter rtrip_cs = 1

let supply = v(vddb)
let half   = supply[0]/2
set half   = "$&half"

* threshold: o1 DM/2 swept out from zero on the slew's side, o1cs at the o1 common mode
* A detector already tripped at zero drive has a threshold of zero, and its sweep no crossing.
alter vtrip_cm dc = $rest_cm
alter vtrip_cs dc = $rest_cm
alter vtrip_dm dc = 0
dc vtrip_dm 0 $reach $step
let det2    = v(xst.xota.det2)
let dm_trip = 0
if det2[0] > $half
  meas dc dm_coarse when v(xst.xota.det2)=$half cross=1
  let dm_near = dm_coarse - 1m*{$rest_plot}.side
  let dm_far  = dm_coarse + 1m*{$rest_plot}.side
  if abs(dm_coarse) < 1m
    let dm_near = 0
  end
  set dm_near = "$&dm_near"
  set dm_far  = "$&dm_far"
  dc vtrip_dm $dm_near $dm_far $fine
  meas dc dm_cross when v(xst.xota.det2)=$half cross=1
  let dm_trip = abs(dm_cross)
end

* margins
let det_trip_mv        = dm_trip*1000
let det_slew_margin_mv = ({$rest_plot}.slew_peak - dm_trip)*1000
print det_trip_mv det_slew_margin_mv
.endc
.end
