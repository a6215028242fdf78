* tiny, extracted by Magic
.subckt tiny in out bias vdd vss
X0 out in tail vss sg13_lv_nmos ad=0.31p pd=2.31u as=0.51p ps=4.51u w=2u l=0.13u pre_layout=0
X1 tail in out vss sg13_lv_nmos ad=0.52p pd=4.52u as=0.32p ps=2.32u w=2u l=0.13u pre_layout=0
X2 tail bias vss vss sg13_lv_nmos ad=0.11p pd=1.22u as=0.27p ps=2.54u w=1u l=0.26u pre_layout=0
X3 out in tail vss sg13_lv_nmos ad=0.33p pd=2.33u as=0.53p ps=4.53u w=2u l=0.13u pre_layout=0
X4 out vss cap_cmim l=5u w=5u
X5 vss bias tail vss sg13_lv_nmos ad=0.26p pd=2.52u as=0.12p ps=1.24u w=1u l=0.26u pre_layout=0
X6 tail in out vss sg13_lv_nmos ad=0.54p pd=4.54u as=0.34p ps=2.34u w=2u l=0.13u pre_layout=0
X7 out bias vdd vdd sg13_lv_pmos ad=0.2p pd=2.4u as=0.4p ps=4.8u w=2u l=0.13u pre_layout=0
X8 out in tail vss sg13_lv_nmos ad=0.35p pd=2.35u as=0.55p ps=4.55u w=2u l=0.13u pre_layout=0
X9 vdd bias vss rhigh l=10u w=0.5u
X10 vss bias tail vss sg13_lv_nmos ad=0.25p pd=2.5u as=0.13p ps=1.26u w=1u l=0.26u pre_layout=0
X11 vss vss cap_cmim l=5u w=5u
X12 tail in out vss sg13_lv_nmos ad=0.56p pd=4.56u as=0.36p ps=2.36u w=2u l=0.13u pre_layout=0
X13 out in tail vss sg13_lv_nmos ad=0.37p pd=2.37u as=0.57p ps=4.57u w=2u l=0.13u pre_layout=0
Cw0 bias in 1.25e-16
Cw1 in out 3.1e-17
Cw2 out tail 2.2e-16
Cw3 net_1_5_n2_0 vss 9.48e-18
Cw4 tail vss 4.07e-16
Rfloat0 net_1_5_n2_0 0 1e15
.ends tiny
