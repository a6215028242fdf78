WHEAT wake-up from power-down
.param bias_code=8 match_code=8
.param t_en=200n wake_window=8u
.param t_stop={t_en + wake_window}
.include ../cells/wheat.sp
.include parts/clamp.sp
.include parts/mixer_load.sp
.include parts/txen_driver.sp
.include parts/code_pins.sp
.include parts/pa_port.sp
.include parts/reference.sp

* SUPPLIES
Vlna vdd_lna 0 {vdd}
Vdd vdd 0 {vdd}
Vref_supply ref_supply 0 {vdd}
Vlogic logic 0 {vdd}
Vmixer_supply mixer_supply 0 {vdd}
Vmixer_bias mixer_bias 0 0.5

* REFERENCE
Xref ref_out ref_supply 0 reference
Viref ref_out iref 0

* MACRO AND ITS NEIGHBOURS
Xdut rf out tx_en en lg b0 b1 b2 b3 m0 m1 m2 m3 iref vdd_lna vdd 0 wheat
Xclamp rf 0 clamp
Xpa rf pa_emf pa_on 0 pa_port
Xmixer out mixer_bias mixer_supply 0 mixer_load
Xtx tx_drive tx_en logic 0 txen_driver
Xbias_code b0 b1 b2 b3 0 code_pins code={bias_code} level={vdd}
Xmatch_code m0 m1 m2 m3 0 code_pins code={match_code} level={vdd}

* MODE PINS, EN RISES AT T_EN
Ven en_drive 0 pwl(0 0 {t_en} 0 {t_en + 1n} {vdd})
Ren en_drive en 1k
Vlg lg_drive 0 0
Rlg lg_drive lg 1k

* RECEIVE PORTS AT REST
* The antenna's block and the PA's make up the 20 pF of coupling that the pin may carry, so g charges
* as slowly as it ever will.
Vtx tx_drive 0 0
Vpa_emf pa_emf 0 0
Vpa_on pa_on 0 0
Rant ant 0 50
Cant ant rf 10p

.tran 2n {t_stop} 0 5n

.control
set num_threads=1
save vlna#branch viref#branch xdut.g en iref xdut.xbias.iref_on
run
let en_half = vecmax(v(en))/2
meas tran t_en_at when v(en)=$&en_half rise=1
let t_end = time[length(time) - 1]
let t_final = t_end - 1u
meas tran i_final avg i(vlna) from=$&t_final to=$&t_end
meas tran g_final avg v(xdut.g) from=$&t_final to=$&t_end
meas tran iref_final avg i(viref) from=$&t_final to=$&t_end
meas tran pin_final avg v(iref) from=$&t_final to=$&t_end
meas tran switch_final avg v(xdut.xbias.iref_on) from=$&t_final to=$&t_end
meas tran i_off avg i(vlna) from=0 to=$&t_en_at
let i_lna_ma = -i_final*1e3
let g_mv = g_final*1e3
echo "wake_i_lna_ma = $&i_lna_ma"
echo "wake_g_mv = $&g_mv"
let iref_ua = iref_final*1e6
let iref_switch_mv = (pin_final - switch_final)*1e3
echo "wake_iref_ua = $&iref_ua"
echo "wake_iref_pin_v = $&pin_final"
echo "wake_iref_switch_mv = $&iref_switch_mv"

* Awake once the LNA current stays within 1 % of its final value and g within 3 mV of its own.
* The figure takes the first time point after the last one outside either band.
let index = vector(length(time))
let away = (abs(i(vlna) - i_final) ge 0.01*abs(i_final)) or (abs(v(xdut.g) - g_final) ge 3m)
let away = away and (time ge t_en_at)
let last = vecmax(away*index)
let wake_us = (time[last + 1] - t_en_at)*1e6
if abs(i_off) < 0.01*abs(i_final)
  echo "wake_us = $&wake_us"
else
  echo "the LNA was not off before en rose, so there is no wake-up time"
end
.endc
.end
