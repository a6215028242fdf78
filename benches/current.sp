WHEAT LNA supply current
.param bias_code=8 match_code=8
.include parts/macro.sp

Vtx tx_drive 0 0
* PA IN RECEIVE
Vpa_emf pa_emf 0 0
Vpa_on pa_on 0 0

Rterm ant 0 50
Cblock ant rf 10p

* Currents come from a transient, because a failed operating point would pass silently as a transient one.
.control
set num_threads=1
save vlna#branch vdd#branch vdd_lna vdd
tran 0.1n 200n
meas tran i_lna_a avg i(vlna) from=100n to=200n
let i_lna_ma = -i_lna_a*1e3
echo "i_lna_ma = $&i_lna_ma"

* Supply drift of the LNA stack alone, codes kept
set nominal = $&i_lna_ma
alter vlna dc=1.08
tran 0.1n 200n
meas tran i_low_a avg i(vlna) from=100n to=200n
set low = $&i_low_a
alter vlna dc=1.32
tran 0.1n 200n
meas tran i_high_a avg i(vlna) from=100n to=200n
let i_lna_108_ma = -$low*1e3
let i_lna_132_ma = -i_high_a*1e3
let i_lna_drift_pct = 100*(i_lna_132_ma - i_lna_108_ma)/$nominal
echo "i_lna_108_ma = $&i_lna_108_ma"
echo "i_lna_132_ma = $&i_lna_132_ma"
echo "i_lna_drift_pct = $&i_lna_drift_pct"
.endc
.end
