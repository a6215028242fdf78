WHEAT trim bank capacitance and Q at the pin
.param code=0
.include ../cells/trimbank.sp
.include parts/code_pins.sp
Xdut rf m0 m1 m2 m3 vdd 0 trimbank
Xcode m0 m1 m2 m3 0 code_pins code={code} level={vdd}
Vdd vdd 0 {vdd}
Vrf rf 0 dc 0 ac 1

.control
set num_threads=1
let omega = 2*pi*2.44e9

* CODE 0
ac lin 3 2.43g 2.45g
let b = imag(-i(vrf))
let g = real(-i(vrf))
meas ac b0 find b at=2.44g
meas ac g0 find g at=2.44g

* CODE 8
* reset restores the deck's .temp, which is the corner's, so each later analysis runs at the corner too.
alterparam code=8
reset
ac lin 3 2.43g 2.45g
let b = imag(-i(vrf))
let g = real(-i(vrf))
meas ac b8 find b at=2.44g
meas ac g8 find g at=2.44g

* CODE 15
alterparam code=15
reset
ac lin 3 2.43g 2.45g
let b = imag(-i(vrf))
let g = real(-i(vrf))
meas ac b15 find b at=2.44g
meas ac g15 find g at=2.44g

let c_code0_ff = ac1.b0/omega*1e15
let c_code15_ff = b15/omega*1e15
let c_lsb_ff = (c_code15_ff - c_code0_ff)/15
let q_code0 = ac1.b0/ac1.g0
let q_code8 = ac2.b8/ac2.g8
let q_code15 = b15/g15
print c_code0_ff c_code15_ff c_lsb_ff q_code0 q_code8 q_code15
.endc
.end
