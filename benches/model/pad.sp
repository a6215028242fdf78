* PAD: TRIM BANK, CLAMP AND THE PA IN RECEIVE
.param match_code=0
Vdd vdd 0 {vdd}
Vpa_emf pa_emf 0 0
Vpa_on pa_on 0 0
Vpad rf 0 dc 0 ac 1
Xbank rf m0 m1 m2 m3 vdd 0 trimbank
Xclamp rf 0 clamp
Xpa rf pa_emf pa_on 0 pa_port
Xmatch_code m0 m1 m2 m3 0 code_pins code={match_code} level={vdd}
