WHEAT whole macro, transmit burst then receive
.param bias_code=8 match_code=8 tmax=0.5n
.param tx_fall=30n settle_window=12u cycles=24 f_tone=2.44g
.param t_tone={tx_fall + settle_window}
.param t_stop={t_tone + cycles/f_tone}
.include parts/macro.sp

* TRANSMIT CONTROL
Vtx tx_drive 0 pwl(0 {vdd} {tx_fall} {vdd} {tx_fall + 100p} 0)

* POWER AMPLIFIER PORT, 0 dBM BURST
Bpa pa_emf 0 v = 0.632*sin(2*pi*2.44e9*time)*(time > 2n)*(time < {tx_fall - 3n})
Rpa pa_emf pa 50
Cpa pa rf 10p

* ANTENNA PORT, -40 DBM TONE IN RECEIVE
* The two 10 pF blocks are the largest coupling capacitance the pin may carry, so g recharges as slowly as it ever will.
Btone tone_on 0 v = time > {t_tone}
Bant ant_emf 0 v = {6.325m}*sin(2*pi*{f_tone}*(time - {t_tone}))*v(tone_on)
Rant ant_emf ant 50
Cant ant rf 10p

.tran 10p {t_stop} 0 {tmax}

* Settling is the last time g is 3 mV or more away from its value just before the tone, which is about 5 %
* of the LNA current.
.control
set num_threads=1
save rf out tx_en xdut.g tone_on
run
meas tran t_fall when v(tx_en)=0.6 fall=1
meas tran t_tone_at when v(tone_on)=0.5 rise=1
let t_end = time[length(time) - 1]
let t_from = t_end - 4n
meas tran pp_out pp v(out) from=$&t_from to=$&t_end
meas tran pp_rf pp v(rf) from=$&t_from to=$&t_end
let gain_db = 20*log10(pp_out/pp_rf)
echo "gain_db = $&gain_db"

let t_quiet = t_tone_at - 5n
meas tran g_final avg v(xdut.g) from=$&t_quiet to=$&t_tone_at
let index = vector(length(time))
let away = (abs(v(xdut.g) - g_final) ge 3m) and (time lt t_tone_at)
let t_last = time[vecmax(away*index)]
let settle_us = (t_last - t_fall)*1e6
if vecmax(away) < 0.5
  let settle_us = 0
end
echo "settle_us = $&settle_us"
.endc
.end
