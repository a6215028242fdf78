WHEAT off trigger capacitance at its drain
.include ../cells/trigger.sp
.include parts/txen_driver.sp
Xdut d tx_en 0 trigger
Xtx tx_drive tx_en logic 0 txen_driver
Vlogic logic 0 {vdd}
Vtx tx_drive 0 0
Vd d 0 dc 0 ac 1

.control
set num_threads=1
ac lin 3 2.43g 2.45g
let c_drain = -imag(i(vd))/(2*pi*frequency)*1e15
meas ac c_drain_ff find c_drain at=2.44g
.endc
.end
