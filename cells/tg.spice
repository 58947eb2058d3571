*-------------------------------------------------------------------------------
* tg.spice  furrow-slew transmission gate
*-------------------------------------------------------------------------------
* c high (cb low) closes the gate between a and b.
.subckt tg a b c cb vdd vss wn=2u wp=4u l=0.13u lp={l} ng=1 ngp={ng}

* Lengths differ on purpose: in this kit the NMOS threshold falls with L (about 0.50 V at 0.13 um,
* 0.40 V near 0.35 um), which is what makes a plain gate conduct at mid-rail at ss, 1.08 V, -20 C;
* the PMOS conducts best at the minimum length over the upper half of the range, so it stays short.
* a is the drain of both: with an even finger count its junction is the smaller one (shared inner
* diffusions), so a goes to the net whose capacitance counts most (a summing node).
XMN  a  c   b  vss  sg13_lv_nmos  w={wn}  l={l}   ng={ng}    $ gate c, body vss
XMP  a  cb  b  vdd  sg13_lv_pmos  w={wp}  l={lp}  ng={ngp}   $ gate cb, body vdd (lp, ngp default to l, ng)

* Junction areas are left to the kit model (pre_layout=1 computes them from w, ng).
.ends tg
