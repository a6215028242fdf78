* TRIGGER IN RECEIVE, GATE NODE HELD AT THE LNA'S BIAS
.param v_gate=0.55
Vdd logic 0 {vdd}
Vtx tx_drive 0 0
Vgate g 0 dc {v_gate} ac 1
Xtrigger g tx_en 0 trigger
Xtx tx_drive tx_en logic 0 txen_driver
