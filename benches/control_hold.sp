WHEAT control leaf hold supply under the bank's divider
.include ../cells/control.sp
.include ../cells/trimbank.sp
Xdut en tx_en 0 0 0 0 bank_m0 bank_m1 bank_m2 bank_m3 hold vdd 0 control
Vdd vdd 0 {vdd}

* BANK LOAD
* The trim bank as the macro connects it: its half-supply divider (two 195 kOhm rhigh, about 3 uA at
* 1.2 V) and the code inverters on hold, and the filtered code lines on their gates. The pin sits at the
* LNA gate bias, about 0.56 V in receive, which is the bank's only DC path at rf.
Xbank rf bank_m0 bank_m1 bank_m2 bank_m3 hold 0 trimbank
Vrf rf 0 0.56

* MODES
* Receive (en high, tx_en low) to 1 us, transmit (en low, tx_en high) to 2 us, power-down after.
Ven en 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Vtx tx_en 0 pwl(0 0 1u 0 1.001u {vdd} 2u {vdd} 2.001u 0)

.control
set num_threads=1
tran 1n 3u

meas tran vdd_rx avg v(vdd) from=0.8u to=1u
meas tran hold_rx avg v(hold) from=0.8u to=1u
meas tran hold_tx avg v(hold) from=1.8u to=2u
meas tran hold_off avg v(hold) from=2.8u to=3u

let hold_drop_mv = (vdd_rx - hold_rx)*1000
let hold_tx_v = hold_tx
let hold_off_mv = hold_off*1000
print hold_drop_mv hold_tx_v hold_off_mv
.endc
.end
