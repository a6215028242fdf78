* LNA FED BY THE BIAS DAC, THREE DRIVES
* Each copy has its own drive: the pad (a), the gate (b) and the output (c). A port left
* without a drive floats, as it does in the macro, and a 1 F block keeps a drive off the bias. The mode
* pins are shared, each through the 1 kOhm of a pin driver. In power-down the reference is set to zero,
* because the pin takes no current then and an ideal 10 uA would drive it to any voltage.
.param bias_code=8 enable=1 low_gain=0
* The AC analysis keeps its operating point (plot op1), which saves a separate op at every code.
.option keepopinfo
Vdd vdd 0 {vdd}
Ven en_drive 0 {enable*vdd}
Ren en_drive en 1k
Vlg lg_drive 0 {low_gain*vdd}
Rlg lg_drive lg 1k
Vmixer_supply mixer_supply 0 {vdd}
Vmixer_bias mixer_bias 0 0.5
Xbias_code b0 b1 b2 b3 0 code_pins code={bias_code} level={vdd}

Iref_a vdd iref_a {enable*10u}
Vdac_a dac_a ibias_a 0
Xbias_a iref_a b0 b1 b2 b3 en dac_a vdd 0 biasdac
Vlna_a vdd_a 0 {vdd}
Va drive_a 0 dc 0 ac 1
Cblock_a drive_a rf_a 1
Xa rf_a g_a out_a ibias_a lg vdd_a vdd 0 arm
Xmixer_a out_a mixer_bias mixer_supply 0 mixer_load

Iref_b vdd iref_b {enable*10u}
Xbias_b iref_b b0 b1 b2 b3 en ibias_b vdd 0 biasdac
Vlna_b vdd_b 0 {vdd}
Vb drive_b 0 dc 0 ac 1
Cblock_b drive_b g_b 1
Xb rf_b g_b out_b ibias_b lg vdd_b vdd 0 arm
Xmixer_b out_b mixer_bias mixer_supply 0 mixer_load

Iref_c vdd iref_c {enable*10u}
Xbias_c iref_c b0 b1 b2 b3 en ibias_c vdd 0 biasdac
Vlna_c vdd_c 0 {vdd}
Vc drive_c 0 dc 0 ac 1
Cblock_c drive_c out_c 1
Xc rf_c g_c out_c ibias_c lg vdd_c vdd 0 arm
Xmixer_c out_c mixer_bias mixer_supply 0 mixer_load
