*-------------------------------------------------------------------------------
* furrow_slew.spice  furrow-slew top: blocks joined, no devices
*-------------------------------------------------------------------------------
* vddb, the boost supply, is its own pin (tied to vdd on the chip) so that its current is measurable.
.subckt furrow_slew vinp vinn outp outn vcm iref ph1 ph1e ph2 bias_en amp_en hold vdd vddb vss
Xbias  iref bias_en vbp vbpc vbn vbnc vbns vcmi vo1ref vdd vss bias
Xdrv   ph1 ph1e ph2 amp_en hold p1 p1b p1e p1eb p2 p2b eq eqb vdd vss phdrv
Xsc    vinp vinn vcm vcmi sump sumn outp outn p1 p1b p1e p1eb p2 p2b vdd vss sc2x
* sump drives inn, the input that is inverting for outp: outp = 2 vinp - vcm, outn = 2 vinn - vcm.
* The return-map bench's loop break points are joined here: cm1o to cm1i, senp/senn to outp/outn.
Xota   sumn sump outp outn outp outn vcm cm1 cm1 vbp vbpc vbn vbnc vbns vo1ref eq eqb amp_en vdd
+ vddb vss ota
.ends furrow_slew
