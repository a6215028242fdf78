WHEAT power-down current
.param bias_code=8 match_code=8
.include ../cells/wheat.sp
.include parts/clamp.sp
.include parts/mixer_load.sp
.include parts/txen_driver.sp
.include parts/code_pins.sp
.include parts/pa_port.sp
.include parts/reference.sp

* SUPPLIES
* The reference has a supply of its own, so its diode current stays out of the macro's figures.
Vlna vdd_lna 0 {vdd}
Vdd vdd 0 {vdd}
Vref_supply ref_supply 0 {vdd}
Vlogic logic 0 {vdd}
Vmixer_supply mixer_supply 0 {vdd}
Vmixer_bias mixer_bias 0 0.5

* REFERENCE
Xref ref_out ref_supply 0 reference
Viref ref_out iref 0               ; current taken from the iref pin

* MACRO AND ITS NEIGHBOURS
* Each logic pin reaches the macro through a 0 V source that reads the current flowing in.
Xdut rf out pin_tx_en pin_en pin_lg pin_b0 pin_b1 pin_b2 pin_b3 pin_m0 pin_m1 pin_m2 pin_m3 iref vdd_lna vdd 0 wheat
Vpin_tx_en tx_en pin_tx_en 0
Vpin_en en pin_en 0
Vpin_lg lg pin_lg 0
Vpin_b0 b0 pin_b0 0
Vpin_b1 b1 pin_b1 0
Vpin_b2 b2 pin_b2 0
Vpin_b3 b3 pin_b3 0
Vpin_m0 m0 pin_m0 0
Vpin_m1 m1 pin_m1 0
Vpin_m2 m2 pin_m2 0
Vpin_m3 m3 pin_m3 0
Xclamp rf 0 clamp
Xpa rf pa_emf pa_on 0 pa_port
Xmixer out mixer_bias mixer_supply 0 mixer_load
Xtx tx_drive tx_en logic 0 txen_driver
Xbias_code b0 b1 b2 b3 0 code_pins code={bias_code} level={vdd}
Xmatch_code m0 m1 m2 m3 0 code_pins code={match_code} level={vdd}

* MODE PINS, POWER-DOWN
Ven en_drive 0 0
Ren en_drive en 1k
Vlg lg_drive 0 0
Rlg lg_drive lg 1k

* RECEIVE PORTS AT REST
Vtx tx_drive 0 0
Vpa_emf pa_emf 0 0
Vpa_on pa_on 0 0
Rant ant 0 50
Cant ant rf 10p

.tran 10n 4u

.control
set num_threads=1

* Currents come from a transient, because a failed operating point would pass silently as a transient one.
* The first 2 us let the pin and the 20 pF on it discharge if the operating point was not found.
save vlna#branch vdd#branch viref#branch xdut.g xdut.ibias xdut.hold iref
save vpin_tx_en#branch vpin_en#branch vpin_lg#branch vpin_b0#branch vpin_b1#branch vpin_b2#branch
save vpin_b3#branch vpin_m0#branch vpin_m1#branch vpin_m2#branch vpin_m3#branch
run
meas tran i_lna_a avg i(vlna) from=2u to=4u
meas tran i_vdd_a avg i(vdd) from=2u to=4u
meas tran i_iref_a avg i(viref) from=2u to=4u

* LOGIC PINS
* A pin counts only where current flows into the macro. Current that leaves through a pin at 0 V has
* already been counted at the supply it came from.
let pd_pins_ua = 0
foreach pin tx_en en lg b0 b1 b2 b3 m0 m1 m2 m3
  meas tran i_pin_a avg i(vpin_{$pin}) from=2u to=4u
  let i_pin_na = i_pin_a*1e9
  echo "pd_pin_{$pin}_na = $&i_pin_na"
  let pd_pins_ua = pd_pins_ua + (i_pin_a + abs(i_pin_a))/2*1e6
end
meas tran g_v avg v(xdut.g) from=2u to=4u
meas tran ibias_v avg v(xdut.ibias) from=2u to=4u
meas tran hold_v avg v(xdut.hold) from=2u to=4u
meas tran iref_v avg v(iref) from=2u to=4u

let pd_lna_ua = -i_lna_a*1e6
let pd_vdd_ua = -i_vdd_a*1e6
let pd_iref_ua = i_iref_a*1e6
let pd_total_ua = pd_lna_ua + pd_vdd_ua + pd_iref_ua + pd_pins_ua
let pd_g_mv = g_v*1e3
let pd_ibias_mv = ibias_v*1e3
let pd_hold_mv = hold_v*1e3
echo "pd_total_ua = $&pd_total_ua"
echo "pd_lna_ua = $&pd_lna_ua"
echo "pd_vdd_ua = $&pd_vdd_ua"
echo "pd_iref_ua = $&pd_iref_ua"
echo "pd_pins_ua = $&pd_pins_ua"
echo "pd_g_mv = $&pd_g_mv"
echo "pd_ibias_mv = $&pd_ibias_mv"
echo "pd_hold_mv = $&pd_hold_mv"
echo "pd_iref_pin_v = $&iref_v"
.endc
.end
