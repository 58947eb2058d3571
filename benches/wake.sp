*-------------------------------------------------------------------------------
* wake.sp  wake from enable to the first correct output
*-------------------------------------------------------------------------------
.include benches/env.inc
* 1 GOhm from every node to ground (.option rshunt, a bench setting): with the stage powered down
* or in phase 1, capacitor plates behind open switches float and the operating point fails at
* slow_cold; the shunt moves a held 0.3 V sample by ~30 uV over 58 ns, 1 % of the row's margin.
.option rshunt=1e9
.include cells/sc2x.spice
.include cells/furrow_slew.spice

.param start    = 0
.param en_phase = 0
.param settled  = 0
.param fs=0.15 T=125n E0=10n
.param ten={E0 + 1n + en_phase*(T - 2n)}
.param trel={E0 + 5*T + 2n}

* forcing pattern: act = 1 for start >= 1 in the wake run; b = start - 1; bits of b
.param act={min(start, 1)*(1 - settled)} b={max(start - 1, 0)}
.param bo1p={floor(b/4)} bo1n={floor(b/2) - 2*floor(b/4)} bvsw={b - 2*floor(b/2)}

.csparam T={T} E0={E0} ten={ten} trel={trel} vddc={vdd} start={start} en_phase={en_phase}

*-------------------------------------------------------------------------------
* Supplies
*-------------------------------------------------------------------------------
Vdd    vdd    0     {vdd}
Vddb   vddb   0     {vdd}
Vdde   vdde   0     {vdd}

*-------------------------------------------------------------------------------
* Stage
*-------------------------------------------------------------------------------
Xst    vinp vinn outp outn vcm iref ph1 ph1e ph2 bias_en amp_en hold vdd vddb 0 furrow_slew
Xref   iref   vdde  0      irefsrc
Xvcm   vcm    0     vcmsrc

*-------------------------------------------------------------------------------
* Phases and load
*-------------------------------------------------------------------------------
* The settled run's clocks start one period earlier, so that its operating point lies in a phase 1
* that has sampled the first input, and its first amplify phase at E0 is a whole sample.
Xclk   ph1 ph1e ph2 ph2n ph2l vdde 0 clkgen t0={E0 - settled*T}
Xld    outp outn ldp ldn topp topn ph2n ph2l vcm vdde 0 nextstage

*-------------------------------------------------------------------------------
* Sequencer
*-------------------------------------------------------------------------------
.include benches/wake_seq_cosim.inc
* The co-simulated sequencer runs once only in an ngspice process, so the settled run leaves it
* out and holds the control pins at their running levels.
.if (settled == 0)
Xseq   clk rst_n en bias_en amp_en hold ready vdde 0 wake_seq_cosim
.else
Rrbias vdde   bias_en  1k
Rramp  vdde   amp_en   1k
Rrhold hold   0        1k
Rready ready  0        1k
.endif

* clk rises with each phase-2 rise; parked low in the settled run
Vclk   ck     0     pulse(0 {vdd*(1 - settled)} {E0} 0.2n 0.2n 62.3n {T})
Rclk   ck     clk   500
Cclk   clk    0     5f
Vrst   rs     0     pwl(0 0 3n 0 3.2n {vdd})
Rrst   rs     rst_n 1k
Ven    ea     0     pwl(0 0 {ten - 0.1n} 0 {ten + 0.1n} {vdd})
Ren    ea     en    1k

*-------------------------------------------------------------------------------
* Input
*-------------------------------------------------------------------------------
* +FS from E_j + 30 ns to E_(j+1) + 30 ns for even j, -FS for odd j (-FS before E0 + 30 ns)
Vinp   ia     0     pulse({vdd/2 - fs} {vdd/2 + fs} {E0 + 29.5n} 1n 1n {T - 1n} {2*T})
Vinn   ib     0     pulse({vdd/2 + fs} {vdd/2 - fs} {E0 + 29.5n} 1n 1n {T - 1n} {2*T})
Rinp   ia     vinp  200
Rinn   ib     vinn  200

*-------------------------------------------------------------------------------
* Rail forcing
*-------------------------------------------------------------------------------
* o1p, o1n and vsw forced for starts 1 to 8, released at trel. Per node: an NMOS to vss, on
* while the node's bit is 0, and a PMOS to vdd, on while it is 1; both off after trel, for start 0
* and in the settled run. Strong against the ota's own drive of o1 (about 120 uA per side) and the
* eq gate across o1p/o1n while hold is high: at release, at typ, the forced o1 levels were within
* 67 mV of their rail in every start. vsw meets only the restore PMOS and the slow pull-up.
XFno1p xst.xota.o1p gno1p  0    0    sg13_lv_nmos  w=4u  l=0.13u   $ o1p to vss, 4x the eq NMOS
XFpo1p xst.xota.o1p gpo1p  vdd  vdd  sg13_lv_pmos  w=8u  l=0.13u   $ o1p to vdd, 4x the eq PMOS
XFno1n xst.xota.o1n gno1n  0    0    sg13_lv_nmos  w=4u  l=0.13u   $ o1n to vss
XFpo1n xst.xota.o1n gpo1n  vdd  vdd  sg13_lv_pmos  w=8u  l=0.13u   $ o1n to vdd
XFnvsw xst.xota.vsw gnvsw  0    0    sg13_lv_nmos  w=2u  l=0.13u   $ vsw to vss, 2x the restore PMOS
XFpvsw xst.xota.vsw gpvsw  vdd  vdd  sg13_lv_pmos  w=4u  l=0.13u   $ vsw to vdd

