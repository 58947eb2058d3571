* transfer: DC transfer of the furrow-slew stage after a wake through the co-simulated wake sequencer
* (rtl/wake_seq.sv in Icarus, benches/wake_seq_cosim.inc; build its image first with
* `make -f rtl/rtl.mk rtl`).
*
* The stage starts powered down (bias_en, amp_en, hold low); en rises just after clock edge 0 and the
* sequencer wakes the stage: bias_en at edge 2, amp_en and hold at edge 3, hold falls at edge 5,
* ready rises at edge 8. After ready the input steps through five DC levels, -FS, -FS/2, 0, +FS/2,
* +FS (FS = 0.15 V per side around vcm, 0.3 V differential), two samples each.
* Timing: 8 MHz; clock edge k at E_k = E0 + k T, E0 = 10 ns, T = 125 ns. The stage's phases are
*   env.inc's clkgen with t0 = E0 (phase 2 from E_k + 0.2 ns to E_k + 58.3 ns, phase 1 from
*   E_k + 60.5 ns to E_k + 122.8 ns). The sequencer's clk rises with each phase-2 rise (0 to vdd,
*   200 ps edges, through 500 Ohm); rst_n is low for the first 3 ns, then high (through 1 kOhm);
*   en rises at E0 + 1 ns (through 1 kOhm, 200 ps edges).
*   Input, through 200 Ohm per side: -FS from the start, then each level for the samples taken in
*   two successive phase 1s: -FS in periods 8 and 9, -FS/2 in 10 and 11, 0 in 12 and 13, +FS/2 in 14
*   and 15, +FS in 16 and 17; it steps in the middle of phase 2 (E_j + 30 ns, j = 10, 12, 14, 16).
*   Sample m (m = 1..10): taken at the end of the phase 1 of period j = m + 7, amplified in the
*   phase 2 of period j + 1, held on the next stage's capacitors after ph2l falls
*   (E_(j+1) + 57.4 ns) and read at E_(j+1) + 58.2 ns as v(ldp)-v(topp)-v(ldn)+v(topn). Its target
*   is 2 (vinp - vinn) at the input pins at E_j + 121.5 ns (ph1e still closed, the input settled).
*   Run: 2.325 us, max step 0.1 ns.
* Reading instant: the next stage's top plates float from ph2l's fall (their switches open about
*   0.2 ns after E + 57.4 ns), so the charge it holds is fixed from then on, and v(ldp)-v(topp)
*   equals that charge over Cl while the bottom plate is still driven from outp, until ph2n falls at
*   E + 58.3 ns; the read is flat (within 2 uV at typ) from E + 57.8 ns to E + 58.4 ns. After ph2n
*   falls both plates float, and the injection of the opening bottom-plate switch kicks them by up
*   to 0.2 V (signal-dependent); through the top plate's parasitic (about 1.2 % of Cl) this moves
*   v(ldp)-v(topp) by up to 2.2 mV per side although the held charge does not change. A read after
*   ph2n falls would count that bench artifact (at typ 0.21 % against 0.03 %); it is echoed for
*   the reader ("late read").
* Start: in power-down the summing nodes, the outputs and the capacitor plates behind open switches
*   float; ngspice's operating point (Newton, gmin and source stepping) fails on them at typ and its
*   transient operating point sets the start state (the run's log says so).
* Supplies: the stage's vdd and vddb pins each have their own source (Vdd, Vddb). The bench's own
*   circuits (the 10 uA reference mirror into iref, the next stage and its gate buffers, the
*   sequencer's output buffers) run from a separate bench supply vdde, and the phase sources are
*   ideal sources through 500 Ohm: none of them is counted in the power. The iref pin is the bench's
*   and is NOT counted in power_mw; its current is printed apart (iref_ua).
* Prints:
*   error_pct  worst |held sample - 2 (vinp - vinn)| over the 10 samples, in % of 1.2 V
*              (100 if ready is not high at the first sample: the wake failed, no transfer figure)
*   power_mw   average power drawn from the vdd and vddb pins over the nine whole clock periods
*              from E9 to E18 (after ready), at the corner's vdd
*   iref_ua    average current into the iref pin over the same periods (bench's, not in power_mw)
*   and one line per sample (level, held value, target, error) and a straight-line fit of held
*   against target (gain and offset), for the reader.
.include benches/env.inc
* 1 GOhm from every node to ground (.option rshunt, a bench setting): with the stage powered down
* or in phase 1, capacitor plates behind open switches float and the operating point fails at
* slow_cold; the shunt moves a held 0.3 V sample by ~30 uV over 58 ns, 1 % of the row's margin.
.option rshunt=1e9
.include cells/sc2x.spice
.include cells/furrow_slew.spice
.include benches/wake_seq_cosim.inc

.param fs=0.15 T=125n E0=10n
.csparam T={T} E0={E0} vddc={vdd}

Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vdde vdde 0 {vdd}
Xst vinp vinn outp outn vcm irefp ph1 ph1e ph2 bias_en amp_en hold vdd vddb 0 furrow_slew
* the reference current through a 0 V source, to read it
Viref iref irefp 0
Xref iref vdde 0 irefsrc
Xvcm vcm 0 vcmsrc
Xclk ph1 ph1e ph2 ph2n ph2l vdde 0 clkgen t0={E0}
Xld outp outn ldp ldn topp topn ph2n ph2l vcm vdde 0 nextstage

* ---- the wake sequencer and its inputs
Xseq clk rst_n en bias_en amp_en hold ready vdde 0 wake_seq_cosim
Vclk ck 0 pulse(0 {vdd} {E0} 0.2n 0.2n 62.3n {T})
Rclk ck clk 500
Cclk clk 0 5f
Vrst rs 0 pwl(0 0 3n 0 3.2n {vdd})
Rrst rs rst_n 1k
Ven ea 0 pwl(0 0 {E0 + 0.9n} 0 {E0 + 1.1n} {vdd})
Ren ea en 1k

* ---- input: five DC levels, two samples each, stepping at E_j + 30 ns (1 ns ramps)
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
Rinp ia vinp 200
Rinn ib vinn 200

.save v(ldp) v(ldn) v(topp) v(topn) v(vinp) v(vinn) v(ready) i(Vdd) i(Vddb) i(Viref)

.control
tran 0.1n 2.325u 0 0.1n
let ld = v(ldp) - v(topp) - v(ldn) + v(topn)
let vd = v(vinp) - v(vinn)
let np = length(time)
* value of a vector at time tq: linear interpolation between the two time points around it
* (used for the held samples, the targets and ready; no measure can fail here)
let err = vector(11)*0
let errl = vector(11)*0
let hv = vector(11)*0
let gv = vector(11)*0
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
let error_pct = vecmax(err)
let el = vecmax(errl)
echo "late read (E + 62 ns, both plates of the next stage floating): worst error $&el %"
* ready must be high before the first sample is taken (end of the phase 1 of period 8)
let tq = E0 + 8*T + 121.5n
let i1 = floor(np - mean(time ge tq)*np + 0.5)
let rdy = v(ready)[i1]
if rdy < vddc/2
  echo "transfer: ready is not high at the first sample: the wake failed, no transfer figure"
  let error_pct = 100
end
* straight-line fit of held against target over the 10 samples (for the reader)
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
* trapezoidal integrals over the window (the window's edges cost at most half a 0.1 ns step)
let tim = time
let h = tim[1,np-1] - tim[0,np-2]
let ptrap = mean(h*(ptot[1,np-1] + ptot[0,np-2])/2)*(np - 1)
let itrap = mean(h*(irf[1,np-1] + irf[0,np-2])/2)*(np - 1)
let power_mw = ptrap/(t2 - t1)*1000
let iref_ua = itrap/(t2 - t1)*1e6
print error_pct power_mw iref_ua
.endc
.end
