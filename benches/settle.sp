* settle: dynamic settling of the gain-of-two stage, full-scale steps at 8 MS/s
* The input alternates between +FS and -FS on successive samples (+-0.15 V per side around vcm), so
* the output moves 1.2 V differential between amplify phases. The figure is read on the next
* stage's capacitors after their switch opens, against the same sample after an amplify phase ten
* times longer (run "long"). A third run holds the boost switch node at vddb with a bench switch
* ("plain") for the slew ratio. Control pins are held at their running levels through 1 kOhm.
* Prints: error_pct (worst polarity, % of 1.2 V), o1cm_peak_mv, boost_off_ns, slew_p_vus, slew_n_vus,
* slew_plain_p_vus, slew_plain_n_vus, boost_ratio_p, boost_ratio_n.
.include benches/env.inc
* 1 GOhm from every node to ground (.option rshunt, a bench setting): with the stage powered down
* or in phase 1, capacitor plates behind open switches float and the operating point fails at
* slow_cold; the shunt moves a held 0.3 V sample by ~30 uV over 58 ns, 1 % of the row's margin.
.option rshunt=1e9
.include cells/sc2x.spice
.include cells/furrow_slew.spice

.param fs=0.15 wl=58.1n stretch=1 plain=0
* period k: ph1 [k*T+2.2n, k*T+64.5n], ph2 [k*T+66.7n, k*T+66.7n+wl]; the ph2 of period 2 is
* stretched in run "long", and the ph2 of period 3 follows it.
.param T=125n t2=250n t3={250n+66.7n+stretch*wl+0.2n}
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Xst vinp vinn outp outn vcm iref ph1 ph1e ph2 ben aen hld vdd vddb 0 furrow_slew
Xref iref vdd 0 irefsrc
Xvcm vcm 0 vcmsrc
Rben vdd ben 1k
Raen vdd aen 1k
Rhld hld 0 1k
Xld outp outn ldp ldn topp topn ph2n ph2l vcm vdd 0 nextstage
* boost hold-off for run "plain": a kit PMOS from vsw to vddb, off (gate at vdd) in the other runs
XMoff xst.xota.vsw g_off vddb vddb sg13_lv_pmos w=2u l=0.13u
Voff g_off 0 {vdd*(1-plain)}

* phases: periods 0, 1 normal; period 2 amplify phase of width stretch*wl; period 3 after it
Vp1 p1a 0 pwl(0 {vdd} 64.3n {vdd} 64.5n 0
+ {T+2n} 0 {T+2.2n} {vdd} {T+64.3n} {vdd} {T+64.5n} 0
+ {t2+2n} 0 {t2+2.2n} {vdd} {t2+64.3n} {vdd} {t2+64.5n} 0
+ {t3+2n} 0 {t3+2.2n} {vdd} {t3+64.3n} {vdd} {t3+64.5n} 0)
Vp1e pea 0 pwl(0 {vdd} 63.3n {vdd} 63.5n 0
+ {T+2n} 0 {T+2.2n} {vdd} {T+63.3n} {vdd} {T+63.5n} 0
+ {t2+2n} 0 {t2+2.2n} {vdd} {t2+63.3n} {vdd} {t2+63.5n} 0
+ {t3+2n} 0 {t3+2.2n} {vdd} {t3+63.3n} {vdd} {t3+63.5n} 0)
Vp2 p2a 0 pwl(0 0 66.5n 0 66.7n {vdd} {66.7n+wl} {vdd} {66.9n+wl} 0
+ {T+66.5n} 0 {T+66.7n} {vdd} {T+66.7n+wl} {vdd} {T+66.9n+wl} 0
+ {t2+66.5n} 0 {t2+66.7n} {vdd} {t2+66.7n+stretch*wl} {vdd} {t2+66.9n+stretch*wl} 0
+ {t3+66.5n} 0 {t3+66.7n} {vdd} {t3+66.7n+stretch*wl} {vdd} {t3+66.9n+stretch*wl} 0)
Rp1 p1a ph1 500
Rp1e pea ph1e 500
Rp2 p2a ph2 500
Rp2l p2l ph2l 500
Rp2n p2a ph2n 500
* the next stage's early phase: as ph2, falling 1 ns earlier
Vp2l p2l 0 pwl(0 0 66.5n 0 66.7n {vdd} {65.7n+wl} {vdd} {65.9n+wl} 0
+ {T+66.5n} 0 {T+66.7n} {vdd} {T+65.7n+wl} {vdd} {T+65.9n+wl} 0
+ {t2+66.5n} 0 {t2+66.7n} {vdd} {t2+65.7n+stretch*wl} {vdd} {t2+65.9n+stretch*wl} 0
+ {t3+66.5n} 0 {t3+66.7n} {vdd} {t3+65.7n+stretch*wl} {vdd} {t3+65.9n+stretch*wl} 0)
* input: sample k is +FS for even k, -FS for odd k; it changes in the middle of each amplify phase
Vinp ia 0 pwl(0 {vdd/2-fs} {T-30n} {vdd/2-fs} {T-29n} {vdd/2+fs} {t2-30n} {vdd/2+fs} {t2-29n} {vdd/2-fs}
+ {t3-30n} {vdd/2-fs} {t3-29n} {vdd/2+fs})
Vinn ib 0 pwl(0 {vdd/2+fs} {T-30n} {vdd/2+fs} {T-29n} {vdd/2-fs} {t2-30n} {vdd/2-fs} {t2-29n} {vdd/2+fs}
+ {t3-30n} {vdd/2+fs} {t3-29n} {vdd/2-fs})
Rinp ia vinp 200
Rinn ib vinn 200

