* ota: the furrow-slew amplifier core.
* Two-stage fully-differential amplifier after "Slew-rate enhancement and trojan state avoiding for
* fully-differential operational amplifier" (Chapter 3, Figures 3.5 to 3.9; Chapter 4, Figure 4.5),
* carried over to sg13_lv devices (see the porting note).
*   stage 1: PMOS input pair folded into NMOS sinks, two NMOS cascodes per side (fold node f, x, o1),
*            PMOS source and cascode on top; indirect compensation: Cc from each output to the x node
*            of the side whose o1 drives that output's common-source device.
*   stage 2: class AB; outp is pulled down by an NMOS driven by o1p and pulled up by a PMOS mirror
*            driven by o1n (the inverted copy of the other o1); outn alike.
*   CMFB1:   o1p/o1n against vo1ref, output cm1o sets the PMOS top sources (cm1i, joined at the top).
*   CMFB2:   senp/senn (joined to outp/outn at the top) against vcm, steers the output PMOS mirrors.
*   sre:     slew-rate enhancement by excess transient feedback in its loop-breaking form (Figure
*            4.5): detector M29..M33 on vddb, a gain stage (det -> det2), DC-blocking capacitor Cb
*            between det2 and the switch node vsw, a slow pull-up and a phase-1 restore of vsw; vsw switches a
*            dynamic tail source and a cascode-stage source steered by a scaled input pair into the x
*            node of the side the tail boost does not feed (Figure 3.8), so the boost is differential.
*            M29 senses the o1 common mode through two capacitors, refreshed to the equalized o1 in
*            every eq phase and tied to vo1ref at DC through ~9 MOhm, so in phase 2 the detector
*            fires on the differential o1 swing only, and its rest state does not depend on the
*            CMFB1 offset. At DC (no eq) M29 sits at vo1ref, as in the thesis's detector.
*   power-down: amp_en low opens the local bias lines (PMOS gates to vdd, NMOS gates to vss), pulls
*            o1p/o1n to vss and the cm1o line and the output PMOS mirror gates to vdd; every vdd-to-vss
*            path then holds an off device. The outputs are not clamped.
* Probe nets: o1p o1n vsw xp xn det.
* Junction areas: the kit's sg13_lv model computes as/ad/ps/pd from w and ng when they are not given
* (pre_layout=1). Estimated wire loads are the Cw* capacitors at the end.
* Bias levels at typ (from bias): vbp ~0.68 V (PMOS L=0.5 um at 2 uA/um), vbn ~0.33 V (NMOS L=1 um at 2 uA/um),
* vbpc, vbnc, vbnc2 cascode gates, vcmi input common mode, vo1ref o1 common mode.
.subckt ota inp inn outp outn senp senn vcm cm1o cm1i vbp vbpc vbn vbnc vbnc2 vo1ref eq eqb amp_en vdd
+ vddb vss

* ---- enable: local bias lines, cut in power-down
XMinvp ampb amp_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u      $ amp_en inverter, no static current
XMinvn ampb amp_en vss vss sg13_lv_nmos w=0.3u l=0.13u
XMbpn vbp amp_en vbpl vss sg13_lv_nmos w=0.5u l=0.13u       $ vbp pass gate (gates draw no current)
XMbpp vbp ampb vbpl vdd sg13_lv_pmos w=0.5u l=0.13u
XMbpu vbpl amp_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u       $ local vbp to vdd: PMOS sources off
XMbnn vbn amp_en vbnl vss sg13_lv_nmos w=0.5u l=0.13u       $ vbn pass gate
XMbnp vbn ampb vbnl vdd sg13_lv_pmos w=0.5u l=0.13u
XMbnd vbnl ampb vss vss sg13_lv_nmos w=0.5u l=0.13u         $ local vbn to vss: NMOS sources off

* ---- stage 1 (tail 80 uA; 40 uA per input device)
XMT tail vbpl vdd vdd sg13_lv_pmos w=40u l=0.5u ng=4        $ tail 80 uA at 2 uA/um, L=0.5 for ro
XM1 fp inp tail vdd sg13_lv_pmos w=40u l=0.25u ng=4         $ input pair: gm/Id ~17, WL=10 um2 for offset
XM2 fn inn tail vdd sg13_lv_pmos w=40u l=0.25u ng=4         $ drawn as two instances (mismatch)
XMSp fp vbnl vss vss sg13_lv_nmos w=80u l=1u ng=8           $ folding sink 160 uA >= I_tail + I_dyn (R2)
XMSn fn vbnl vss vss sg13_lv_nmos w=80u l=1u ng=8           $ 2 uA/um, L=1: low Vdsat, long for offset
XMC2p xp vbnc2 fp vss sg13_lv_nmos w=30u l=0.25u ng=2       $ lower cascode, 120 uA; isolates x from f
XMC2n xn vbnc2 fn vss sg13_lv_nmos w=30u l=0.25u ng=2       $ (blocks the feed-forward through Cc)
XMC1p o1p vbnc xp vss sg13_lv_nmos w=30u l=0.25u ng=2       $ upper cascode: x is its low-Z source
XMC1n o1n vbnc xn vss sg13_lv_nmos w=30u l=0.25u ng=2
XMPCp o1p vbpc pp vdd sg13_lv_pmos w=60u l=0.25u ng=4       $ PMOS cascode, 120 uA at 2 uA/um
XMPCn o1n vbpc pn vdd sg13_lv_pmos w=60u l=0.25u ng=4
XMTPp pp cm1i vdd vdd sg13_lv_pmos w=60u l=0.5u ng=4        $ top source 120 uA, set by CMFB1
XMTPn pn cm1i vdd vdd sg13_lv_pmos w=60u l=0.5u ng=4
XCcp outp xp cap_cmim w=20u l=20u                           $ Cc 0.6 pF: GBW = gm1/(2 pi Cc)
XCcn outn xn cap_cmim w=20u l=20u                           $ plain slew 40 uA / 0.6 pF = 67 V/us