* gate drives: level until trel, then off within 0.2 ns, through 500 Ohm
Vgno1p a1     0     pwl(0 {vdd*act*(1 - bo1p)} {trel} {vdd*act*(1 - bo1p)} {trel + 0.2n} 0)
Vgpo1p a2     0     pwl(0 {vdd*(1 - act*bo1p)} {trel} {vdd*(1 - act*bo1p)} {trel + 0.2n} {vdd})
Vgno1n a3     0     pwl(0 {vdd*act*(1 - bo1n)} {trel} {vdd*act*(1 - bo1n)} {trel + 0.2n} 0)
Vgpo1n a4     0     pwl(0 {vdd*(1 - act*bo1n)} {trel} {vdd*(1 - act*bo1n)} {trel + 0.2n} {vdd})
Vgnvsw a5     0     pwl(0 {vdd*act*(1 - bvsw)} {trel} {vdd*act*(1 - bvsw)} {trel + 0.2n} 0)
Vgpvsw a6     0     pwl(0 {vdd*(1 - act*bvsw)} {trel} {vdd*(1 - act*bvsw)} {trel + 0.2n} {vdd})
Rg1    a1     gno1p 500
Rg2    a2     gpo1p 500
Rg3    a3     gno1n 500
Rg4    a4     gpo1n 500
Rg5    a5     gnvsw 500
Rg6    a6     gpvsw 500

*-------------------------------------------------------------------------------
* Probes
*-------------------------------------------------------------------------------
* Both runs step up to 1 ns. The corners of these pulse trains and of the step guard, connected
* to nothing, put a time point every 100 ps over 1.5 ns around every read: each held sample
* (E_k + 58.2 ns), each input read (E_k - 3.5 ns) and the release instant.
Vgh0   gh0    0     pulse(0 1 {E0 + T + 57.4n} 0.1n 0.1n 0.1n {T})
Vgh1   gh1    0     pulse(0 1 {E0 + T + 57.8n} 0.1n 0.1n 0.1n {T})
Vgh2   gh2    0     pulse(0 1 {E0 + T + 58.2n} 0.1n 0.1n 0.1n {T})
Vgh3   gh3    0     pulse(0 1 {E0 + T + 58.6n} 0.1n 0.1n 0.1n {T})
Vgi0   gi0    0     pulse(0 1 {E0 + 120.7n} 0.1n 0.1n 0.1n {T})
Vgi1   gi1    0     pulse(0 1 {E0 + 121.1n} 0.1n 0.1n 0.1n {T})
Vgi2   gi2    0     pulse(0 1 {E0 + 121.5n} 0.1n 0.1n 0.1n {T})
Vgi3   gi3    0     pulse(0 1 {E0 + 121.9n} 0.1n 0.1n 0.1n {T})
Xgr    stepguard  t0={trel - 0.8n}

.save v(ldp) v(ldn) v(topp) v(topn) v(vinp) v(vinn) v(hold) v(xst.eq) v(xst.xota.o1p)
.save v(xst.xota.o1n) v(xst.xota.vsw)
* output and sequencer lines for the datasheet's plot
.save v(outp) v(outn) v(en) v(bias_en) v(amp_en) v(ready)

*-------------------------------------------------------------------------------
* Runs
*-------------------------------------------------------------------------------
.control
set wr_singlescale
set wr_vecnames

* wake run
tran 0.1n 1.075u 0 1n
set wake_plot = $curplot
let ld = v(ldp) - v(topp) - v(ldn) + v(topn)
let vd = v(vinp) - v(vinn)
let wake_out = v(outp) - v(outn)
wrdata wake.txt wake_out v(en) v(bias_en) v(amp_en) v(hold) v(ready)

* Values at an instant tq are interpolated between the two time points around it, so that no
* measure can fail.
let np = length(time)
let tq = trel
let i1 = floor(np - mean(time ge tq)*np + 0.5)
let fr = (tq - time[i1-1])/(time[i1] - time[i1-1])
let x = v(xst.xota.o1p)
let o1p_rel = x[i1-1] + (x[i1] - x[i1-1])*fr
let x = v(xst.xota.o1n)
let o1n_rel = x[i1-1] + (x[i1] - x[i1-1])*fr
let x = v(xst.xota.vsw)
let vsw_rel = x[i1-1] + (x[i1] - x[i1-1])*fr
let x = v(xst.eq)
let eq_rel = x[i1-1] + (x[i1] - x[i1-1])*fr
let x = v(hold)
let hold_rel = x[i1-1] + (x[i1] - x[i1-1])*fr

