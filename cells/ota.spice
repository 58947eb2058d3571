*-------------------------------------------------------------------------------
* ota.spice  furrow-slew amplifier core with slew boost
*-------------------------------------------------------------------------------
.subckt ota inp inn outp outn senp senn vcm cm1o cm1i vbp vbpc vbn vbnc vbns vo1ref eq eqb amp_en vdd
+ vddb vss

*-------------------------------------------------------------------------------
* Enable: local bias lines
*-------------------------------------------------------------------------------
XMinvp  ampb  amp_en vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u
XMinvn  ampb  amp_en vss  vss  sg13_lv_nmos w=0.3u l=0.13u
XMbpn   vbp   amp_en vbpl vss  sg13_lv_nmos w=0.5u l=0.13u       $ pass gates carry gate charge only
XMbpp   vbp   ampb   vbpl vdd  sg13_lv_pmos w=0.5u l=0.13u
XMbpu   vbpl  amp_en vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u       $ power-down: PMOS sources off
XMbnn   vbn   amp_en vbnl vss  sg13_lv_nmos w=0.5u l=0.13u
XMbnp   vbn   ampb   vbnl vdd  sg13_lv_pmos w=0.5u l=0.13u
XMbnd   vbnl  ampb   vss  vss  sg13_lv_nmos w=0.5u l=0.13u       $ power-down: NMOS sources off
XMbsn   vbns  amp_en vbnsl vss sg13_lv_nmos w=0.5u l=0.13u
XMbsp   vbns  ampb   vbnsl vdd sg13_lv_pmos w=0.5u l=0.13u
XMbsd   vbnsl ampb   vss  vss  sg13_lv_nmos w=0.5u l=0.13u       $ power-down: sinks off

*-------------------------------------------------------------------------------
* Stage 1: folded cascode
*-------------------------------------------------------------------------------
* The noise is kT/Cc times the fold's gm over the pair's, so Cc and the pair's current are large
* and the fold runs at low gm/I where its headroom allows.
XMT     tail  vbpl   vdd  vdd  sg13_lv_pmos w=80u l=0.5u ng=8    $ tail 160 uA at 2 uA/um
XM1     xp    inp    tail vdd  sg13_lv_pmos w=160u l=0.25u ng=16 $ input pair, weak inversion at 80 uA each
XM2     xn    inn    tail vdd  sg13_lv_pmos w=160u l=0.25u ng=16
XMSp    xp    vbnsl  vss  vss  sg13_lv_nmos w=70u l=1u ng=8      $ sink about 420 uA at gm/I 10, 0.05 V in
XMSn    xn    vbnsl  vss  vss  sg13_lv_nmos w=70u l=1u ng=8      $ hand at slow; tail + tail boost is 320 uA
XMC1p   o1p   vbnc   xp   vss  sg13_lv_nmos w=80u l=0.25u ng=4   $ one cascode: x is the fold node and
XMC1n   o1n   vbnc   xn   vss  sg13_lv_nmos w=80u l=0.25u ng=4   $ Cc's low-Z return
XMPCp   o1p   vbpc   pp   vdd  sg13_lv_pmos w=160u l=0.25u ng=8
XMPCn   o1n   vbpc   pn   vdd  sg13_lv_pmos w=160u l=0.25u ng=8
XMTPp   pp    cm1i   vdd  vdd  sg13_lv_pmos w=96u l=1u ng=8      $ top source about 340 uA at gm/I 6, set by
XMTPn   pn    cm1i   vdd  vdd  sg13_lv_pmos w=96u l=1u ng=8      $ CMFB1; 2 x tail + the cascodes' least
XCcp    outp  xp     cap_cmim w=44u l=44u                        $ Cc 2.9 pF: 37 MHz crossover at typ
XCcn    outn  xn     cap_cmim w=44u l=44u

*-------------------------------------------------------------------------------
* Stage 2: class AB
*-------------------------------------------------------------------------------
XMONp   outp  o1p    vss  vss  sg13_lv_nmos w=6u l=0.25u ng=2    $ pull-down, Iq 75 uA from vo1ref; L for stage-2 gain
XMONn   outn  o1n    vss  vss  sg13_lv_nmos w=6u l=0.25u ng=2
XMIp    dp    o1n    vss  vss  sg13_lv_nmos w=1.78u l=0.25u      $ inverted copy 21 uA; wider feeds the o1 CM to the output
XMIn    dn    o1p    vss  vss  sg13_lv_nmos w=1.78u l=0.25u
XMDp    dp    dp     vdd  vdd  sg13_lv_pmos w=15u l=0.25u
XMDn    dn    dn     vdd  vdd  sg13_lv_pmos w=15u l=0.25u
XMOPp   outp  dp     vdd  vdd  sg13_lv_pmos w=60u l=0.25u ng=6   $ pull-up, 4 x the diode
XMOPn   outn  dn     vdd  vdd  sg13_lv_pmos w=60u l=0.25u ng=6

