*-------------------------------------------------------------------------------
* transfer.sp  DC transfer after a co-simulated wake
*-------------------------------------------------------------------------------
.include benches/env.inc
* 1 GOhm from every node to ground (.option rshunt, a bench setting): with the stage powered down
* or in phase 1, capacitor plates behind open switches float and the operating point fails at
* slow_cold; the shunt moves a held 0.3 V sample by ~30 uV over 58 ns, 1 % of the row's margin.
.option rshunt=1e9
.include cells/sc2x.spice
.include cells/furrow_slew.spice
* needs the sequencer's image: make -f rtl/rtl.mk rtl
.include benches/wake_seq_cosim.inc

* full scale per side, clock period, clock edge 0
.param fs=0.15 T=125n E0=10n
.csparam T={T} E0={E0} vddc={vdd}

*-------------------------------------------------------------------------------
* Supplies
*-------------------------------------------------------------------------------
* The bench's own circuits run from vdde: none of them is counted in the power.
Vdd    vdd    0     {vdd}
Vddb   vddb   0     {vdd}
Vdde   vdde   0     {vdd}

*-------------------------------------------------------------------------------
* Stage
*-------------------------------------------------------------------------------
Xst    vinp vinn outp outn vcm irefp ph1 ph1e ph2 bias_en amp_en hold vdd vddb 0 furrow_slew

*-------------------------------------------------------------------------------
* Reference and common mode
*-------------------------------------------------------------------------------
* iref is the bench's and is not counted in power_mw
Viref  iref   irefp  0                 $ reads the reference current
Xref   iref   vdde   0      irefsrc
Xvcm   vcm    0      vcmsrc

*-------------------------------------------------------------------------------
* Phases and load
*-------------------------------------------------------------------------------
Xclk   ph1 ph1e ph2 ph2n ph2l vdde 0 clkgen t0={E0}
Xld    outp outn ldp ldn topp topn ph2n ph2l vcm vdde 0 nextstage

*-------------------------------------------------------------------------------
* Sequencer
*-------------------------------------------------------------------------------
Xseq   clk rst_n en bias_en amp_en hold ready vdde 0 wake_seq_cosim

* clk rises with each phase-2 rise
Vclk   ck     0      pulse(0 {vdd} {E0} 0.2n 0.2n 62.3n {T})
Rclk   ck     clk    500
Cclk   clk    0      5f

* rst_n low for the first 3 ns
Vrst   rs     0      pwl(0 0 3n 0 3.2n {vdd})
Rrst   rs     rst_n  1k

* en rises at E0 + 1 ns
Ven    ea     0      pwl(0 0 {E0 + 0.9n} 0 {E0 + 1.1n} {vdd})
Ren    ea     en     1k

*-------------------------------------------------------------------------------
* Input
*-------------------------------------------------------------------------------
* -FS, -FS/2, 0, +FS/2, +FS, two samples each, stepping at E_j + 30 ns (1 ns ramps)
Vinp ia 0 pwl(0 {vdd/2 - fs}
+ {E0 + 10*T + 29.5n} {vdd/2 - fs}   {E0 + 10*T + 30.5n} {vdd/2 - fs/2}
+ {E0 + 12*T + 29.5n} {vdd/2 - fs/2} {E0 + 12*T + 30.5n} {vdd/2}
+ {E0 + 14*T + 29.5n} {vdd/2}        {E0 + 14*T + 30.5n} {vdd/2 + fs/2}
+ {E0 + 16*T + 29.5n} {vdd/2 + fs/2} {E0 + 16*T + 30.5n} {vdd/2 + fs})
Vinn ib 0 pwl(0 {vdd/2 + fs}
+ {E0 + 10*T + 29.5n} {vdd/2 + fs}   {E0 + 10*T + 30.5n} {vdd/2 + fs/2}
+ {E0 + 12*T + 29.5n} {vdd/2 + fs/2} {E0 + 12*T + 30.5n} {vdd/2}
+ {E0 + 14*T + 29.5n} {vdd/2}        {E0 + 14*T + 30.5n} {vdd/2 - fs/2}
+ {E0 + 16*T + 29.5n} {vdd/2 - fs/2} {E0 + 16*T + 30.5n} {vdd/2 - fs})

* source resistance
Rinp   ia     vinp   200
Rinn   ib     vinn   200

