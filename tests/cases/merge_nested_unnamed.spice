* nested, extracted by Magic, its inner nets left with the names of their places
.subckt nested in out bias vdd vss
X0 net_12_5_3_4 in vss vss sg13_lv_nmos ad=0.2p pd=2.4u as=0.3p ps=3.6u w=1u l=0.5u pre_layout=0
X1 net_20_95_7_2 bias vdd vdd sg13_lv_pmos ad=0.4p pd=4.4u as=0.6p ps=6.6u w=2u l=1u pre_layout=0
X2 out in net_68_5_3_4 vss sg13_lv_nmos ad=0.27p pd=2.7u as=0.17p ps=1.7u w=1u l=0.5u pre_layout=0
X3 vss in net_12_5_3_4 vss sg13_lv_nmos ad=0.31p pd=3.7u as=0.21p ps=2.5u w=1u l=0.5u pre_layout=0
X4 net_12_5_3_4 vss cap_cmim l=5u w=5u
X5 out bias net_20_95_7_2 vdd sg13_lv_pmos ad=0.5p pd=4.5u as=0.7p ps=6.7u w=4u l=0.5u pre_layout=0
X6 vss vss vss vss sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=1u l=0.5u pre_layout=0
X7 out in net_40_5_3_4 vss sg13_lv_nmos ad=0.26p pd=2.6u as=0.16p ps=1.6u w=1u l=0.5u pre_layout=0
X8 net_40_5_3_4 in vss vss sg13_lv_nmos ad=0.22p pd=2.6u as=0.32p ps=3.8u w=1u l=0.5u pre_layout=0
X9 net_68_5_3_4 vss cap_cmim l=5u w=5u
X10 net_20_95_7_2 bias out vdd sg13_lv_pmos ad=0.35p pd=3.3u as=0.25p ps=2.5u w=2u l=0.5u pre_layout=0
X11 vss in net_40_5_3_4 vss sg13_lv_nmos ad=0.33p pd=3.9u as=0.23p ps=2.7u w=1u l=0.5u pre_layout=0
X12 out in net_12_5_3_4 vss sg13_lv_nmos ad=0.25p pd=2.5u as=0.15p ps=1.5u w=1u l=0.5u pre_layout=0
X13 vdd bias vss rhigh l=10u w=0.5u
X14 net_68_5_3_4 in vss vss sg13_lv_nmos ad=0.24p pd=2.8u as=0.34p ps=4u w=1u l=0.5u pre_layout=0
X15 net_20_95_7_2 bias vdd vdd sg13_lv_pmos ad=0.41p pd=4.5u as=0.61p ps=6.7u w=2u l=1u pre_layout=0
X16 net_40_5_3_4 vss cap_cmim l=5u w=5u
X17 out bias vdd vdd sg13_lv_pmos ad=0.4p pd=4.4u as=0.6p ps=6.6u w=2u l=0.13u pre_layout=0
X18 vss in net_68_5_3_4 vss sg13_lv_nmos ad=0.35p pd=4.1u as=0.25p ps=2.9u w=1u l=0.5u pre_layout=0
Cw0 in out 2e-17
Cw1 net_12_5_3_4 vss 5e-17
Cw2 net_40_5_3_4 vss 5e-17
Cw3 net_68_5_3_4 in 3e-17
Cw4 net_20_95_7_2 out 1e-16
Cw5 bias vdd 4e-17
.ends nested
