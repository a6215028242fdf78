* LNA FED BY THE BIAS DAC, THREE DRIVES
* Each copy has its own drive: the pad (a), the gate (b) and the tank's supply end (c). A port left
* without a drive floats, as it does in the macro, and a 1 F block keeps a drive off the bias.
.param bias_code=8
Vdd vdd 0 {vdd}
Vmixer_supply mixer_supply 0 {vdd}
Vmixer_bias mixer_bias 0 0.5
Xbias_code b0 b1 b2 b3 0 code_pins code={bias_code} level={vdd}

Iref_a vdd iref_a 10u
Vdac_a dac_a ibias_a 0
Xbias_a iref_a b0 b1 b2 b3 vdd dac_a vdd 0 biasdac
Vlna_a vdd_a 0 {vdd}
Va drive_a 0 dc 0 ac 1
Cblock_a drive_a rf_a 1
Xa rf_a g_a out_a ibias_a 0 vdd_a vdd 0 lna
Xmixer_a out_a mixer_bias mixer_supply 0 mixer_load

Iref_b vdd iref_b 10u
Xbias_b iref_b b0 b1 b2 b3 vdd ibias_b vdd 0 biasdac
Vlna_b vdd_b 0 {vdd}
Vb drive_b 0 dc 0 ac 1
Cblock_b drive_b g_b 1
Xb rf_b g_b out_b ibias_b 0 vdd_b vdd 0 lna
Xmixer_b out_b mixer_bias mixer_supply 0 mixer_load

Iref_c vdd iref_c 10u
Xbias_c iref_c b0 b1 b2 b3 vdd ibias_c vdd 0 biasdac
Vlna_c vdd_c 0 dc {vdd} ac 1
Xc rf_c g_c out_c ibias_c 0 vdd_c vdd 0 lna
Xmixer_c out_c mixer_bias mixer_supply 0 mixer_load