*-------------------------------------------------------------------------------
* CMFB1: o1 common mode to the top sources
*-------------------------------------------------------------------------------
XMK1a   t1a   vbnl   vss  vss  sg13_lv_nmos w=5u l=1u            $ 10 uA each
XMK1b   t1b   vbnl   vss  vss  sg13_lv_nmos w=5u l=1u
XMS1a   vdd   o1p    t1a  vss  sg13_lv_nmos w=4u l=1u            $ NMOS pairs: tails 0.3 V under o1, room at 1.08 V
XMS1b   vdd   o1n    t1b  vss  sg13_lv_nmos w=4u l=1u
XMR1a   cm1o  vo1ref t1a  vss  sg13_lv_nmos w=4u l=1u
XMR1b   cm1o  vo1ref t1b  vss  sg13_lv_nmos w=4u l=1u
XMD1    cm1o  cm1o   vdd  vdd  sg13_lv_pmos w=2.86u l=1u      $ 10 uA diode; top sources about 34 x
XMD1x   cm1o  amp_en vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u       $ power-down: top sources off
XCm1p   cm1o  o1p    cap_cmim w=18u l=18u                        $ 490 fF: the CM loop's dominant pole,
XCm1n   cm1o  o1n    cap_cmim w=18u l=18u                        $ the DM cancels at cm1o

*-------------------------------------------------------------------------------
* CMFB2: output common mode to the mirror diodes
*-------------------------------------------------------------------------------
* The outputs are averaged by resistors, which stay linear over the whole swing where a pair on each
* output saturated. A proportional path (c2s) sets the loop's speed and an integrator (c3) removes
* its static error and carries the authority.

* sense
XRcp    senp  cmx    vss  rhigh w=0.5u l=150u                   $ 450 kOhm each: A0 -0.3 dB; longer costs
XRcn    senn  cmx    vss  rhigh w=0.5u l=150u                   $ pm_cm2 through the distributed RC

* proportional path
XMK2    t2    vbnl   vss  vss  sg13_lv_nmos w=2u l=1u            $ 3.3 uA
XMS2    c2s   cmx    t2   vss  sg13_lv_nmos w=2u l=0.5u          $ weak inversion; small gate load on cmx
XMR2    vdd   vcm    t2   vss  sg13_lv_nmos w=2u l=0.5u
XMD2    c2s   c2s    vdd  vdd  sg13_lv_pmos w=0.5u l=0.5u
XMJ2p   dp    c2s    vdd  vdd  sg13_lv_pmos w=1.5u l=0.5u        $ 3 x the diode: fc_cm2 near 12 MHz at typ
XMJ2n   dn    c2s    vdd  vdd  sg13_lv_pmos w=1.5u l=0.5u

* integrator
XMK3    t3    vbnl   vss  vss  sg13_lv_nmos w=1u l=1u            $ 1.5 uA: slews c3 at 3.5 V/us
XMS3    c3    cmx    t3   vss  sg13_lv_nmos w=1u l=1u
XMR3    c3r   vcm    t3   vss  sg13_lv_nmos w=1u l=1u
XRD3    vdd   d3     vss  rhigh w=0.5u l=54u                    $ 160 kOhm: load is a 1/6 replica of XMJ3
XRM3    vdd   m3     vss  rhigh w=0.5u l=54u                    $ with its resistor, so c3 sits at c3r
XMD3    c3r   c3r    d3   vdd  sg13_lv_pmos w=0.5u l=0.5u
XMM3    c3    c3r    m3   vdd  sg13_lv_pmos w=0.5u l=0.5u
XC3     c3    vdd    cap_cmim w=16u l=16u                        $ 0.38 pF: PI zero near 3 to 4 MHz
XMPc3   c3    amp_en vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u       $ power-down: XMJ3 off
XRJp    vdd   j3p    vss  rhigh w=0.5u l=9u                     $ 27 kOhm: lowers XMJ3's gm, so XC3 stays small
XRJn    vdd   j3n    vss  rhigh w=0.5u l=9u
XMJ3p   dp    c3     j3p  vdd  sg13_lv_pmos w=3u l=0.5u          $ 0 to 20 uA; 5.4 uA at typ
XMJ3n   dn    c3     j3n  vdd  sg13_lv_pmos w=3u l=0.5u
XMKp    dp    vbnl   vss  vss  sg13_lv_nmos w=2u l=1u            $ fixed 3.3 uA: the integrator can also
XMKn    dn    vbnl   vss  vss  sg13_lv_nmos w=2u l=1u            $ take current out of dp
XMPdp   dp    amp_en vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u       $ power-down: output PMOS off
XMPdn   dn    amp_en vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u

*-------------------------------------------------------------------------------
* Equalizer and o1 power-down
*-------------------------------------------------------------------------------
XMEn    o1p   eq     o1n  vss  sg13_lv_nmos w=3u l=0.35u         $ L 0.35: conducts at mid-rail at slow_cold, 3.7 kOhm
XMEp    o1p   eqb    o1n  vdd  sg13_lv_pmos w=4u l=0.13u ng=2
XMPo1p  o1p   ampb   vss  vss  sg13_lv_nmos w=0.3u l=0.13u       $ power-down: output NMOS off
XMPo1n  o1n   ampb   vss  vss  sg13_lv_nmos w=0.3u l=0.13u