* samples 1 to 8 and their inputs
let held = vector(9)*0
let vin  = vector(9)*0
let k = 1
while k <= 8
  let tq = E0 + k*T + 58.2n
  let i1 = floor(np - mean(time ge tq)*np + 0.5)
  let held[k] = ld[i1-1] + (ld[i1] - ld[i1-1])*(tq - time[i1-1])/(time[i1] - time[i1-1])
  let tq = E0 + (k - 1)*T + 121.5n
  let i1 = floor(np - mean(time ge tq)*np + 0.5)
  let vin[k] = vd[i1-1] + (vd[i1] - vd[i1-1])*(tq - time[i1-1])/(time[i1] - time[i1-1])
  let k = k + 1
end

* settled run
* The same stage and mismatch, enabled from its operating point. Its samples 1 (+FS) and 2 (-FS)
* each follow a full-scale sample of the other sign, as every sample of a running stage does.
alterparam settled=1
reset
tran 0.1n 320n 0 1n
set settled_plot = $curplot
let ld = v(ldp) - v(topp) - v(ldn) + v(topn)
let vd = v(vinp) - v(vinn)
let np = length(time)
let settled_held = vector(3)*0
let settled_vin = vector(3)*0
let k = 1
while k <= 2
  let tq = E0 + k*T + 58.2n
  let i1 = floor(np - mean(time ge tq)*np + 0.5)
  let settled_held[k] = ld[i1-1] + (ld[i1] - ld[i1-1])*(tq - time[i1-1])/(time[i1] - time[i1-1])
  let tq = E0 + (k - 1)*T + 121.5n
  let i1 = floor(np - mean(time ge tq)*np + 0.5)
  let settled_vin[k] = vd[i1-1] + (vd[i1] - vd[i1-1])*(tq - time[i1-1])/(time[i1] - time[i1-1])
  let k = k + 1
end

* each sample against the settled sample of its input and against twice its input
setplot $wake_plot
let settled_err = vector(9)*0
let gain_err = vector(9)*0
let k = 1
while k <= 8
  let parity = k - 2*floor(k/2)
  let reference = {$settled_plot}.settled_held[2 - parity]
  let settled_err[k] = abs(held[k] - reference)/1.2*100
  let gain_err[k] = abs(held[k] - 2*vin[k])/1.2*100
  let kk = k
  let hh = held[k]
  let vv = vin[k]
  let es = settled_err[k]
  let eg = gain_err[k]
  echo "sample $&kk: input $&vv V diff, held $&hh V, $&es % from the settled sample, $&eg % from 2 x input"
  let k = k + 1
end
let s1 = {$settled_plot}.settled_held[1]
let s2 = {$settled_plot}.settled_held[2]
let v1 = {$settled_plot}.settled_vin[1]
let v2 = {$settled_plot}.settled_vin[2]
echo "settled samples: $&s1 V at input $&v1 V diff, $&s2 V at input $&v2 V diff"
let settled_gain_err_pct = abs(s1 - 2*v1)/1.2*100
if abs(s2 - 2*v2)/1.2*100 > settled_gain_err_pct
  let settled_gain_err_pct = abs(s2 - 2*v2)/1.2*100
end

* first sample k0 from which every sample to sample 8 is correct by both
let k0 = 9
let k = 8
while k >= 1
  if settled_err[k] <= 0.1
    if gain_err[k] <= 0.25
      if k0 = k + 1
        let k0 = k
      end
    end
  end
  let k = k - 1
end
if k0 <= 8
  let wake_ns = (E0 + k0*T + 58.4n - ten)*1e9
  let wake_settled_err_pct = settled_err[k0]
  let wake_gain_err_pct = gain_err[k0]
else
  echo "wake: sample 8, the last of the run, is not correct: no wake"
  let wake_ns = 9999
  let wake_settled_err_pct = settled_err[8]
  let wake_gain_err_pct = gain_err[8]
end
if eq_rel > 0.1*vddc
  echo "wake: eq is not off at the release instant: the release is misplaced, no figure"
  let wake_ns = 9999
end
if hold_rel > 0.1*vddc
  echo "wake: hold is not low at the release instant: the release is misplaced, no figure"
  let wake_ns = 9999
end
let first_sample = k0
print start en_phase wake_ns first_sample wake_settled_err_pct wake_gain_err_pct settled_gain_err_pct
print o1p_rel o1n_rel vsw_rel eq_rel hold_rel
.endc
.end
