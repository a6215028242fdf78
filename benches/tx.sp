WHEAT transmit isolation and loss
.param bias_code=8 match_code=8
.include parts/macro.sp

Vtx tx_drive 0 {vdd}

* PA ON, ANTENNA AS ITS LOAD
Vpa_emf pa_emf 0 dc 0 ac 1
Vpa_on pa_on 0 1
Cant rf ant 10p
Rant ant 0 50

* Loss is the antenna's power against the PA's available power, |S21| in a 50 Ohm system.
.control
set num_threads=1
save rf ant xdut.g
ac lin 81 2.40g 2.48g
let loss = -20*log10(2*mag(v(ant)))
meas ac tx_loss_db max loss
let isolation = vdb(rf) - vdb(xdut.g)
meas ac tx_isolation_db min isolation
.endc
.end
