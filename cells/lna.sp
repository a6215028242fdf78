.subckt lna g source drain out ibias lg vdd_lna vdd vss

* INPUT DEVICE
* M1 is drawn as 15 cells, each with its own gate strap. The RF model puts a fixed 40 Ohm gate resistance
* on every instance, so one 150-finger instance would carry a gate resistance no layout has.
XM1a cascode g source vss sg13_lv_nmos w=17.5u l=0.13u ng=10 rfmode=1 as=3.85p ad=3.325p ps=25.4u pd=21.3u    ; 262.5 um in all at 9.5 uA/um, gm/Id near 13, best noise for this Lg
XM1b cascode g source vss sg13_lv_nmos w=17.5u l=0.13u ng=10 rfmode=1 as=3.85p ad=3.325p ps=25.4u pd=21.3u    ; as XM1a
XM1c cascode g source vss sg13_lv_nmos w=17.5u l=0.13u ng=10 rfmode=1 as=3.85p ad=3.325p ps=25.4u pd=21.3u    ; as XM1a
XM1d cascode g source vss sg13_lv_nmos w=17.5u l=0.13u ng=10 rfmode=1 as=3.85p ad=3.325p ps=25.4u pd=21.3u    ; as XM1a
XM1e cascode g source vss sg13_lv_nmos w=17.5u l=0.13u ng=10 rfmode=1 as=3.85p ad=3.325p ps=25.4u pd=21.3u    ; as XM1a
XM1f cascode g source vss sg13_lv_nmos w=17.5u l=0.13u ng=10 rfmode=1 as=3.85p ad=3.325p ps=25.4u pd=21.3u    ; as XM1a
XM1g cascode g source vss sg13_lv_nmos w=17.5u l=0.13u ng=10 rfmode=1 as=3.85p ad=3.325p ps=25.4u pd=21.3u    ; as XM1a
XM1h cascode g source vss sg13_lv_nmos w=17.5u l=0.13u ng=10 rfmode=1 as=3.85p ad=3.325p ps=25.4u pd=21.3u    ; as XM1a
XM1i cascode g source vss sg13_lv_nmos w=17.5u l=0.13u ng=10 rfmode=1 as=3.85p ad=3.325p ps=25.4u pd=21.3u    ; as XM1a
XM1j cascode g source vss sg13_lv_nmos w=17.5u l=0.13u ng=10 rfmode=1 as=3.85p ad=3.325p ps=25.4u pd=21.3u    ; as XM1a
XM1k cascode g source vss sg13_lv_nmos w=17.5u l=0.13u ng=10 rfmode=1 as=3.85p ad=3.325p ps=25.4u pd=21.3u    ; as XM1a
XM1l cascode g source vss sg13_lv_nmos w=17.5u l=0.13u ng=10 rfmode=1 as=3.85p ad=3.325p ps=25.4u pd=21.3u    ; as XM1a
XM1m cascode g source vss sg13_lv_nmos w=17.5u l=0.13u ng=10 rfmode=1 as=3.85p ad=3.325p ps=25.4u pd=21.3u    ; as XM1a
XM1n cascode g source vss sg13_lv_nmos w=17.5u l=0.13u ng=10 rfmode=1 as=3.85p ad=3.325p ps=25.4u pd=21.3u    ; as XM1a
XM1o cascode g source vss sg13_lv_nmos w=17.5u l=0.13u ng=10 rfmode=1 as=3.85p ad=3.325p ps=25.4u pd=21.3u    ; as XM1a

