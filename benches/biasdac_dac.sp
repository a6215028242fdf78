WHEAT bias DAC output current over the 16 codes
.include ../cells/biasdac.sp

* SUPPLY, REFERENCE AND LOAD
* The load holds ibias near the LNA replica's gate voltage, and its source reads the current.
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref 0 iref dc 10u
Vload ibias 0 0.6

* CODE
* One swept source sets the code, and each bit follows it at full swing. The half step keeps
* every point of the sweep clear of the floor's edges.
Vcode code 0 0
B0 b0 0 v={vdd}*(floor(v(code)+0.5)-2*floor((v(code)+0.5)/2))
B1 b1 0 v={vdd}*(floor((v(code)+0.5)/2)-2*floor((v(code)+0.5)/4))
B2 b2 0 v={vdd}*(floor((v(code)+0.5)/4)-2*floor((v(code)+0.5)/8))
B3 b3 0 v={vdd}*(floor((v(code)+0.5)/8)-2*floor((v(code)+0.5)/16))

Xdut iref b0 b1 b2 b3 en ibias vdd 0 biasdac

.control
set num_threads=1
save vload#branch
dc vcode 0 15 1
let i_ua = i(vload)*1e6
let i_code0_ua = i_ua[0]
let i_code8_ua = i_ua[8]
let i_code15_ua = i_ua[15]
let step_ua = (i_code15_ua - i_code0_ua)/15

* DNL
let step_error_max = 0
let code = 0
while code < 15
  let error = abs(i_ua[code+1] - i_ua[code] - step_ua)/step_ua
  if error > step_error_max
    let step_error_max = error
  end
  let code = code + 1
end
print i_code0_ua i_code8_ua i_code15_ua step_ua step_error_max
.endc
.end
