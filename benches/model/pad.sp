* PAD: TRIM BANK, CLAMP AND THE PA IN RECEIVE
* hold is the bank's hold supply, high when en is, and low in power-down.
.param match_code=0 hold=1
Vpa_emf pa_emf 0 0
Vpa_on pa_on 0 0
Vpad rf 0 dc 0 ac 1
Vhold hold 0 {hold*vdd}
Xbank rf m0 m1 m2 m3 hold 0 trimbank
Xclamp rf 0 clamp
Xpa rf pa_emf pa_on 0 pa_port
Xmatch_code m0 m1 m2 m3 0 code_pins code={match_code} level={vdd}
