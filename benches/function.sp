WHEAT whole macro, transmit burst then receive
.param bias_code=8 match_code=8
.param tx_fall=30n settle_window=12u cycles=24 f_tone=2.44g
.param t_tone={tx_fall + settle_window}
.param t_stop={t_tone + cycles/f_tone}
.include parts/macro.sp

* TRANSMIT CONTROL
Vtx tx_drive 0 pwl(0 {vdd} {tx_fall} {vdd} {tx_fall + 100p} 0)

* PA BURST AT THE RATED +4 DBM
* 1.0 V of EMF behind 50 Ohm is +4 dBm available. The envelope rises and falls over 2 ns, and the PA
* turns to its off state before tx_en falls.
.param pa_emf_v=1.0024 ramp=2n burst_start=2n burst_end={tx_fall - 4n}
Bpa_emf pa_emf 0 v = {pa_emf_v}*sin(2*pi*2.44e9*time)*min(1, max(0, (time - {burst_start})/{ramp}))*min(1, max(0, ({burst_end} - time)/{ramp}))
Vpa_on pa_on 0 pwl(0 1 {tx_fall - 2n} 1 {tx_fall - 1n} 0)

* ANTENNA PORT, -40 DBM TONE IN RECEIVE
* The PA's block and this one make up the 20 pF of coupling that the pin may carry, so g recharges as
* slowly as it ever will.
Btone tone_on 0 v = time > {t_tone}
Bant ant_emf 0 v = {6.325m}*sin(2*pi*{f_tone}*(time - {t_tone}))*v(tone_on)
Rant ant_emf ant 50
Cant ant rf 10p

* STEP DURING THE GAIN WINDOW
* Breakpoints every 2 ps over the last 5 ns, which hold the 4 ns read for the gain. A 0.5 ns step there
* reads the gain 0.2 dB low.
Vpace pace 0 pwl(0 0 2p 1 4p 0) r=0 td={t_stop - 5n}
Rpace pace 0 1meg

.tran 10p {t_stop} 0 5n

.control
set num_threads=1

