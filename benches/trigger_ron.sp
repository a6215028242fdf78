WHEAT trigger on-resistance
.include ../cells/trigger.sp
.include parts/txen_driver.sp
Xdut d tx_en 0 trigger
Xtx tx_drive tx_en logic 0 txen_driver
Vlogic logic 0 {vdd}
Vtx tx_drive 0 {vdd}
Vd d 0 dc 0

.control
set num_threads=1
dc vd -10m 10m 1m
meas dc i_low find i(vd) at=-10m
meas dc i_high find i(vd) at=10m
let ron_ohm = -20m/(i_high - i_low)
echo "ron_ohm = $&ron_ohm"
.endc
.end