*-------------------------------------------------------------------------------
* Boost detector: o1p and o1n against the sensed o1 common mode
*-------------------------------------------------------------------------------
XCsp    o1cs  o1p    cap_cmim w=6u l=6u                          $ 54 fF each, o1cs follows the CM; bottom
XCsn    o1cs  o1n    cap_cmim w=6u l=6u                          $ plates on o1, not on the sensed node
XMcs    o1cs  vss    vo1ref vdd sg13_lv_pmos w=0.15u l=10u       $ DC tie only, about 9 MOhm
XMcsp   o1cs  eq     o1p  vss  sg13_lv_nmos w=0.3u l=0.13u       $ refresh in every eq phase: TGs conduct at
XMcsq   o1cs  eqb    o1p  vdd  sg13_lv_pmos w=0.3u l=0.13u       $ every corner, and their injection cancels
XMcsn   o1cs  eq     o1n  vss  sg13_lv_nmos w=0.3u l=0.13u
XMcsr   o1cs  eqb    o1n  vdd  sg13_lv_pmos w=0.3u l=0.13u
XMDT    dtl   vbnl   vss  vss  sg13_lv_nmos w=12u l=1u           $ shared tail 24 uA: fast enough with drawn wires
XM29    d29   o1cs   dtl  vss  sg13_lv_nmos w=8u l=0.5u          $ weak inversion; 4 um2 for about 1 mV of Vt sigma
XM30    det   o1p    dtl  vss  sg13_lv_nmos w=8u l=0.5u          $ M30 + M31 against M29 grows as 2 cosh(dm/nUt)
XM31    det   o1n    dtl  vss  sg13_lv_nmos w=8u l=0.5u
XM32    d29   d29    vddb vddb sg13_lv_pmos w=2u l=0.5u          $ 1 um2: mirror mismatch against speed
XM33    det   d29    vddb vddb sg13_lv_pmos w=5.7u l=0.5u        $ M = 2.85: trips near 2 cosh(dm/nUt) = 2.85

*-------------------------------------------------------------------------------
* Boost gain stage, Cb and vsw
*-------------------------------------------------------------------------------
XMG1    detb  det    vddb vddb sg13_lv_pmos w=4u l=0.5u          $ trips 0.17 V under det's rest at every corner
XMG2    detb  vbnl   vss  vss  sg13_lv_nmos w=0.5u l=1u          $ 1 uA: detb at vss at rest
XMGd    detb  ampb   vss  vss  sg13_lv_nmos w=0.3u l=0.13u       $ power-down: detb would float, the inverter conduct
XMG3    det2  detb   vddb vddb sg13_lv_pmos w=0.5u l=0.13u       $ skewed low, det2 falls early
XMG4    det2  detb   vss  vss  sg13_lv_nmos w=2u l=0.13u
XCb     vsw   det2   cap_cmim w=19.6u l=19.6u                    $ Cb 580 fF: loop open at DC; bottom plate on det2, driven
XMpu    vsw   vss    vddb vddb sg13_lv_pmos w=0.15u l=10u        $ DC level of vsw in power-down
XMrs    vsw   eqb    vddb vddb sg13_lv_pmos w=1u l=0.13u         $ phase-1 restore
XMramp  vsw   vbpl   vddb vddb sg13_lv_pmos w=12u l=0.5u         $ 24 uA recharges Cb in about 13 ns: ends the boost

* The ramp ends the boost whatever the detector does (a detector held tripped by a settled
* full-scale output cannot hold the dynamic current on into the settling).

*-------------------------------------------------------------------------------
* Dynamic sources
*-------------------------------------------------------------------------------
XMY1    ny1   vbpl   vddb vddb sg13_lv_pmos w=80u l=0.5u ng=8    $ tail boost 160 uA, 1 x tail
XMW1    tail  vsw    ny1  vddb sg13_lv_pmos w=27u l=0.13u ng=6
XMY2    ny2   vbpl   vddb vddb sg13_lv_pmos w=80u l=0.5u ng=8    $ cascode-stage boost 160 uA
XMW2    ns    vsw    ny2  vddb sg13_lv_pmos w=27u l=0.13u ng=6
XM44    k44   inp    ns   vddb sg13_lv_pmos w=27u l=0.5u ng=3    $ steering pair; 0.5 um keeps its gm from raising the boosted crossover
XM45    k45   inn    ns   vddb sg13_lv_pmos w=27u l=0.5u ng=3
XMK44   k44   k44    vss  vss  sg13_lv_nmos w=13.5u l=0.5u ng=2  $ inp side pulls from xn
XMX44   xn    k44    vss  vss  sg13_lv_nmos w=13.5u l=0.5u ng=2
XMK45   k45   k45    vss  vss  sg13_lv_nmos w=13.5u l=0.5u ng=2  $ inn side pulls from xp
XMX45   xp    k45    vss  vss  sg13_lv_nmos w=13.5u l=0.5u ng=2

.ends ota