* DEVICE VOLTAGES DURING THE BURST
* The first run stops 5 ns after tx_fall.
* The kit's model cards stop at 1.6 V on every terminal pair and never warn. The bias DAC and its code
* inverters are static and stay between the rails, so vdd bounds them. The bank's inverters sit on the
* filtered code lines and on hold.
define mx(a, b) (a + b + abs(a - b))/2
define pk(x, y) vecmax(abs(x - y))
define stress(d, g, s, body) mx(mx(mx(pk(d, g), pk(d, s)), mx(pk(d, body), pk(g, s))), mx(pk(g, body), pk(s, body)))
save rf xdut.g xdut.xbank.mid0_0 xdut.xbank.mid1_0 xdut.xbank.mid1_1 xdut.xbank.mid2_0 xdut.xbank.mid2_1 xdut.xbank.mid2_2 xdut.xbank.mid2_3 xdut.xbank.mid3_0 xdut.xbank.mid3_1 xdut.xbank.mid3_2 xdut.xbank.mid3_3 xdut.xbank.mid3_4 xdut.xbank.mid3_5 xdut.xbank.mid3_6 xdut.xbank.mid3_7 xdut.xbank.bias0 xdut.xbank.bias1 xdut.xbank.bias2 xdut.xbank.bias3 xdut.bank_m0 xdut.bank_m1 xdut.bank_m2 xdut.bank_m3 xdut.xbank.half xdut.hold en xdut.xcontrol.tx_filtered xdut.xcontrol.nor_x xdut.xcontrol.hold_n vdd xdut.xarm.xlna.cascode xdut.xarm.source xdut.xarm.drain xdut.xarm.xlna.vb xdut.xarm.xlna.mid xdut.ibias xdut.xtrigger.gate
save xdut.xarm.xlna.high xdut.xarm.xlna.low xdut.xarm.xlna.lg_n lg vdd_lna
tran 2p 35n 0 8p
let zero = 0*time
let worst = vecmax(v(vdd))
let worst = mx(worst, stress(v(xdut.xarm.xlna.cascode), v(xdut.g), v(xdut.xarm.source), zero))
let worst = mx(worst, stress(v(xdut.xarm.drain), v(xdut.ibias), v(xdut.xarm.xlna.cascode), zero))
let worst = mx(worst, stress(v(xdut.xarm.xlna.vb), v(xdut.ibias), v(xdut.xarm.xlna.mid), zero))
let worst = mx(worst, stress(v(xdut.xarm.xlna.mid), v(xdut.xarm.xlna.vb), zero, zero))
let worst = mx(worst, stress(v(xdut.xarm.drain), v(xdut.xarm.xlna.high), v(xdut.xarm.xlna.cascode), zero))
let worst = mx(worst, stress(v(vdd_lna), v(xdut.xarm.xlna.low), v(xdut.xarm.xlna.cascode), zero))
let worst = mx(worst, stress(v(xdut.xarm.xlna.lg_n), v(lg), v(vdd), v(vdd)))
let worst = mx(worst, stress(v(xdut.xarm.xlna.lg_n), v(lg), zero, zero))
let worst = mx(worst, stress(v(xdut.ibias), v(xdut.xarm.xlna.lg_n), v(xdut.xarm.xlna.high), zero))
let worst = mx(worst, stress(v(xdut.ibias), v(lg), v(xdut.xarm.xlna.high), v(vdd)))
let worst = mx(worst, stress(v(xdut.xarm.xlna.high), v(lg), v(xdut.xarm.xlna.mid), zero))
let worst = mx(worst, stress(v(xdut.ibias), v(lg), v(xdut.xarm.xlna.low), zero))
let worst = mx(worst, stress(v(xdut.ibias), v(xdut.xarm.xlna.lg_n), v(xdut.xarm.xlna.low), v(vdd)))
let worst = mx(worst, stress(v(xdut.xarm.xlna.low), v(xdut.xarm.xlna.lg_n), v(xdut.xarm.xlna.mid), zero))
let worst = mx(worst, stress(v(xdut.g), v(xdut.xtrigger.gate), zero, zero))
let bank_worst = 0
let bank_worst = mx(bank_worst, stress(v(xdut.xbank.mid0_0), v(xdut.bank_m0), zero, zero))
let bank_worst = mx(bank_worst, stress(v(xdut.xbank.mid1_0), v(xdut.bank_m1), zero, zero))
let bank_worst = mx(bank_worst, stress(v(xdut.xbank.mid1_1), v(xdut.bank_m1), zero, zero))
let bank_worst = mx(bank_worst, stress(v(xdut.xbank.mid2_0), v(xdut.bank_m2), zero, zero))
let bank_worst = mx(bank_worst, stress(v(xdut.xbank.mid2_1), v(xdut.bank_m2), zero, zero))
let bank_worst = mx(bank_worst, stress(v(xdut.xbank.mid2_2), v(xdut.bank_m2), zero, zero))
let bank_worst = mx(bank_worst, stress(v(xdut.xbank.mid2_3), v(xdut.bank_m2), zero, zero))
let bank_worst = mx(bank_worst, stress(v(xdut.xbank.mid3_0), v(xdut.bank_m3), zero, zero))
let bank_worst = mx(bank_worst, stress(v(xdut.xbank.mid3_1), v(xdut.bank_m3), zero, zero))
let bank_worst = mx(bank_worst, stress(v(xdut.xbank.mid3_2), v(xdut.bank_m3), zero, zero))
let bank_worst = mx(bank_worst, stress(v(xdut.xbank.mid3_3), v(xdut.bank_m3), zero, zero))
let bank_worst = mx(bank_worst, stress(v(xdut.xbank.mid3_4), v(xdut.bank_m3), zero, zero))
let bank_worst = mx(bank_worst, stress(v(xdut.xbank.mid3_5), v(xdut.bank_m3), zero, zero))
let bank_worst = mx(bank_worst, stress(v(xdut.xbank.mid3_6), v(xdut.bank_m3), zero, zero))
let bank_worst = mx(bank_worst, stress(v(xdut.xbank.mid3_7), v(xdut.bank_m3), zero, zero))
let worst = mx(worst, bank_worst)
let worst = mx(worst, stress(v(xdut.xbank.bias0), v(xdut.bank_m0), v(xdut.xbank.half), v(xdut.hold)))
let worst = mx(worst, stress(v(xdut.xbank.bias0), v(xdut.bank_m0), zero, zero))
let worst = mx(worst, stress(v(xdut.xbank.bias1), v(xdut.bank_m1), v(xdut.xbank.half), v(xdut.hold)))
let worst = mx(worst, stress(v(xdut.xbank.bias1), v(xdut.bank_m1), zero, zero))
let worst = mx(worst, stress(v(xdut.xbank.bias2), v(xdut.bank_m2), v(xdut.xbank.half), v(xdut.hold)))
let worst = mx(worst, stress(v(xdut.xbank.bias2), v(xdut.bank_m2), zero, zero))
let worst = mx(worst, stress(v(xdut.xbank.bias3), v(xdut.bank_m3), v(xdut.xbank.half), v(xdut.hold)))
let worst = mx(worst, stress(v(xdut.xbank.bias3), v(xdut.bank_m3), zero, zero))
let worst = mx(worst, stress(v(xdut.xcontrol.nor_x), v(en), v(vdd), v(vdd)))
let worst = mx(worst, stress(v(xdut.xcontrol.hold_n), v(xdut.xcontrol.tx_filtered), v(xdut.xcontrol.nor_x), v(vdd)))
let worst = mx(worst, stress(v(xdut.xcontrol.hold_n), v(en), zero, zero))
let worst = mx(worst, stress(v(xdut.xcontrol.hold_n), v(xdut.xcontrol.tx_filtered), zero, zero))
let worst = mx(worst, stress(v(xdut.hold), v(xdut.xcontrol.hold_n), v(vdd), v(vdd)))
let worst = mx(worst, stress(v(xdut.hold), v(xdut.xcontrol.hold_n), zero, zero))
let rf_peak_v = vecmax(abs(v(rf) - mean(v(rf))))
let v_device_max_v = worst
let v_bank_switch_max_v = bank_worst
echo "v_device_max_v = $&v_device_max_v"
echo "v_bank_switch_max_v = $&v_bank_switch_max_v"
echo "rf_peak_v = $&rf_peak_v"
destroy all

* RECEIVE AFTER THE BURST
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

* Settling is the last time g is 3 mV or more away from its value just before the tone, about 3.9 % of
* the LNA current at a gm/Id of 13.
let t_quiet = t_tone_at - 200n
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
