.subckt trimbank rf m0 m1 m2 m3 vdd vss

* HALF-SUPPLY HOLD
* An off switch takes about two thirds of the pin swing on its midpoint. Holding that midpoint at half the
* supply keeps it within the kit's 1.6 V limits at the rated PA power, and still far enough above ground
* that the drain junction never forward-biases.
XRtop vdd half vss rhigh w=0.5u l=60u b=0    ; about 195 kOhm a side, 3 uA
XRbottom half vss vss rhigh w=0.5u l=60u b=0    ; equal to XRtop
XChalf half vss cap_cmim w=25.82u l=25.82u   ; 1 pF, holds half against RF fed back through the bias resistors

* BIT COMPLEMENTS
* The hold comes from the complement of each bit, so no standing current flows through an on switch.
* Each inverter only holds its midpoints against leakage, so it is near minimum size.
XMp0 bias0 m0 half vdd sg13_lv_pmos w=0.5u l=0.26u ng=1    ; doubled length for leakage
XMn0 bias0 m0 vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1    ; as its PMOS
XMp1 bias1 m1 half vdd sg13_lv_pmos w=0.5u l=0.26u ng=1    ; doubled length for leakage
XMn1 bias1 m1 vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1    ; as its PMOS
XMp2 bias2 m2 half vdd sg13_lv_pmos w=0.5u l=0.26u ng=1    ; doubled length for leakage
XMn2 bias2 m2 vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1    ; as its PMOS
XMp3 bias3 m3 half vdd sg13_lv_pmos w=0.5u l=0.26u ng=1    ; doubled length for leakage
XMn3 bias3 m3 vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1    ; as its PMOS

* SWITCHED UNITS
* Every unit is a 29.7 fF cap_cmim in series with a 10 um switch (Ron about 60 Ohm at tt, branch Q near 35),
* its midpoint held through 160 kOhm of rhigh. The switch drain is shared by its two fingers to halve the
* junction. Every strip has two contact columns, which halves the drain's contact and Via1 resistance for
* about 0.9 fF more off capacitance a unit. Bit k repeats the unit 2^k times.
* The hold resistor loads the off midpoint as a lossy RC line at 2.44 GHz. A minimum NMOS and PMOS with
* their gates on the bias line, in its place, kept the off unit's Q near that of no hold, but the midpoint
* sat 0.23 V below half at tt against the switch's leakage and reached only 0.31 V (0.14 V at ss_cold) 1 us
* after the hold supply rose, so the resistor stays.
* BIT 0
XC0_0 rf mid0_0 cap_cmim w=4.4u l=4.4u
XM0_0 mid0_0 m0 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=3.6p pd=11.44u as=6.8p ps=22.72u
XR0_0 bias0 mid0_0 vss rhigh w=0.5u l=50u b=0

* BIT 1
XC1_0 rf mid1_0 cap_cmim w=4.4u l=4.4u
XM1_0 mid1_0 m1 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=3.6p pd=11.44u as=6.8p ps=22.72u
XR1_0 bias1 mid1_0 vss rhigh w=0.5u l=50u b=0
XC1_1 rf mid1_1 cap_cmim w=4.4u l=4.4u
XM1_1 mid1_1 m1 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=3.6p pd=11.44u as=6.8p ps=22.72u
XR1_1 bias1 mid1_1 vss rhigh w=0.5u l=50u b=0

* BIT 2
XC2_0 rf mid2_0 cap_cmim w=4.4u l=4.4u
XM2_0 mid2_0 m2 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=3.6p pd=11.44u as=6.8p ps=22.72u
XR2_0 bias2 mid2_0 vss rhigh w=0.5u l=50u b=0
XC2_1 rf mid2_1 cap_cmim w=4.4u l=4.4u
XM2_1 mid2_1 m2 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=3.6p pd=11.44u as=6.8p ps=22.72u
XR2_1 bias2 mid2_1 vss rhigh w=0.5u l=50u b=0
XC2_2 rf mid2_2 cap_cmim w=4.4u l=4.4u
XM2_2 mid2_2 m2 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=3.6p pd=11.44u as=6.8p ps=22.72u
XR2_2 bias2 mid2_2 vss rhigh w=0.5u l=50u b=0
XC2_3 rf mid2_3 cap_cmim w=4.4u l=4.4u
XM2_3 mid2_3 m2 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=3.6p pd=11.44u as=6.8p ps=22.72u
XR2_3 bias2 mid2_3 vss rhigh w=0.5u l=50u b=0

* BIT 3
XC3_0 rf mid3_0 cap_cmim w=4.4u l=4.4u
XM3_0 mid3_0 m3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=3.6p pd=11.44u as=6.8p ps=22.72u
XR3_0 bias3 mid3_0 vss rhigh w=0.5u l=50u b=0
XC3_1 rf mid3_1 cap_cmim w=4.4u l=4.4u
XM3_1 mid3_1 m3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=3.6p pd=11.44u as=6.8p ps=22.72u
XR3_1 bias3 mid3_1 vss rhigh w=0.5u l=50u b=0
XC3_2 rf mid3_2 cap_cmim w=4.4u l=4.4u
XM3_2 mid3_2 m3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=3.6p pd=11.44u as=6.8p ps=22.72u
XR3_2 bias3 mid3_2 vss rhigh w=0.5u l=50u b=0
XC3_3 rf mid3_3 cap_cmim w=4.4u l=4.4u
XM3_3 mid3_3 m3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=3.6p pd=11.44u as=6.8p ps=22.72u
XR3_3 bias3 mid3_3 vss rhigh w=0.5u l=50u b=0
XC3_4 rf mid3_4 cap_cmim w=4.4u l=4.4u
XM3_4 mid3_4 m3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=3.6p pd=11.44u as=6.8p ps=22.72u
XR3_4 bias3 mid3_4 vss rhigh w=0.5u l=50u b=0
XC3_5 rf mid3_5 cap_cmim w=4.4u l=4.4u
XM3_5 mid3_5 m3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=3.6p pd=11.44u as=6.8p ps=22.72u
XR3_5 bias3 mid3_5 vss rhigh w=0.5u l=50u b=0
XC3_6 rf mid3_6 cap_cmim w=4.4u l=4.4u
XM3_6 mid3_6 m3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=3.6p pd=11.44u as=6.8p ps=22.72u
XR3_6 bias3 mid3_6 vss rhigh w=0.5u l=50u b=0
XC3_7 rf mid3_7 cap_cmim w=4.4u l=4.4u
XM3_7 mid3_7 m3 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=3.6p pd=11.44u as=6.8p ps=22.72u
XR3_7 bias3 mid3_7 vss rhigh w=0.5u l=50u b=0

* FIXED UNIT
* One unit tied straight to vss puts the best match at code 7 at tt, with the PA's off-state capacitance
* on the pin and the low-gain cascode's drain capacitance at M1. It sits in the same array as the switched
* units, so the range tracks the centre.
XCfix0 rf vss cap_cmim w=4.4u l=4.4u    ; the switched unit's capacitor, so both track
.ends trimbank
