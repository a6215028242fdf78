WHEAT transmit burst with the pad's ESD diodes beside the clamp
.param bias_code=8 match_code=8
.param pa_dbm=4 esd=1
.param pa_emf_v={sqrt(8*50*1e-3*pow(10, pa_dbm/10))}
.param ramp=2n burst_start=1n
.include ../parts/macro.sp

* TRANSMIT, PA ON
Vtx tx_drive 0 {vdd}
Vpa_on pa_on 0 1
Bpa_emf pa_emf 0 v = {pa_emf_v}*sin(2*pi*2.44e9*time)*min(1, max(0, (time - {burst_start})/{ramp}))
Cant rf ant 10p
Rant ant 0 50

* SETTINGS, READ BACK AS NODE VOLTAGES
Vsetting_dbm setting_dbm 0 {pa_dbm}
Vsetting_emf setting_emf 0 {pa_emf_v}
Vsetting_esd setting_esd 0 {esd}

* ESD PAIR OF A 2 KV PAD
* With esd=0 the pair hangs off the pin behind 1 TOhm and takes no part. Each diode reaches the pad
* through a 0 V source that reads its current.
Resd rf esd_pad {esd > 0.5 ? 1m : 1t}
Vesd_up esd_pad up 0
Vesd_down esd_pad down 0
Xesd_up vdd up 0 diodevdd_2kv         ; pad to vdd, conducts above vdd
Xesd_down vdd down 0 diodevss_2kv     ; vss to pad, conducts below vss

* The last 12 cycles, from 8 ns on, are read. The 10 pF blocks settle within 1 ns of the ramp.
.tran 2p 12.918n 0 4p

.control
set num_threads=1
save rf ant pa_emf xpa.out setting_dbm setting_emf setting_esd @d.xesd_up.diodevdd_2kv[id] @d.xesd_up.diodevdd_2kv[charge]
+ @d.xesd_down.diodevss_2kv[id] @d.xesd_down.diodevss_2kv[charge]
run
let t_end = time[length(time) - 1]
let t_from = t_end - 12/2.44e9
let pa_emf_v = v(setting_emf)[0]

* PIN AND DIODE PEAKS OVER THE LAST CYCLES
meas tran rf_min_v min v(rf) from=$&t_from to=$&t_end
meas tran rf_max_v max v(rf) from=$&t_from to=$&t_end
* The diode's current holds its junction's displacement current, which is taken off to leave the
* conduction current.
let i_down = @d.xesd_down.diodevss_2kv[id] - deriv(@d.xesd_down.diodevss_2kv[charge])
let i_up = @d.xesd_up.diodevdd_2kv[id] - deriv(@d.xesd_up.diodevdd_2kv[charge])
meas tran i_down_peak max i_down from=$&t_from to=$&t_end
meas tran i_up_peak max i_up from=$&t_from to=$&t_end
let i_pa = (v(pa_emf) - v(xpa.out))/50
meas tran i_pa_max max i_pa from=$&t_from to=$&t_end
meas tran i_pa_min min i_pa from=$&t_from to=$&t_end
let pa_peak_ma = 1e3*max(abs(i_pa_max), abs(i_pa_min))
let esd_down_peak_ma = 1e3*i_down_peak
let esd_up_peak_ma = 1e3*i_up_peak

* LOSS FROM THE FUNDAMENTAL AT THE ANTENNA
let w = 2*pi*2.44e9
let ant_cos = v(ant)*cos(w*time)
let ant_sin = v(ant)*sin(w*time)
meas tran ant_cos_int integ ant_cos from=$&t_from to=$&t_end
meas tran ant_sin_int integ ant_sin from=$&t_from to=$&t_end
let period_sum = t_end - t_from
let ant_amplitude = 2*sqrt(ant_cos_int^2 + ant_sin_int^2)/period_sum
let tx_loss_db = -20*log10(2*ant_amplitude/pa_emf_v)
let pa_dbm = v(setting_dbm)[0]
echo "pa_dbm = $&pa_dbm"
let esd = v(setting_esd)[0]
echo "esd = $&esd"
echo "rf_min_v = $&rf_min_v"
echo "rf_max_v = $&rf_max_v"
echo "pa_peak_ma = $&pa_peak_ma"
echo "esd_down_peak_ma = $&esd_down_peak_ma"
echo "esd_up_peak_ma = $&esd_up_peak_ma"
echo "tx_loss_db = $&tx_loss_db"
.endc
.end
