* core, extracted by Magic
.subckt core inp inn outp outn vb vbn vdd vss
X0 fp inp tail vdd sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.25u pre_layout=0
X1 fn inn tail vdd sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.25u pre_layout=0
X2 tail vb vdd vdd sg13_lv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.5u pre_layout=0
X3 fp vbn vss vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X4 fn vbn vss vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X5 outp fp vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.25u pre_layout=0
X6 outn fn vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.25u pre_layout=0
X7 ta vbn vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X8 tb vbn vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X9 vdd outp ta vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X10 vdd outn tb vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=1u pre_layout=0
X11 outp fp cap_cmim l=5u w=5u
X12 outn fn cap_cmim l=5u w=5u
X13 ny1 vb vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X14 ny2 vb vdd vdd sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X15 tail vbn ny1 vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X16 vss vbn ny2 vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
Cw0 fp vss 1.8e-14
Cw1 fn vss 1.82e-14
Cw2 fp fn 1e-15
Cw3 fp outp 5e-16
Cw4 fn outn 5e-16
Cw5 outp vss 9.5e-15
Cw6 outn vss 9.4f
Cw7 ta vss 5e-15
Cw8 tb vss 5.1e-15
Cw9 inp vss 3e-15
Cw10 inn vss 3e-15
Cw11 tail vdd 4e-15
Cw12 fp tail 3e-16
Cw13 tail fn 2e-16
Rfloat0 net_12_3 0 1e15
.ends core
