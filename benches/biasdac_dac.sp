WHEAT bias DAC output current over the 16 codes
.include ../cells/biasdac.sp
.include ../cells/lna.sp
.include parts/mixer_load.sp

* SUPPLY, REFERENCE AND LOAD
* The DAC feeds the LNA core as in the macro, in high gain: the replica takes its current, and ibias
* settles at the replica's gate voltage, about 0.82 V at tt. Vload reads the current. The coils are DC
* shorts here (source to vss, drain to vdd_lna), and the mixer's input transistor loads out.
Vdd vdd 0 {vdd}
Vlna vdd_lna 0 {vdd}
Ven en 0 {vdd}
Iref 0 iref dc 10u
Vload dac_out ibias 0
Xlna g source drain out ibias 0 vdd_lna vdd 0 lna
Vsource source 0 0
Vdrain vdd_lna drain 0
Vmixer_bias mixer_bias 0 0.5
Xmixer out mixer_bias vdd 0 mixer_load

* CODE
* One swept source sets the code, in tenths. Between two codes each bit ramps from its old level to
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

Xdut iref b0 b1 b2 b3 en dac_out vdd 0 biasdac

.control
set num_threads=1
* At reltol 1e-4 one sample's last step read 0.48 of its size, where a lone point at code 15 gave the
* full step, and sum sat about 2 mV off. reltol 1e-6, or gmin 1e-15, each gave the lone point's value.
option reltol=1e-6
save vload#branch
dc vcode 0 15 0.1
let i_ua = i(vload)*1e6
* The current at each whole code, for the datasheet's curve
let i_code0_ua = i_ua[0]
let i_code1_ua = i_ua[10]
let i_code2_ua = i_ua[20]
let i_code3_ua = i_ua[30]
let i_code4_ua = i_ua[40]
let i_code5_ua = i_ua[50]
let i_code6_ua = i_ua[60]
let i_code7_ua = i_ua[70]
let i_code8_ua = i_ua[80]
let i_code9_ua = i_ua[90]
let i_code10_ua = i_ua[100]
let i_code11_ua = i_ua[110]
let i_code12_ua = i_ua[120]
let i_code13_ua = i_ua[130]
let i_code14_ua = i_ua[140]
let i_code15_ua = i_ua[150]
let step_ua = (i_code15_ua - i_code0_ua)/15

* DNL
let step_error_max = 0
let code = 0
while code < 15
  let error = abs(i_ua[10*code+10] - i_ua[10*code] - step_ua)/step_ua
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
