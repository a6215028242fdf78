.subckt control en tx_en m0 m1 m2 m3 bank_m0 bank_m1 bank_m2 bank_m3 hold vdd vss

* HOLD SUPPLY
* The bank's half-supply hold stays up in transmit whatever en is, since the off switches need their
* midpoints held at +4 dBm. hold is en OR tx_en, a NOR into a switch sized for the divider's 3 uA.
* tx_en reaches the NOR through a 1 ns filter, because the radio's buffer kicks it about 50 mV past vdd
* on its falling edge.
XRtx tx_en tx_filtered vss rhigh w=0.5u l=6u b=0    ; about 20 kOhm
XCtx tx_filtered vss cap_cmim w=5.77u l=5.77u    ; 50 fF
XMnor_pa nor_x en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1    ; narrow, so hold_n does not dip below vss on tx_en's fall
XMnor_pb hold_n tx_filtered nor_x vdd sg13_lv_pmos w=0.5u l=0.13u ng=1    ; as XMnor_pa
XMnor_na hold_n en vss vss sg13_lv_nmos w=1u l=0.13u ng=1    ; holds hold_n low against the PMOS overlap
XMnor_nb hold_n tx_filtered vss vss sg13_lv_nmos w=1u l=0.13u ng=1    ; as XMnor_na
XMhold_p hold hold_n vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2    ; a few mV below vdd at 3 uA, doubled length for leakage
XMhold_n hold hold_n vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1    ; ties hold to vss in power-down
XChold hold vss cap_cmim w=18.26u l=18.26u    ; 0.5 pF, keeps RF on the bank's n-well off hold

* CODE LINE FILTERS
* The off bank switches couple RF into their gate lines through Cgd. A capacitor on each line shunts it,
* and the resistor keeps it off the pin and its driver.
XRm0 m0 bank_m0 vss rhigh w=0.5u l=6u b=0    ; about 20 kOhm
XCm0 bank_m0 vss cap_cmim w=36.51u l=36.51u    ; 2 pF, leaves about 6 mV pp of RF on the line of bit 2 at +4 dBm, ff_cold
XRm1 m1 bank_m1 vss rhigh w=0.5u l=6u b=0
XCm1 bank_m1 vss cap_cmim w=36.51u l=36.51u
XRm2 m2 bank_m2 vss rhigh w=0.5u l=6u b=0
XCm2 bank_m2 vss cap_cmim w=36.51u l=36.51u
XRm3 m3 bank_m3 vss rhigh w=0.5u l=6u b=0
XCm3 bank_m3 vss cap_cmim w=36.51u l=36.51u
.ends control