* CASCODE, SPLIT FOR THE GAIN STEP
* In high gain XM2 and XM2h feed the tank, with M2's 150 fingers as before, and XM2d is off. In low gain
* XM2h is off and XM2d dumps most of M1's signal current into vdd_lna. XM2d is wider than XM2h because
* M1 compresses once its drain swings into triode, and a wide cascode holds that drain still. Equal
* widths gave an input P1dB of only -10.1 dBm at tt.
XM2 drain ibias cascode vss sg13_lv_nmos w=77u l=0.13u ng=44 as=15.25p ad=14.63p ps=97.93u pd=93.72u    ; feeds the tank in both modes, so 44 of 150 fingers set the step
XM2h drain high cascode vss sg13_lv_nmos w=185.5u l=0.13u ng=106 as=35.81p ad=35.25p ps=229.9u pd=225.8u    ; feeds the tank in high gain only
XM2d vdd_lna low cascode vss sg13_lv_nmos w=735u l=0.13u ng=420 as=139.9p ad=139.7p ps=898.4u pd=894.6u    ; low gain only, 2.8 times XM2 and XM2h together for a low impedance at M1's drain

* GAIN SWITCH
* Each switched gate joins ibias through a transmission gate when on. It has its own MIM capacitor
* because the transmission gate's resistance would leave it floating at RF. An off gate is held at mid,
* the replica's copy of M1's drain, and not at vss. The gate that turns off then hands the replica about
* the charge that the other takes from ibias. Grounded off gates pulled ibias from 0.80 to 0.56 V at tt,
* and vb took g with it, which came back through RB and the 20 pF on rf with a time constant near 0.27 us.
XMinvp lg_n lg vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; lg comes through the 1 kOhm pin driver
XMinvn lg_n lg vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; as XMinvp
XMhn ibias lg_n high vss sg13_lv_nmos w=2u l=0.13u ng=1    ; NMOS half of the gate's switch, recharges the 3 pF in tens of ns
XMhp ibias lg high vdd sg13_lv_pmos w=4u l=0.13u ng=2    ; passes ibias near 0.9 V at ss_cold, where the NMOS half is weak
XMhoff high lg mid vss sg13_lv_nmos w=1u l=0.13u ng=1    ; holds the off gate at its source's voltage, so XM2h is off at or below zero Vgs
XMdn ibias lg low vss sg13_lv_nmos w=2u l=0.13u ng=1    ; as XMhn
XMdp ibias lg_n low vdd sg13_lv_pmos w=4u l=0.13u ng=2    ; as XMhp
XMdoff low lg_n mid vss sg13_lv_nmos w=1u l=0.13u ng=1    ; as XMhoff, for XM2d
XChigh high vss cap_cmim w=44.72u l=44.72u  ; 3 pF, holds XM2h's gate at RF as Cvc holds XM2's
XClow low vss cap_cmim w=44.72u l=44.72u   ; 3 pF, about twice XM2d's gate

* OUTPUT TANK
XCtune drain vdd_lna cap_cmim w=19.15u l=19.15u    ; 0.55 pF, with Ld's 4 nH in the level above; devices and wiring give the rest
XRq drain vdd_lna vss rppd w=4u l=4.27u b=0    ; about 290 Ohm, takes the tank Q from 8 to 3
XCc drain out cap_cmim w=25.82u l=25.82u  ; 1 pF, about 30 times the mixer gate

* BIAS REPLICA
* ibias itself is the cascode gate, and vb sits one resistor drop below it. The replica M1 copy then
* runs at vb with the same drain voltage as M1, so the supply only moves M2's drain.
XRc ibias vb vss rhigh w=1u l=1.5u b=0    ; about 2.4 kOhm, 0.24 V for M1's Vds, low enough for the DAC's headroom at ss_cold
XM2r vb ibias mid vss sg13_lv_nmos w=12.25u l=0.13u ng=7    ; M2 over 21 rather than 25, since its Vds is only about 0.3 V and it needs the extra width to match M2's Vgs
XM1r mid vb vss vss sg13_lv_nmos w=10.5u l=0.13u ng=6    ; M1 over 25
XRB vb g vss rhigh w=0.5u l=3u b=0        ; about 10 kOhm, trigger leakage at ff_hot moves g by under 1 mV
XCvb vb vss cap_cmim w=36.51u l=36.51u    ; 2 pF, filters replica noise ahead of RB
XCvc ibias vss cap_cmim w=51.64u l=51.64u ; 4 pF, holds the cascode gate at RF, worth 0.5 dB of gain over 2 pF
.ends lna
