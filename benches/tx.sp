WHEAT transmit isolation and loss
.param bias_code=8 match_code=8
.include parts/macro.sp

Vtx tx_drive 0 {vdd}
Vpa pa 0 dc 0 ac 1 portnum 1 z0 50
Cpa pa rf 10p
Vant ant 0 dc 0 ac 0 portnum 2 z0 50
Cant ant rf 10p

.control
set num_threads=1
sp lin 81 2.40g 2.48g
let loss = -db(s_2_1)
meas sp tx_loss_db max loss
ac lin 81 2.40g 2.48g
let isolation = vdb(rf) - vdb(xdut.g)
meas ac tx_isolation_db min isolation
.endc
.end
