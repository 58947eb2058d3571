* sc2x: the switched-capacitor network of the gain-of-two stage, both sides, bottom-plate sampling.
*
* phi1 (p1 high): Cs and Cf of each side sample vin+- on their input (bottom) plates through the
*   input switches; the summing node (sump for P, sumn for N) sits at vcmi through the p1e switch,
*   which opens first (p1e falls 1 ns before p1), so the charge is taken at a fixed level, free of
*   the input switches' signal-dependent injection.
* phi2 (p2 high): Cf flips to the ota output of its own side (P: Cf input plate to outp), Cs to vcm.
*   Charge balance with the summing node held at its phi1 level by the loop:
*   2C(vcmi - vinp) = C(vcmi - vcm) + C(vcmi - outp), so outp = 2 vinp - vcm (gain (Cs+Cf)/Cf = 2).
*   sump must drive the ota input that is inverting for outp.
*
* Capacitors: cap_cmim, 1.5 fF/um^2, w = l = 18.26 um -> 333.4 um^2 -> 0.500 pF. Each is its own
* instance (copies made with m= would share one mismatch draw). PLUS, the top plate, has the smaller
* parasitic to substrate and goes to the summing node; MINUS, the bottom plate, goes to the switched
* net (driven by a switch in both phases, so its parasitic does not enter beta).
*
* Switch sizes (kit tg; NMOS length 0.35 um where its threshold is lowest for a short device, PMOS
* at 0.13 um where it conducts best over the upper half; widths from the tg bench, review finding
* R1). They are global parameters so that the tg bench measures exactly these sizes.
*   phi2 switches (Cf -> out, Cs -> vcm; inside the loop): Ron <= 1 kOhm at slow_cold over
*     vcm +- 0.3 V (the output swing), worst about 0.87 kOhm; 0.25 kOhm at typ.
*   input switches (vin -> Cs, vin -> Cf): Ron <= 2 kOhm at slow_cold at mid-rail (about 0.78 kOhm)
*     and Ron spread about 57 Ohm over vcm +- 0.15 V at typ (budget 100 Ohm; it sets the third
*     harmonic of the tracking error, about Rspread*C*w/4 = -75 dBc at fin = 3.9 MHz, C = 0.5 pF).
*   p1e switches (summing node -> vcmi, at 0.2 V to mid-rail): NMOS-led, small, because its off
*     capacitance is the only switch capacitance on the summing node; two fingers put the smaller,
*     shared drain (terminal a) on the summing node.
.param sc2x_w2n=12u  sc2x_w2p=24u  sc2x_ng2n=1 sc2x_ng2p=4
.param sc2x_win=10u  sc2x_wip=20u  sc2x_ngin=1 sc2x_ngip=4
.param sc2x_wen=4u   sc2x_wep=2u   sc2x_ngen=2 sc2x_ngep=2
.param sc2x_ln=0.35u sc2x_lp=0.13u

.subckt sc2x vinp vinn vcm vcmi sump sumn outp outn p1 p1b p1e p1eb p2 p2b vdd vss
* ---- P side (Cf flips to outp)
XCsp sump bsp cap_cmim w=18.26u l=18.26u   $ Cs P, 0.5 pF: top plate on sump
XCfp sump bfp cap_cmim w=18.26u l=18.26u   $ Cf P, 0.5 pF: top plate on sump
* input switches: 10/0.35 NMOS + 20/0.13 PMOS (4 fingers), a on the cap's bottom plate
XSsip bsp vinp p1 p1b vdd vss tg wn={sc2x_win} wp={sc2x_wip} l={sc2x_ln} lp={sc2x_lp} ng={sc2x_ngin} ngp={sc2x_ngip}
XSfip bfp vinp p1 p1b vdd vss tg wn={sc2x_win} wp={sc2x_wip} l={sc2x_ln} lp={sc2x_lp} ng={sc2x_ngin} ngp={sc2x_ngip}
* phi2 switches: 12/0.35 NMOS + 24/0.13 PMOS (4 fingers), Ron <= 1 kOhm at slow_cold over the swing
XSfop bfp outp p2 p2b vdd vss tg wn={sc2x_w2n} wp={sc2x_w2p} l={sc2x_ln} lp={sc2x_lp} ng={sc2x_ng2n} ngp={sc2x_ng2p}
XSscp bsp vcm p2 p2b vdd vss tg wn={sc2x_w2n} wp={sc2x_w2p} l={sc2x_ln} lp={sc2x_lp} ng={sc2x_ng2n} ngp={sc2x_ng2p}
* p1e switch: 4/0.35 NMOS (2 fingers) + 2/0.13 PMOS (2 fingers), drain a on sump: about 3.7 fF off
XSep sump vcmi p1e p1eb vdd vss tg wn={sc2x_wen} wp={sc2x_wep} l={sc2x_ln} lp={sc2x_lp} ng={sc2x_ngen} ngp={sc2x_ngep}