*-------------------------------------------------------------------------------
* Probes
*-------------------------------------------------------------------------------
* The run steps up to 1 ns. This source, connected to nothing, puts a corner every 100 ps in four
* windows of every period from E8 on, so the step stays at or under 100 ps there: 57.0 to 59.0 ns
* (ph2l falls, the held read at 58.2 ns, ph2 falls), 61.5 to 62.5 ns (the late read), 121.0 to
* 122.4 ns (the input read at 121.5 ns, ph1e falls) and the last 0.4 ns before the next edge, where
* the power window starts and ends.
Vguard guard  0      pwl(0 0 57n 0 57.1n 0 57.2n 0 57.3n 0 57.4n 0 57.5n 0 57.6n 0 57.7n 0 57.8n 0
+ 57.9n 0 58n 0 58.1n 0 58.2n 0 58.3n 0 58.4n 0 58.5n 0 58.6n 0 58.7n 0 58.8n 0
+ 58.9n 0 59n 0 61.5n 0 61.6n 0 61.7n 0 61.8n 0 61.9n 0 62n 0 62.1n 0 62.2n 0
+ 62.3n 0 62.4n 0 62.5n 0 121n 0 121.1n 0 121.2n 0 121.3n 0 121.4n 0 121.5n 0 121.6n 0
+ 121.7n 0 121.8n 0 121.9n 0 122n 0 122.1n 0 122.2n 0 122.3n 0 122.4n 0 124.6n 0
+ 124.7n 0 124.8n 0 124.9n 0 125n 0) r=0 td={E0 + 8*T}

.save v(ldp) v(ldn) v(topp) v(topn) v(vinp) v(vinn) v(ready) i(Vdd) i(Vddb) i(Viref)

*-------------------------------------------------------------------------------
* Runs
*-------------------------------------------------------------------------------
.control
* In power-down the plates behind open switches float, the operating point fails at typ, and the
* transient operating point sets the start state (the run's log says so).
tran 0.1n 2.325u 0 1n

* held samples
let ld = v(ldp) - v(topp) - v(ldn) + v(topn)
let vd = v(vinp) - v(vinn)
let np = length(time)
* values at tq by linear interpolation, where no measure can fail
let err = vector(11)*0
let errl = vector(11)*0
let hv = vector(11)*0
let gv = vector(11)*0
* Sample m is read at E + 58.2 ns, after ph2l's fall fixes the held charge and before ph2n falls:
* then both plates float, and the opening switch's kick moves v(ldp)-v(topp) by up to 2.2 mV per side
* through the top plate's parasitic. The late read at E + 62 ns shows that bench artifact.
let m = 1
while m <= 10
  let tq = E0 + (m + 8)*T + 58.2n
  let i1 = floor(np - mean(time ge tq)*np + 0.5)
  let held = ld[i1-1] + (ld[i1] - ld[i1-1])*(tq - time[i1-1])/(time[i1] - time[i1-1])
  let tq = E0 + (m + 7)*T + 121.5n
  let i1 = floor(np - mean(time ge tq)*np + 0.5)
  let vin = vd[i1-1] + (vd[i1] - vd[i1-1])*(tq - time[i1-1])/(time[i1] - time[i1-1])
  let tq = E0 + (m + 8)*T + 62n
  let i1 = floor(np - mean(time ge tq)*np + 0.5)
  let late = ld[i1-1] + (ld[i1] - ld[i1-1])*(tq - time[i1-1])/(time[i1] - time[i1-1])
  let errl[m] = abs(late - 2*vin)/1.2*100
  let hv[m] = held
  let gv[m] = 2*vin
  let err[m] = abs(held - 2*vin)/1.2*100
  let mm = m
  let ee = err[m]
  echo "sample $&mm: input $&vin V diff, held $&held V, target 2 x input, error $&ee %"
  let m = m + 1
end

* figures
let error_pct = vecmax(err)
let el = vecmax(errl)
echo "late read (E + 62 ns, both plates of the next stage floating): worst error $&el %"

* wake check: ready high at the first sample (end of the phase 1 of period 8)
let tq = E0 + 8*T + 121.5n
let i1 = floor(np - mean(time ge tq)*np + 0.5)
let rdy = v(ready)[i1]
if rdy < vddc/2
  echo "transfer: ready is not high at the first sample: the wake failed, no transfer figure"
  let error_pct = 100
end

* straight-line fit of held against target, for the reader
let sx = mean(gv)*11
let sy = mean(hv)*11
let sxx = mean(gv*gv)*11
let sxy = mean(gv*hv)*11
let gfit = (10*sxy - sx*sy)/(10*sxx - sx*sx)
let ofit_mv = (sy - gfit*sx)/10*1000
let gerr_pct = (gfit - 1)*100
echo "fit: held = (1 + $&gerr_pct %) x target + $&ofit_mv mV"

* power over the whole periods E9..E18, after ready
let t1 = E0 + 9*T
let t2 = E0 + 18*T
let win = (time ge t1)*(time lt t2)
let ptot = -(i(Vdd) + i(Vddb))*vddc*win
let irf = i(Viref)*win
* trapezoidal integrals (the window's edges cost at most half a 0.1 ns step)
let tim = time
let h = tim[1,np-1] - tim[0,np-2]
let ptrap = mean(h*(ptot[1,np-1] + ptot[0,np-2])/2)*(np - 1)
let itrap = mean(h*(irf[1,np-1] + irf[0,np-2])/2)*(np - 1)
let power_mw = ptrap/(t2 - t1)*1000
let iref_ua = itrap/(t2 - t1)*1e6
print error_pct power_mw iref_ua
.endc
.end