* ---- stage 2: class AB (Iq 200 uA per output)
XMONp outp o1p vss vss sg13_lv_nmos w=6u l=0.25u ng=2       $ pull-down, Iq set by o1 CM = vo1ref; L=0.25
*                                                           for stage-2 gain (small static o1 DM)
XMONn outn o1n vss vss sg13_lv_nmos w=6u l=0.25u ng=2
XMIp dp o1n vss vss sg13_lv_nmos w=1.65u l=0.25u            $ inverter copy: 0.275 x pull-down (~41 uA)
XMIn dn o1p vss vss sg13_lv_nmos w=1.65u l=0.25u            $ less the CMFB2 share (5 uA) = Iq/4
XMDp dp dp vdd vdd sg13_lv_pmos w=15u l=0.25u               $ mirror diode
XMDn dn dn vdd vdd sg13_lv_pmos w=15u l=0.25u
XMOPp outp dp vdd vdd sg13_lv_pmos w=60u l=0.25u ng=6       $ pull-up, 4 x the diode
XMOPn outn dn vdd vdd sg13_lv_pmos w=60u l=0.25u ng=6

* ---- CMFB1: o1 common mode against vo1ref, into the PMOS top sources (cm1o -> cm1i at the top)
XMK1a t1a vbnl vss vss sg13_lv_nmos w=5u l=1u               $ 10 uA tail per pair
XMK1b t1b vbnl vss vss sg13_lv_nmos w=5u l=1u
XMS1a vdd o1p t1a vss sg13_lv_nmos w=4u l=1u                $ NMOS pairs: tail node ~0.3 V below o1,
XMS1b vdd o1n t1b vss sg13_lv_nmos w=4u l=1u                $ room for the tail at 1.08 V
XMR1a cm1o vo1ref t1a vss sg13_lv_nmos w=4u l=1u            $ reference devices feed the diode
XMR1b cm1o vo1ref t1b vss sg13_lv_nmos w=4u l=1u
XMD1 cm1o cm1o vdd vdd sg13_lv_pmos w=3.5u l=0.5u            $ 10 uA diode; top sources ~12 x at their lower Vsd
XMD1x cm1o amp_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u       $ power-down: top sources off
XCm1p cm1o o1p cap_cmim w=10u l=10u                         $ 150 fF Miller caps around the top sources:
XCm1n cm1o o1n cap_cmim w=10u l=10u                          $ the CM loop's dominant pole (DM cancels at cm1o)

* ---- CMFB2: output common mode against vcm, into the PMOS mirror diodes
XMK2a t2a vbnl vss vss sg13_lv_nmos w=5u l=1u               $ 10 uA tail per pair
XMK2b t2b vbnl vss vss sg13_lv_nmos w=5u l=1u
XMS2a c2s senp t2a vss sg13_lv_nmos w=4u l=0.5u             $ sense devices to the diode c2s
XMS2b c2s senn t2b vss sg13_lv_nmos w=4u l=0.5u
XMR2a vdd vcm t2a vss sg13_lv_nmos w=4u l=0.5u              $ reference devices to vdd
XMR2b vdd vcm t2b vss sg13_lv_nmos w=4u l=0.5u
XMD2 c2s c2s vdd vdd sg13_lv_pmos w=2u l=0.5u               $ sense diode, 10 uA
XMJ2p dp c2s vdd vdd sg13_lv_pmos w=1u l=0.5u               $ 5 uA into each mirror diode node
XMJ2n dn c2s vdd vdd sg13_lv_pmos w=1u l=0.5u
XMPdp dp amp_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u         $ power-down: output PMOS off
XMPdn dn amp_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* ---- eq: phase-1 equalizer of o1p/o1n, and power-down pull-downs of o1
XMEn o1p eq o1n vss sg13_lv_nmos w=3u l=0.35u               $ eq TG: L=0.35 NMOS conducts at mid-rail at
*                                                           slow_cold (R1 eq budget 5 kOhm: ~3.7 kOhm)
XMEp o1p eqb o1n vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMPo1p o1p ampb vss vss sg13_lv_nmos w=0.3u l=0.13u         $ power-down: output NMOS off
XMPo1n o1n ampb vss vss sg13_lv_nmos w=0.3u l=0.13u

