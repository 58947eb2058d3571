*-------------------------------------------------------------------------------
* paired_nets_core.spice  small core whose pairs the table finds
*-------------------------------------------------------------------------------
.subckt core inp inn outp outn vb vbn vdd vss
XM1   fp    inp   tail  vdd  sg13_lv_pmos w=4u l=0.25u      $ input pair: paired through the sinks
XM2   fn    inn   tail  vdd  sg13_lv_pmos w=4u l=0.25u
XMT   tail  vb    vdd   vdd  sg13_lv_pmos
+ w=4u l=0.5u
XMSp  fp    vbn   vss   vss  sg13_lv_nmos w=2u l=1u
XMSn  fn    vbn   vss   vss  sg13_lv_nmos w=2u l=1u
XMOp  outp  fp    vss   vss  sg13_lv_nmos w=1u l=0.25u
XMOn  outn  fn    vss   vss  sg13_lv_nmos w=1u l=0.25u
XMKa  ta    vbn   vss   vss  sg13_lv_nmos w=1u l=1u
XMKb  tb    vbn   vss   vss  sg13_lv_nmos w=1u l=1u
XMSa  vdd   outp  ta    vss  sg13_lv_nmos w=1u l=1u
XMSb  vdd   outn  tb    vss  sg13_lv_nmos w=1u l=1u
XCp   outp  fp    cap_cmim w=5u l=5u
XCn   outn  fn    cap_cmim w=5u l=5u
XMY1  ny1   vb    vdd   vdd  sg13_lv_pmos w=2u l=0.5u      $ alike, but nothing pairs them
XMY2  ny2   vb    vdd   vdd  sg13_lv_pmos w=2u l=0.5u
XMW1  tail  vbn   ny1   vdd  sg13_lv_pmos w=1u l=0.13u
XMW2  vss   vbn   ny2   vdd  sg13_lv_pmos w=1u l=0.13u
.ends core
