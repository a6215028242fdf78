.subckt trimbank rf m0 m1 m2 m3 vdd vss

* BIT COMPLEMENTS
* An off switch has its midpoint held at vdd, so a PA tone on rf neither opens the channel nor
* forward-biases the drain. The hold is taken from the complement of the bit to avoid a standing current.
XMp0 bias0 m0 vdd vdd sg13_lv_pmos w=0.5u l=0.26u ng=1    ; static load, doubled length for leakage
XMn0 bias0 m0 vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1    ; static load, doubled length for leakage
XMp1 bias1 m1 vdd vdd sg13_lv_pmos w=0.5u l=0.26u ng=1    ; static load, doubled length for leakage
XMn1 bias1 m1 vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1    ; static load, doubled length for leakage
XMp2 bias2 m2 vdd vdd sg13_lv_pmos w=0.5u l=0.26u ng=1    ; static load, doubled length for leakage
XMn2 bias2 m2 vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1    ; static load, doubled length for leakage
XMp3 bias3 m3 vdd vdd sg13_lv_pmos w=0.5u l=0.26u ng=1    ; static load, doubled length for leakage
XMn3 bias3 m3 vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1    ; static load, doubled length for leakage

* BIT 0
XC0_0 rf mid0_0 cap_cmim w=4.4u l=4.4u    ; about 30 fF unit, 4.4 um square
XM0_0 mid0_0 m0 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p pd=10.76u as=3.4p ps=21.36u    ; Ron about 60 Ohm at tt for a branch Q near 35, drain shared by both fingers to halve its junction
XR0_0 bias0 mid0_0 vss rhigh w=0.5u l=50u b=0    ; about 160 kOhm, longer adds end capacitance and shorter adds loss
Xwire0_0 mid0_0 vss cparasitic c=0.7f    ; bottom plate and strap to the switch, estimate

* BIT 1
XC1_0 rf mid1_0 cap_cmim w=4.4u l=4.4u    ; same as the LSB unit
XM1_0 mid1_0 m1 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p pd=10.76u as=3.4p ps=21.36u    ; same as the LSB unit
XR1_0 bias1 mid1_0 vss rhigh w=0.5u l=50u b=0    ; same as the LSB unit
Xwire1_0 mid1_0 vss cparasitic c=0.7f    ; same as the LSB unit
XC1_1 rf mid1_1 cap_cmim w=4.4u l=4.4u    ; same as the LSB unit
XM1_1 mid1_1 m1 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p pd=10.76u as=3.4p ps=21.36u    ; same as the LSB unit
XR1_1 bias1 mid1_1 vss rhigh w=0.5u l=50u b=0    ; same as the LSB unit
Xwire1_1 mid1_1 vss cparasitic c=0.7f    ; same as the LSB unit

* BIT 2
XC2_0 rf mid2_0 cap_cmim w=4.4u l=4.4u    ; same as the LSB unit
XM2_0 mid2_0 m2 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p pd=10.76u as=3.4p ps=21.36u    ; same as the LSB unit
XR2_0 bias2 mid2_0 vss rhigh w=0.5u l=50u b=0    ; same as the LSB unit
Xwire2_0 mid2_0 vss cparasitic c=0.7f    ; same as the LSB unit
XC2_1 rf mid2_1 cap_cmim w=4.4u l=4.4u    ; same as the LSB unit
XM2_1 mid2_1 m2 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p pd=10.76u as=3.4p ps=21.36u    ; same as the LSB unit
XR2_1 bias2 mid2_1 vss rhigh w=0.5u l=50u b=0    ; same as the LSB unit
Xwire2_1 mid2_1 vss cparasitic c=0.7f    ; same as the LSB unit
XC2_2 rf mid2_2 cap_cmim w=4.4u l=4.4u    ; same as the LSB unit
XM2_2 mid2_2 m2 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p pd=10.76u as=3.4p ps=21.36u    ; same as the LSB unit
XR2_2 bias2 mid2_2 vss rhigh w=0.5u l=50u b=0    ; same as the LSB unit
Xwire2_2 mid2_2 vss cparasitic c=0.7f    ; same as the LSB unit
XC2_3 rf mid2_3 cap_cmim w=4.4u l=4.4u    ; same as the LSB unit
XM2_3 mid2_3 m2 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p pd=10.76u as=3.4p ps=21.36u    ; same as the LSB unit
XR2_3 bias2 mid2_3 vss rhigh w=0.5u l=50u b=0    ; same as the LSB unit
Xwire2_3 mid2_3 vss cparasitic c=0.7f    ; same as the LSB unit

