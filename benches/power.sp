WHEAT power in receive
.param bias_code=8 match_code=8
.include parts/macro.sp

Vtx tx_drive 0 0
* PA IN RECEIVE
Vpa_emf pa_emf 0 0
Vpa_on pa_on 0 0

Rterm ant 0 50
Cblock ant rf 10p

* The reference is fed from vdd, so its power is in the vdd figure.
.control
set num_threads=1
save vlna#branch vdd#branch vdd_lna vdd
tran 0.1n 200n
let p_lna = -i(vlna)*v(vdd_lna)
let p_bias = -i(vdd)*v(vdd)
meas tran p_lna_w avg p_lna from=100n to=200n
meas tran p_bias_w avg p_bias from=100n to=200n
let p_lna_mw = p_lna_w*1e3
let p_bias_mw = p_bias_w*1e3
let power_mw = p_lna_mw + p_bias_mw
echo "power_mw = $&power_mw"
echo "p_lna_mw = $&p_lna_mw"
echo "p_bias_mw = $&p_bias_mw"
.endc
.end
