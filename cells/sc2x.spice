*-------------------------------------------------------------------------------
* sc2x.spice  furrow-slew switched-capacitor network, bottom-plate sampling
*-------------------------------------------------------------------------------

*-------------------------------------------------------------------------------
* Switch sizes
*-------------------------------------------------------------------------------
* Global parameters, so that the tg bench measures exactly these sizes. NMOS at 0.35 um, where its
* threshold is lowest for a short device; PMOS at 0.13 um, where it conducts best over the upper half.
* phi2: Ron <= 1 kOhm at slow_cold over vcm +- 0.3 V
.param sc2x_w2n=12u  sc2x_w2p=24u  sc2x_ng2n=1 sc2x_ng2p=4
* input: Ron spread about 57 Ohm over vcm +- 0.15 V at typ
.param sc2x_win=10u  sc2x_wip=20u  sc2x_ngin=1 sc2x_ngip=4
* p1e: small, its off capacitance is the only switch capacitance on the summing node
.param sc2x_wen=4u   sc2x_wep=2u   sc2x_ngen=2 sc2x_ngep=2
* lengths
.param sc2x_ln=0.35u sc2x_lp=0.13u

* sump must drive the ota input that is inverting for outp.
.subckt sc2x vinp vinn vcm vcmi sump sumn outp outn p1 p1b p1e p1eb p2 p2b vdd vss

*-------------------------------------------------------------------------------
* P side: Cf flips to outp
*-------------------------------------------------------------------------------
* Each capacitor is its own instance: copies made with m= would share one mismatch draw.
XCsp  sump  bsp  cap_cmim  w=18.26u  l=18.26u   $ Cs P, 0.5 pF: top plate on sump
XCfp  sump  bfp  cap_cmim  w=18.26u  l=18.26u   $ Cf P, 0.5 pF: top plate on sump
* input switches: 10/0.35 NMOS + 20/0.13 PMOS (4 fingers), a on the cap's bottom plate
XSsip bsp  vinp p1  p1b  vdd vss tg wn={sc2x_win} wp={sc2x_wip} l={sc2x_ln} lp={sc2x_lp} ng={sc2x_ngin} ngp={sc2x_ngip}
XSfip bfp  vinp p1  p1b  vdd vss tg wn={sc2x_win} wp={sc2x_wip} l={sc2x_ln} lp={sc2x_lp} ng={sc2x_ngin} ngp={sc2x_ngip}
* phi2 switches: 12/0.35 NMOS + 24/0.13 PMOS (4 fingers), Ron <= 1 kOhm at slow_cold over the swing
XSfop bfp  outp p2  p2b  vdd vss tg wn={sc2x_w2n} wp={sc2x_w2p} l={sc2x_ln} lp={sc2x_lp} ng={sc2x_ng2n} ngp={sc2x_ng2p}
XSscp bsp  vcm  p2  p2b  vdd vss tg wn={sc2x_w2n} wp={sc2x_w2p} l={sc2x_ln} lp={sc2x_lp} ng={sc2x_ng2n} ngp={sc2x_ng2p}
* p1e switch: 4/0.35 NMOS (2 fingers) + 2/0.13 PMOS (2 fingers), drain a on sump: about 3.7 fF off
XSep  sump vcmi p1e p1eb vdd vss tg wn={sc2x_wen} wp={sc2x_wep} l={sc2x_ln} lp={sc2x_lp} ng={sc2x_ngen} ngp={sc2x_ngep}

*-------------------------------------------------------------------------------
* N side: Cf flips to outn
*-------------------------------------------------------------------------------
XCsn  sumn  bsn  cap_cmim  w=18.26u  l=18.26u   $ Cs N, 0.5 pF: top plate on sumn
XCfn  sumn  bfn  cap_cmim  w=18.26u  l=18.26u   $ Cf N, 0.5 pF: top plate on sumn
* input switches: 10/0.35 NMOS + 20/0.13 PMOS (4 fingers)
XSsin bsn  vinn p1  p1b  vdd vss tg wn={sc2x_win} wp={sc2x_wip} l={sc2x_ln} lp={sc2x_lp} ng={sc2x_ngin} ngp={sc2x_ngip}
XSfin bfn  vinn p1  p1b  vdd vss tg wn={sc2x_win} wp={sc2x_wip} l={sc2x_ln} lp={sc2x_lp} ng={sc2x_ngin} ngp={sc2x_ngip}
* phi2 switches: 12/0.35 NMOS + 24/0.13 PMOS (4 fingers)
XSfon bfn  outn p2  p2b  vdd vss tg wn={sc2x_w2n} wp={sc2x_w2p} l={sc2x_ln} lp={sc2x_lp} ng={sc2x_ng2n} ngp={sc2x_ng2p}
XSscn bsn  vcm  p2  p2b  vdd vss tg wn={sc2x_w2n} wp={sc2x_w2p} l={sc2x_ln} lp={sc2x_lp} ng={sc2x_ng2n} ngp={sc2x_ng2p}
* p1e switch: 4/0.35 NMOS + 2/0.13 PMOS, drain a on sumn
XSen  sumn vcmi p1e p1eb vdd vss tg wn={sc2x_wen} wp={sc2x_wep} l={sc2x_ln} lp={sc2x_lp} ng={sc2x_ngen} ngp={sc2x_ngep}

*-------------------------------------------------------------------------------
* Estimated wire loads
*-------------------------------------------------------------------------------
Cwsump  sump  vss  3f   $ top plates to the ota input
Cwsumn  sumn  vss  3f   $ top plates to the ota input
Cwbsp   bsp   vss  4f   $ Cs P bottom plate to substrate and its two switches
Cwbfp   bfp   vss  4f   $ Cf P bottom plate to substrate and its two switches
Cwbsn   bsn   vss  4f   $ Cs N bottom plate to substrate and its two switches
Cwbfn   bfn   vss  4f   $ Cf N bottom plate to substrate and its two switches
Cwvinp  vinp  vss  3f   $ input pin to two switches
Cwvinn  vinn  vss  3f   $ input pin to two switches
Cwvcm   vcm   vss  4f   $ vcm line to both Cs switches
Cwvcmi  vcmi  vss  3f   $ vcmi line to both p1e switches
Cwoutp  outp  vss  4f   $ ota output to the Cf switch
Cwoutn  outn  vss  4f   $ ota output to the Cf switch
Cwp1    p1    vss  5f   $ clock line across four input switches
Cwp1b   p1b   vss  5f   $ clock line across four input switches
Cwp2    p2    vss  5f   $ clock line across four phi2 switches
Cwp2b   p2b   vss  5f   $ clock line across four phi2 switches
Cwp1e   p1e   vss  3f   $ clock line to two p1e switches
Cwp1eb  p1eb  vss  3f   $ clock line to two p1e switches
.ends sc2x
