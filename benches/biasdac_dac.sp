WHEAT bias DAC output current over the 16 codes
.include ../cells/biasdac.sp

* SUPPLY, REFERENCE AND LOAD
* The load holds ibias near the LNA replica's gate voltage, and its source reads the current.
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref 0 iref dc 10u
Vload ibias 0 0.6

* CODE
* One swept source sets the code, in fifths. Between two codes each bit ramps from its old level to
* its new one, so every point of the sweep starts near its neighbour's solution. A jump from code 7 to 8
* left Newton's method far off and needed ngspice's transient fallback.
.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}
.func ramp(code) {min(max((code - floor(code) - 0.3)/0.4, 0), 1)}
.func level(code, weight) {bit(floor(code), weight) + (bit(floor(code) + 1, weight) - bit(floor(code), weight))*ramp(code)}
Vcode code 0 0
B0 b0 0 v={vdd}*level(v(code), 1)
B1 b1 0 v={vdd}*level(v(code), 2)
B2 b2 0 v={vdd}*level(v(code), 4)
B3 b3 0 v={vdd}*level(v(code), 8)

Xdut iref b0 b1 b2 b3 en ibias vdd 0 biasdac

.control
set num_threads=1
* At reltol 1e-4 the sweep stopped on sum within about 2 mV of its solution in one sample, and the
* last step read 0.48 of its size where a single point at code 15 gave 1.00.
option reltol=1e-6
save vload#branch
dc vcode 0 15 0.2
let i_ua = i(vload)*1e6
* The current at each whole code, for the datasheet's curve
let i_code0_ua = i_ua[0]
let i_code1_ua = i_ua[5]
let i_code2_ua = i_ua[10]
let i_code3_ua = i_ua[15]
let i_code4_ua = i_ua[20]
let i_code5_ua = i_ua[25]
let i_code6_ua = i_ua[30]
let i_code7_ua = i_ua[35]
let i_code8_ua = i_ua[40]
let i_code9_ua = i_ua[45]
let i_code10_ua = i_ua[50]
let i_code11_ua = i_ua[55]
let i_code12_ua = i_ua[60]
let i_code13_ua = i_ua[65]
let i_code14_ua = i_ua[70]
let i_code15_ua = i_ua[75]
let step_ua = (i_code15_ua - i_code0_ua)/15

* DNL
let step_error_max = 0
let code = 0
while code < 15
  let error = abs(i_ua[5*code+5] - i_ua[5*code] - step_ua)/step_ua
  if error > step_error_max
    let step_error_max = error
  end
  let code = code + 1
end
print i_code0_ua i_code1_ua i_code2_ua i_code3_ua i_code4_ua i_code5_ua i_code6_ua i_code7_ua
print i_code8_ua i_code9_ua i_code10_ua i_code11_ua i_code12_ua i_code13_ua i_code14_ua i_code15_ua
print step_ua step_error_max
.endc
.end