* ---- N side (Cf flips to outn), the mirror image
XCsn sumn bsn cap_cmim w=18.26u l=18.26u   $ Cs N, 0.5 pF: top plate on sumn
XCfn sumn bfn cap_cmim w=18.26u l=18.26u   $ Cf N, 0.5 pF: top plate on sumn
* input switches: 10/0.35 NMOS + 20/0.13 PMOS (4 fingers)
XSsin bsn vinn p1 p1b vdd vss tg wn={sc2x_win} wp={sc2x_wip} l={sc2x_ln} lp={sc2x_lp} ng={sc2x_ngin} ngp={sc2x_ngip}
XSfin bfn vinn p1 p1b vdd vss tg wn={sc2x_win} wp={sc2x_wip} l={sc2x_ln} lp={sc2x_lp} ng={sc2x_ngin} ngp={sc2x_ngip}
* phi2 switches: 12/0.35 NMOS + 24/0.13 PMOS (4 fingers)
XSfon bfn outn p2 p2b vdd vss tg wn={sc2x_w2n} wp={sc2x_w2p} l={sc2x_ln} lp={sc2x_lp} ng={sc2x_ng2n} ngp={sc2x_ng2p}
XSscn bsn vcm p2 p2b vdd vss tg wn={sc2x_w2n} wp={sc2x_w2p} l={sc2x_ln} lp={sc2x_lp} ng={sc2x_ng2n} ngp={sc2x_ng2p}
* p1e switch: 4/0.35 NMOS + 2/0.13 PMOS, drain a on sumn
XSen sumn vcmi p1e p1eb vdd vss tg wn={sc2x_wen} wp={sc2x_wep} l={sc2x_ln} lp={sc2x_lp} ng={sc2x_ngen} ngp={sc2x_ngep}

* ---- Estimated wire loads (until sc2x is drawn), to vss.
* Switch capacitance that lands on the summing nodes in phi2: the p1e switch's off drain, about
* 3.7 fF per side (tg bench sizes, AC at typ); with the wire below about 7 fF of the ~150 fF Cin
* in beta. On each output in phi2: the closed Cf->out switch, about 104 fF (gate and both
* junctions), and the open Cf input switch's drain, about 19 fF, behind Ron: about 0.12 pF of load.
Cwsump sump vss 3f    $ estimated wire load: top plates to the ota input
Cwsumn sumn vss 3f    $ estimated wire load: top plates to the ota input
Cwbsp bsp vss 4f      $ estimated wire load: Cs P bottom plate to substrate and its two switches
Cwbfp bfp vss 4f      $ estimated wire load: Cf P bottom plate to substrate and its two switches
Cwbsn bsn vss 4f      $ estimated wire load: Cs N bottom plate to substrate and its two switches
Cwbfn bfn vss 4f      $ estimated wire load: Cf N bottom plate to substrate and its two switches
Cwvinp vinp vss 3f    $ estimated wire load: input pin to two switches
Cwvinn vinn vss 3f    $ estimated wire load: input pin to two switches
Cwvcm vcm vss 4f      $ estimated wire load: vcm line to both Cs switches
Cwvcmi vcmi vss 3f    $ estimated wire load: vcmi line to both p1e switches
Cwoutp outp vss 4f    $ estimated wire load: ota output to the Cf switch
Cwoutn outn vss 4f    $ estimated wire load: ota output to the Cf switch
Cwp1 p1 vss 5f        $ estimated wire load: clock line across four input switches
Cwp1b p1b vss 5f      $ estimated wire load: clock line across four input switches
Cwp2 p2 vss 5f        $ estimated wire load: clock line across four phi2 switches
Cwp2b p2b vss 5f      $ estimated wire load: clock line across four phi2 switches
Cwp1e p1e vss 3f      $ estimated wire load: clock line to two p1e switches
Cwp1eb p1eb vss 3f    $ estimated wire load: clock line to two p1e switches
.ends sc2x