* ---- sre: detector (Figure 2.4 / 4.5) on vddb
XCsp o1p o1cs cap_cmim w=6u l=6u                            $ o1 common-mode sense, 54 fF each side
XCsn o1n o1cs cap_cmim w=6u l=6u
XMcs o1cs vss vo1ref vdd sg13_lv_pmos w=0.15u l=10u         $ DC tie to vo1ref, ~9 MOhm: tau ~1 us >> phase 2
XMcsp o1cs eq o1p vss sg13_lv_nmos w=0.3u l=0.13u           $ refreshed to the o1 common mode while eq:
XMcsn o1cs eq o1n vss sg13_lv_nmos w=0.3u l=0.13u           $ one switch to each side averages o1p, o1n
XM29 s29 o1cs vss vss sg13_lv_nmos w=0.6u l=0.13u           $ reference branch, ~4 uA at the o1 CM; L=0.13
*                                                           for the highest Vth: small Vod, low threshold
XM30 s30 o1p vss vss sg13_lv_nmos w=0.6u l=0.13u            $ M29..M31 equal; M30, M31 drains joined
XM31 s30 o1n vss vss sg13_lv_nmos w=0.6u l=0.13u            $ (the Figure 4.5 form: one det node)
XC29 d29 vbnc s29 vss sg13_lv_nmos w=1u l=0.13u             $ cascodes give M29 and M30/M31 equal Vds
XC30 det vbnc s30 vss sg13_lv_nmos w=2u l=0.13u             $ (no DIBL offset at L=0.13) and a high-Z det
XM32 d29 d29 vddb vddb sg13_lv_pmos w=2u l=1u               $ mirror input
XM33 det d29 vddb vddb sg13_lv_pmos w=4.8u l=1u             $ M = 2.4 > 2: triode at rest, det ~1 V;
*                                                           det falls past 0.6 V at ~30 mV of o1 DM/2
*                                                           (static o1 DM/2 at full scale: ~18 mV)
* gain after the detector: a PMOS common-source stage (on once det falls below ~0.65 V) and an
* inverter give det2 a full, fast swing; both sit at a rail at rest (no static current)
XMG1 detb det vddb vddb sg13_lv_pmos w=1u l=0.13u           $ fires when det < vddb - |Vtp| - ~0.1 V
XMG2 detb vbnl vss vss sg13_lv_nmos w=1u l=1u               $ 2 uA sink: detb at vss at rest, 3 ns recovery
XMG3 det2 detb vddb vddb sg13_lv_pmos w=2u l=0.13u          $ inverter: det2 follows det, rail to rail
XMG4 det2 detb vss vss sg13_lv_nmos w=1u l=0.13u
XCb det2 vsw cap_cmim w=10u l=10u                           $ Cb 150 fF: breaks the boost loop at DC
XMpu vsw vss vddb vddb sg13_lv_pmos w=0.15u l=10u           $ slow DC pull-up of vsw (tau >= 100 ns)
XMrs vsw eqb vddb vddb sg13_lv_pmos w=1u l=0.13u            $ phase-1 restore of vsw (R3)
* dynamic sources, N = 1 tail current each
XMY1 ny1 vbpl vddb vddb sg13_lv_pmos w=40u l=0.5u ng=4      $ tail boost source, = tail
XMW1 tail vsw ny1 vddb sg13_lv_pmos w=10u l=0.13u ng=2      $ its switch
XMY2 ny2 vbpl vddb vddb sg13_lv_pmos w=40u l=0.5u ng=4      $ cascode-stage boost source
XMW2 ns vsw ny2 vddb sg13_lv_pmos w=10u l=0.13u ng=2
XM44 k44 inp ns vddb sg13_lv_pmos w=10u l=0.25u             $ steering pair, 1/4 of the input pair
XM45 k45 inn ns vddb sg13_lv_pmos w=10u l=0.25u
XMK44 k44 k44 vss vss sg13_lv_nmos w=5u l=0.5u              $ inp steering -> pulls from xn
XMX44 xn k44 vss vss sg13_lv_nmos w=5u l=0.5u
XMK45 k45 k45 vss vss sg13_lv_nmos w=5u l=0.5u              $ inn steering -> pulls from xp
XMX45 xp k45 vss vss sg13_lv_nmos w=5u l=0.5u

* ---- estimated wire loads (schematic only)
Cwo1p o1p vss 5f
Cwo1n o1n vss 5f
Cwxp xp vss 5f
Cwxn xn vss 5f
Cwop outp vss 10f
Cwon outn vss 10f
Cwt tail vss 5f
Cwsw vsw vss 3f
.ends ota