* BIT 3
XC3_0 rf mid3_0 cap_cmim w=4.4u l=4.4u    ; same as the LSB unit
XM3_0 mid3_0 m3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p pd=10.76u as=3.4p ps=21.36u    ; same as the LSB unit
XR3_0 bias3 mid3_0 vss rhigh w=0.5u l=50u b=0    ; same as the LSB unit
Xwire3_0 mid3_0 vss cparasitic c=0.7f    ; same as the LSB unit
XC3_1 rf mid3_1 cap_cmim w=4.4u l=4.4u    ; same as the LSB unit
XM3_1 mid3_1 m3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p pd=10.76u as=3.4p ps=21.36u    ; same as the LSB unit
XR3_1 bias3 mid3_1 vss rhigh w=0.5u l=50u b=0    ; same as the LSB unit
Xwire3_1 mid3_1 vss cparasitic c=0.7f    ; same as the LSB unit
XC3_2 rf mid3_2 cap_cmim w=4.4u l=4.4u    ; same as the LSB unit
XM3_2 mid3_2 m3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p pd=10.76u as=3.4p ps=21.36u    ; same as the LSB unit
XR3_2 bias3 mid3_2 vss rhigh w=0.5u l=50u b=0    ; same as the LSB unit
Xwire3_2 mid3_2 vss cparasitic c=0.7f    ; same as the LSB unit
XC3_3 rf mid3_3 cap_cmim w=4.4u l=4.4u    ; same as the LSB unit
XM3_3 mid3_3 m3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p pd=10.76u as=3.4p ps=21.36u    ; same as the LSB unit
XR3_3 bias3 mid3_3 vss rhigh w=0.5u l=50u b=0    ; same as the LSB unit
Xwire3_3 mid3_3 vss cparasitic c=0.7f    ; same as the LSB unit
XC3_4 rf mid3_4 cap_cmim w=4.4u l=4.4u    ; same as the LSB unit
XM3_4 mid3_4 m3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p pd=10.76u as=3.4p ps=21.36u    ; same as the LSB unit
XR3_4 bias3 mid3_4 vss rhigh w=0.5u l=50u b=0    ; same as the LSB unit
Xwire3_4 mid3_4 vss cparasitic c=0.7f    ; same as the LSB unit
XC3_5 rf mid3_5 cap_cmim w=4.4u l=4.4u    ; same as the LSB unit
XM3_5 mid3_5 m3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p pd=10.76u as=3.4p ps=21.36u    ; same as the LSB unit
XR3_5 bias3 mid3_5 vss rhigh w=0.5u l=50u b=0    ; same as the LSB unit
Xwire3_5 mid3_5 vss cparasitic c=0.7f    ; same as the LSB unit
XC3_6 rf mid3_6 cap_cmim w=4.4u l=4.4u    ; same as the LSB unit
XM3_6 mid3_6 m3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p pd=10.76u as=3.4p ps=21.36u    ; same as the LSB unit
XR3_6 bias3 mid3_6 vss rhigh w=0.5u l=50u b=0    ; same as the LSB unit
Xwire3_6 mid3_6 vss cparasitic c=0.7f    ; same as the LSB unit
XC3_7 rf mid3_7 cap_cmim w=4.4u l=4.4u    ; same as the LSB unit
XM3_7 mid3_7 m3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p pd=10.76u as=3.4p ps=21.36u    ; same as the LSB unit
XR3_7 bias3 mid3_7 vss rhigh w=0.5u l=50u b=0    ; same as the LSB unit
Xwire3_7 mid3_7 vss cparasitic c=0.7f    ; same as the LSB unit

Xwire rf vss cparasitic c=8f    ; top plate bus and feed to the pad, estimate
.ends trimbank
