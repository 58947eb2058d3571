*-------------------------------------------------------------------------------
* phdrv.spice  furrow-slew switch drivers
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* Output pair: in = not c
*-------------------------------------------------------------------------------
* Two branches of equal delay, c and cb; two small cross-coupled inverters join the pre-final nodes
* so that c and cb cross at the same moment. All devices at L = 0.13 um, the logic length.
.subckt phdrv_pair in c cb vdd vss wn1=0.5u wp1=1u wn2=0.5u wp2=1u wtn=0.5u wtp=0.5u wnx=0.3u wpx=0.3u wnc=1u wpc=2u wnb=1u wpb=2u
* first inverter
XI1n  m   in  vss  vss  sg13_lv_nmos  w={wn1}  l=0.13u   $ m = c: drives both branches
XI1p  m   in  vdd  vdd  sg13_lv_pmos  w={wp1}  l=0.13u   $ twice the NMOS for equal edges
* c branch
XI2n  xc  m   vss  vss  sg13_lv_nmos  w={wn2}  l=0.13u   $ xc = not c, fan-out about 4 into the final c driver
XI2p  xc  m   vdd  vdd  sg13_lv_pmos  w={wp2}  l=0.13u
XFcn  c   xc  vss  vss  sg13_lv_nmos  w={wnc}  l=0.13u   $ final c driver: pulls the NMOS switch gates off
XFcp  c   xc  vdd  vdd  sg13_lv_pmos  w={wpc}  l=0.13u   $ final c driver: closes the switches, edge near 200 ps
* cb branch: an always-on transmission gate's delay stands for the missing inversion
XTn   m   vdd xb   vss  sg13_lv_nmos  w={wtn}  l=0.13u   $ delay gate: as slow as the c-branch inverter
XTp   m   vss xb   vdd  sg13_lv_pmos  w={wtp}  l=0.13u   $ delay gate: passes the rising edge
XFbn  cb  xb  vss  vss  sg13_lv_nmos  w={wnb}  l=0.13u   $ final cb driver: closes the PMOS switches (skew-trimmed)
XFbp  cb  xb  vdd  vdd  sg13_lv_pmos  w={wpb}  l=0.13u   $ final cb driver: opens them (skew-trimmed)
* cross-coupled deskew: each small inverter pulls the later of xc and xb along
XXan  xb  xc  vss  vss  sg13_lv_nmos  w={wnx}  l=0.13u
XXap  xb  xc  vdd  vdd  sg13_lv_pmos  w={wpx}  l=0.13u
XXbn  xc  xb  vss  vss  sg13_lv_nmos  w={wnx}  l=0.13u
XXbp  xc  xb  vdd  vdd  sg13_lv_pmos  w={wpx}  l=0.13u
* estimated wire loads
Cwm   m   vss  1f
Cwxc  xc  vss  1f
Cwxb  xb  vss  1f
.ends phdrv_pair

*-------------------------------------------------------------------------------
* Switch drivers
*-------------------------------------------------------------------------------
.subckt phdrv ph1 ph1e ph2 amp_en hold p1 p1b p1e p1eb p2 p2b eq eqb vdd vss

