*-------------------------------------------------------------------------------
* bias.spice  furrow-slew bias lines from the reference current
*-------------------------------------------------------------------------------
.subckt bias iref bias_en vbp vbpc vbn vbnc vbns vcmi vo1ref vdd vss

*-------------------------------------------------------------------------------
* Enable
*-------------------------------------------------------------------------------
XMei    enb    bias_en vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u
XMen    enb    bias_en vss  vss  sg13_lv_nmos w=0.3u l=0.13u
XMsw    iref   bias_en vbn  vss  sg13_lv_nmos w=2u l=0.13u       $ iref cut, short L; 0.1 V drop at 10 uA
XMpu    iref   bias_en vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u     $ power-down: iref at vdd carries no current

*-------------------------------------------------------------------------------
* vbn: reference diode
*-------------------------------------------------------------------------------
XMN0    vbn    vbn     vss  vss  sg13_lv_nmos w=5u l=1u          $ 10 uA at 2 uA/um, L as the sinks
XMbnd   vbn    enb     vss  vss  sg13_lv_nmos w=0.5u l=0.13u

*-------------------------------------------------------------------------------
* vbp: PMOS sources
*-------------------------------------------------------------------------------
XMN1    vbp    vbn     vss  vss  sg13_lv_nmos w=5u l=1u
XMP1    vbp    vbp     vdd  vdd  sg13_lv_pmos w=5u l=0.5u        $ 2 uA/um, L as the tail
XMbpu   vbp    bias_en vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u

*-------------------------------------------------------------------------------
* vbpc: PMOS cascodes
*-------------------------------------------------------------------------------
XMN2    vbpc   vbn     vss  vss  sg13_lv_nmos w=5u l=1u
XMP2    vbpc   vbpc    vdd  vdd  sg13_lv_pmos w=0.5u l=1.3u    $ vbpc about vdd - 1.05 V: top sources 0.4 V
XMbcu   vbpc   bias_en vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u

*-------------------------------------------------------------------------------
* vbns and vbnc: fold sinks and NMOS cascodes
*-------------------------------------------------------------------------------
XMP3    vbns   vbp     vdd  vdd  sg13_lv_pmos w=5u l=0.5u
XMN3    vbns   vbns    vss  vss  sg13_lv_nmos w=2.5u l=1u      $ 4 uA/um: sinks at gm/I near 10
XMbc2   vbns   enb     vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XMP4    vbnc   vbp     vdd  vdd  sg13_lv_pmos w=5u l=0.5u
XMN4    vbnc   vbnc    vss  vss  sg13_lv_nmos w=0.45u l=1u      $ x node about 0.25 V
XMbc1   vbnc   enb     vss  vss  sg13_lv_nmos w=0.5u l=0.13u

*-------------------------------------------------------------------------------
* vcmi: input common mode
*-------------------------------------------------------------------------------
XMRt    rt     enb     vdd  vdd  sg13_lv_pmos w=0.35u l=0.5u     $ triode drop 0.22 V: the tail's room
XMRi    vcmi   vcmi    rt   vdd  sg13_lv_pmos w=10u l=0.25u      $ input-pair replica at 1 uA/um
XMN5    vcmi   vbn     vss  vss  sg13_lv_nmos w=5u l=1u
XMbci   vcmi   enb     vss  vss  sg13_lv_nmos w=0.5u l=0.13u

* XMRt's gate is on enb, never on vss: with bias_en low a grounded gate left a 20 uA path through
* the replica into the vcmi pull-down.

*-------------------------------------------------------------------------------
* vo1ref: o1 common mode
*-------------------------------------------------------------------------------
XMP6    vo1ref vbp     vdd  vdd  sg13_lv_pmos w=5u l=0.5u
XMN6    vo1ref vo1ref  vss  vss  sg13_lv_nmos w=0.8u l=0.25u     $ 1/7.5 of the pull-down: Iq 75 uA
XMbo1   vo1ref enb     vss  vss  sg13_lv_nmos w=0.5u l=0.13u

*-------------------------------------------------------------------------------
* Estimated wire loads
*-------------------------------------------------------------------------------
Cwbn    vbn    vss     10f
Cwbp    vbp    vss     10f
Cwbpc   vbpc   vss     5f
Cwbnc   vbnc   vss     5f
Cwbns   vbns   vss     5f
Cwcmi   vcmi   vss     5f
Cwo1    vo1ref vss     5f
.ends bias