* slew windows: each output's last 0.2 V before it reaches vcm +- 0.3 V, from vcm to vcm +- 0.2 V
* (the outputs are free in phase 1 and start each phase 2 near vcm, on the far side of it)
Bmid lvm 0 v={vdd/2}
Bhi lvh 0 v={vdd/2+0.2}
Blo lvl 0 v={vdd/2-0.2}
.save v(lvm) v(lvl) v(lvh) v(topp) v(topn) v(ldp) v(ldn) v(outp) v(outn) v(xst.xota.o1p) v(xst.xota.o1n) v(xst.xota.vsw)
.save @n.xst.xota.xmw1.nsg13_lv_pmos[ids] @n.xst.xota.xmt.nsg13_lv_pmos[ids]

.control
* Each sample is read 0.5 ns after the next stage's early phase ph2l has fallen and before ph2n
* falls (the bottom-plate switch opening would kick the floating pair, doc/notes/benches-cosim.md).
* run "long": the amplify phases of samples 2 and 3 ten times longer (sample 2 read at 897.4 ns,
* sample 3 at 1545.3 ns)
alterparam stretch=10
reset
tran 0.1n 1.55u 0 0.1n
let ld = v(ldp)-v(topp)-v(ldn)+v(topn)
meas tran ref2 find ld at=897.4n
meas tran ref3 find ld at=1545.3n
* run "plain": boost held off; period 3's amplify phase runs from 441.7 to 499.8 ns
alterparam stretch=1
alterparam plain=1
reset
tran 0.1n 502n 0 0.1n
meas tran pp0 when v(outp)=v(lvm) rise=1 td=441.7n
meas tran pp2 when v(outp)=v(lvh) rise=1 td=441.7n
meas tran pn0 when v(outn)=v(lvm) fall=1 td=441.7n
meas tran pn2 when v(outn)=v(lvl) fall=1 td=441.7n
* run "normal": samples 2 and 3 read at 374.5 and 499.5 ns
alterparam plain=0
reset
tran 0.1n 502n 0 0.1n
let ld = v(ldp)-v(topp)-v(ldn)+v(topn)
meas tran got2 find ld at=374.5n
meas tran got3 find ld at=499.5n
meas tran bp0 when v(outp)=v(lvm) rise=1 td=441.7n
meas tran bp2 when v(outp)=v(lvh) rise=1 td=441.7n
meas tran bn0 when v(outn)=v(lvm) fall=1 td=441.7n
meas tran bn2 when v(outn)=v(lvl) fall=1 td=441.7n
let win = (time gt 441.7n) * (time lt 499.8n)
let o1cm = (v(xst.xota.o1p)+v(xst.xota.o1n))/2
meas tran o1cm0 find o1cm at=441.7n
let dev = abs(o1cm - o1cm0) * win
let idyn = abs(@n.xst.xota.xmw1.nsg13_lv_pmos[ids])
let itail = abs(@n.xst.xota.xmt.nsg13_lv_pmos[ids])
let ton = (idyn gt 0.01*itail) * win * (time - 441.7n)
let e2 = abs(got2 - tran1.ref2)/1.2*100
let e3 = abs(got3 - tran1.ref3)/1.2*100
let error_pct = e2
if e3 > e2
  let error_pct = e3
end
let o1cm_peak_mv = vecmax(dev)*1000
let boost_off_ns = vecmax(ton)*1e9
let slew_p_vus = 0.2/(bp2-bp0)/1e6
let slew_n_vus = 0.2/(bn2-bn0)/1e6
let slew_plain_p_vus = 0.2/(tran2.pp2-tran2.pp0)/1e6
let slew_plain_n_vus = 0.2/(tran2.pn2-tran2.pn0)/1e6
let boost_ratio_p = slew_p_vus/slew_plain_p_vus
let boost_ratio_n = slew_n_vus/slew_plain_n_vus
print error_pct e2 e3 o1cm_peak_mv boost_off_ns slew_p_vus slew_n_vus slew_plain_p_vus slew_plain_n_vus boost_ratio_p boost_ratio_n
.endc
.end