* ---- First gates
* amp_en enters the first gate of every chain: with amp_en low every switch is held open and no
* node behind the first gate toggles, whatever the clocks do. The amp_en NMOS sits next to the
* output, so a clock toggling under amp_en low moves only the grounded node between them.
* NAND2(ph, amp_en), minimum-ish: they load the bench
XG1n1  g1  amp_en  s1   vss  sg13_lv_nmos  w=0.6u  l=0.13u   $ p1 chain NAND: amp_en side
XG1n2  s1  ph1     vss  vss  sg13_lv_nmos  w=0.6u  l=0.13u   $ p1 chain NAND: clock side
XG1p1  g1  amp_en  vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u
XG1p2  g1  ph1     vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u
XGen1  ge  amp_en  s2   vss  sg13_lv_nmos  w=0.6u  l=0.13u   $ p1e chain NAND
XGen2  s2  ph1e    vss  vss  sg13_lv_nmos  w=0.6u  l=0.13u
XGep1  ge  amp_en  vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u
XGep2  ge  ph1e    vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u
XG2n1  g2  amp_en  s3   vss  sg13_lv_nmos  w=0.6u  l=0.13u   $ p2 chain NAND
XG2n2  s3  ph2     vss  vss  sg13_lv_nmos  w=0.6u  l=0.13u
XG2p1  g2  amp_en  vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u
XG2p2  g2  ph2     vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u
* eq chain: OAI21 = not((ph1 or hold) and amp_en)
XGqn1  gq  amp_en  s4   vss  sg13_lv_nmos  w=0.6u  l=0.13u
XGqn2  s4  ph1     vss  vss  sg13_lv_nmos  w=0.6u  l=0.13u
XGqn3  s4  hold    vss  vss  sg13_lv_nmos  w=0.6u  l=0.13u
XGqp1  gq  amp_en  vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u
XGqp2  gq  ph1     s5   vdd  sg13_lv_pmos  w=1.2u  l=0.13u   $ series pair, twice as wide
XGqp3  s5  hold    vdd  vdd  sg13_lv_pmos  w=1.2u  l=0.13u

* ---- Output pairs
* Final drivers scaled to their loads (same fan-out, so the four chains have the same delay and p1e
* keeps falling 1 ns before p1), for edges near 200 ps; within a pair, wnb and wpb set the cb edges
* so that c and cb cross within 17 ps at typ (31 ps at slow and slow_cold) in a transient with sc2x
* and the eq gate as load.
* p1: ~175 fF on p1 (4 input-switch NMOS gates), ~110 fF on p1b
Xo1 g1 p1  p1b  vdd vss phdrv_pair wn1=0.5u wp1=1u   wn2=0.8u wp2=1.6u wtn=1.2u wtp=1.2u wnx=0.3u  wpx=0.5u wnc=2.2u wpc=6u   wnb=3u   wpb=3.2u
* p1e: ~35 fF on p1e (2 NMOS 4/0.35), ~10 fF on p1eb
Xoe ge p1e p1eb vdd vss phdrv_pair wn1=0.3u wp1=0.6u wn2=0.3u wp2=0.6u wtn=0.5u wtp=0.5u wnx=0.15u wpx=0.3u wnc=0.6u wpc=1.2u wnb=0.5u wpb=0.5u
* p2: ~210 fF on p2 (4 phi2-switch NMOS gates), ~130 fF on p2b
Xo2 g2 p2  p2b  vdd vss phdrv_pair wn1=0.5u wp1=1u   wn2=0.8u wp2=1.6u wtn=1.2u wtp=1.2u wnx=0.3u  wpx=0.5u wnc=2.6u wpc=7u   wnb=3.4u wpb=3.8u
* eq: ~15 fF on eq (ota eq NMOS), ~10 fF on eqb (eq PMOS and the vsw restore)
Xoq gq eq  eqb  vdd vss phdrv_pair wn1=0.3u wp1=0.6u wn2=0.3u wp2=0.6u wtn=0.5u wtp=0.5u wnx=0.15u wpx=0.3u wnc=0.4u wpc=0.8u wnb=0.5u wpb=0.6u

* ---- Estimated wire loads
Cwg1    g1    vss  1f
Cwge    ge    vss  1f
Cwg2    g2    vss  1f
Cwgq    gq    vss  1f
Cwp1    p1    vss  10f   $ routing to sc2x
Cwp1b   p1b   vss  10f   $ routing to sc2x
Cwp1e   p1e   vss  10f   $ routing to sc2x
Cwp1eb  p1eb  vss  10f   $ routing to sc2x
Cwp2    p2    vss  10f   $ routing to sc2x
Cwp2b   p2b   vss  10f   $ routing to sc2x
Cweq    eq    vss  10f   $ routing to the ota
Cweqb   eqb   vss  10f   $ routing to the ota
.ends phdrv
