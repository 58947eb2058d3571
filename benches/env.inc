*-------------------------------------------------------------------------------
* env.inc  bench surroundings of the furrow-slew stage
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* Phases
*-------------------------------------------------------------------------------
* 8 MS/s, 200 ps edges, 2 ns non-overlap; t0: start of the first amplify phase
.subckt clkgen ph1 ph1e ph2 ph2n ph2l vdd vss t0=0
Vph2   a2  vss  pulse(0 {vdd} {t0} 0.2n 0.2n 58.1n 125n)
Vph2l  al  vss  pulse(0 {vdd} {t0} 0.2n 0.2n 57.1n 125n)
Vph2n  an  vss  pulse(0 {vdd} {t0} 0.2n 0.2n 58.1n 125n)
Vph1   a1  vss  pulse(0 {vdd} {t0+60.3n} 0.2n 0.2n 62.3n 125n)
Vph1e  ae  vss  pulse(0 {vdd} {t0+60.3n} 0.2n 0.2n 61.3n 125n)
* inverter-like drive
R2     a2  ph2   500
R1     a1  ph1   500
Re     ae  ph1e  500
* the next stage's phase 2 and early phase
R2n    an  ph2n  500
R2l    al  ph2l  500
* wires
Cw2    ph2   vss  5f
Cw1    ph1   vss  5f
Cwe    ph1e  vss  5f
.ends clkgen

*-------------------------------------------------------------------------------
* Load
*-------------------------------------------------------------------------------
* Bottom-plate sampler of the next stage, 1 pF per side. The sample is v(ldp)-v(topp) minus
* v(ldn)-v(topn), read after ph2l has fallen and before ph2n falls: once the bottom-plate switch
* opens too, its injection kicks the floating pair and moves that difference through the top
* plate's parasitic (Notes: the co-simulating benches, "A held sample read after the load's
* bottom-plate switch opened").
.subckt nextstage outp outn ldp ldn topp topn ph2 ph2l vcm vdd vss
* gate drives
XIa   m     ph2   vss  vss  sg13_lv_nmos  w=1u  l=0.13u
XIb   m     ph2   vdd  vdd  sg13_lv_pmos  w=2u  l=0.13u
XIc   c     m     vss  vss  sg13_lv_nmos  w=2u  l=0.13u
XId   c     m     vdd  vdd  sg13_lv_pmos  w=4u  l=0.13u
XJa   me    ph2l  vss  vss  sg13_lv_nmos  w=1u  l=0.13u
XJb   me    ph2l  vdd  vdd  sg13_lv_pmos  w=2u  l=0.13u
XJc   ce    me    vss  vss  sg13_lv_nmos  w=2u  l=0.13u
XJd   ce    me    vdd  vdd  sg13_lv_pmos  w=4u  l=0.13u
* input plates, closed in phase 2
XSp   outp  ldp   c    m    vdd  vss  tg  wn=6u  wp=12u  l=0.35u  lp=0.13u  ng=1  ngp=2
XSn   outn  ldn   c    m    vdd  vss  tg  wn=6u  wp=12u  l=0.35u  lp=0.13u  ng=1  ngp=2
* capacitors
XClp  topp  ldp   cap_cmim  w=25.82u  l=25.82u
XCln  topn  ldn   cap_cmim  w=25.82u  l=25.82u
* top plates to vcm, opened by ph2l 1 ns before ph2
XTp   topp  vcm   ce   me   vdd  vss  tg  wn=6u  wp=12u  l=0.35u  lp=0.13u  ng=1  ngp=2
XTn   topn  vcm   ce   me   vdd  vss  tg  wn=6u  wp=12u  l=0.35u  lp=0.13u  ng=1  ngp=2
.ends nextstage

*-------------------------------------------------------------------------------
* Reference current
*-------------------------------------------------------------------------------
* 10 uA, compliance-limited: with iref pulled to vdd it carries no current.
.subckt irefsrc iref vdd vss
Iset  d     vss  10u
XMd   d     d    vdd  vdd  sg13_lv_pmos  w=5u  l=1u
XMo   iref  d    vdd  vdd  sg13_lv_pmos  w=5u  l=1u
.ends irefsrc

*-------------------------------------------------------------------------------
* Step guard
*-------------------------------------------------------------------------------
* Connected to nothing: the corners of these single pulses put a time point every 100 ps from t0
* to t0 + 1.5 ns, so that a run that steps up to 1 ns keeps a 100 ps step around a read.
.subckt stepguard t0=0
V0    g0  0  pulse(0 1 {t0}      0.1n 0.1n 0.1n)
V1    g1  0  pulse(0 1 {t0+0.4n} 0.1n 0.1n 0.1n)
V2    g2  0  pulse(0 1 {t0+0.8n} 0.1n 0.1n 0.1n)
V3    g3  0  pulse(0 1 {t0+1.2n} 0.1n 0.1n 0.1n)
.ends stepguard

*-------------------------------------------------------------------------------
* Common mode
*-------------------------------------------------------------------------------
* vcm through 50 Ohm
.subckt vcmsrc vcm vss
Vc    a     vss  {vdd/2}
Rc    a     vcm  50
.ends vcmsrc
