* bias: cascoded-mirror bias of furrow-slew, fed by a 10 uA reference pushed into iref.
* Every line is a gate line (no DC load). Levels at typ (schematic, 1.2 V, 27 C):
*   vbn    NMOS sources, L = 1 um at 2 uA/um (the iref diode itself)
*   vbp    PMOS sources, L = 0.5 um at 2 uA/um
*   vbpc   PMOS cascode gates: leaves ~0.2 V across the PMOS top sources
*   vbnc2  lower NMOS cascode gate: fold node ~0.2 V
*   vbnc   upper NMOS cascode gate: x node ~0.35 V
*   vcmi   ota input common mode: vdd - Vsd(tail) - |Vgs| of an input-pair replica, so the tail keeps
*          its drop and vcmi tracks the PMOS |Vgs| and the supply
*   vo1ref o1 common mode: Vgs of a replica of the class-AB pull-down at its quiescent density, so
*          CMFB1 sets the output stage's quiescent current
* Power-down (bias_en low): iref is cut from its diode and pulled to vdd (the bench's reference
* source then carries no current), PMOS lines go to vdd and NMOS lines to vss, so no branch conducts.
* The reference is driven, not self-biased: no start-up circuit is needed; the 10 uA charges the
* mirror gate load (~2 pF on vbn) in well under the 125 ns between bias_en and amp_en.
* Junction areas: computed by the kit's model from w and ng (pre_layout=1).
.subckt bias iref bias_en vbp vbpc vbn vbnc vbnc2 vcmi vo1ref vdd vss

* ---- enable
XMei enb bias_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u          $ bias_en inverter
XMen enb bias_en vss vss sg13_lv_nmos w=0.3u l=0.13u
XMsw iref bias_en vbn vss sg13_lv_nmos w=2u l=0.13u            $ iref cut, short L; ~0.1 V drop at 10 uA
XMpu iref bias_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u         $ iref pulled to vdd in power-down (R6)

* ---- reference diode: vbn
XMN0 vbn vbn vss vss sg13_lv_nmos w=5u l=1u                   $ 10 uA at 2 uA/um, L = 1 um like the sinks
XMbnd vbn enb vss vss sg13_lv_nmos w=0.5u l=0.13u             $ power-down: NMOS sources off

* ---- vbp: PMOS diode at the sources' density
XMN1 vbp vbn vss vss sg13_lv_nmos w=5u l=1u                   $ 10 uA copy
XMP1 vbp vbp vdd vdd sg13_lv_pmos w=5u l=0.5u                 $ 2 uA/um, L = 0.5 um like the tail
XMbpu vbp bias_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u         $ power-down: PMOS sources off

* ---- vbpc: high-density PMOS diode (|Vgs| of a cascode plus the sources' drop)
XMN2 vbpc vbn vss vss sg13_lv_nmos w=5u l=1u                  $ 10 uA copy
XMP2 vbpc vbpc vdd vdd sg13_lv_pmos w=1.0u l=0.5u             $ sized for vbpc ~ vdd - 0.74 V
XMbcu vbpc bias_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* ---- vbnc2 and vbnc: NMOS diodes fed from vbp copies
XMP3 vbnc2 vbp vdd vdd sg13_lv_pmos w=5u l=0.5u               $ 10 uA copy
XMN3 vbnc2 vbnc2 vss vss sg13_lv_nmos w=0.6u l=1u             $ sized for fold ~0.2 V under the cascode
XMbc2 vbnc2 enb vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP4 vbnc vbp vdd vdd sg13_lv_pmos w=5u l=0.5u                $ 10 uA copy
XMN4 vbnc vbnc vss vss sg13_lv_nmos w=0.3u l=1u              $ sized for x ~0.35 V under the cascode
XMbc1 vbnc enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* ---- vcmi: vdd - drop of a tail-like device - |Vgs| of an input-pair replica
XMRt rt enb vdd vdd sg13_lv_pmos w=0.35u l=0.5u  $ triode drop ~0.22 V at 10 uA (tail room); off in power-down
XMRi vcmi vcmi rt vdd sg13_lv_pmos w=10u l=0.25u              $ input-pair replica, 1 uA/um like XM1
XMN5 vcmi vbn vss vss sg13_lv_nmos w=5u l=1u                  $ 10 uA
XMbci vcmi enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* ---- vo1ref: replica of the class-AB pull-down
XMP6 vo1ref vbp vdd vdd sg13_lv_pmos w=5u l=0.5u              $ 10 uA copy
XMN6 vo1ref vo1ref vss vss sg13_lv_nmos w=0.4u l=0.25u        $ 1/15 of the 6 um pull-down: Iq ~150 uA
XMbo1 vo1ref enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* ---- estimated wire loads (schematic only)
Cwbn vbn vss 10f
Cwbp vbp vss 10f
Cwbpc vbpc vss 5f
Cwbnc vbnc vss 5f
Cwbnc2 vbnc2 vss 5f
Cwcmi vcmi vss 5f
Cwo1 vo1ref vss 5f
.ends bias
