* BLOCKS IN POWER-DOWN, EN LOW
* The bias DAC takes its reference from the bench's PMOS mirror, so the iref pin can float up when
* the DAC opens its path. Each block has its own supply source.
.param bias_code=8 match_code=8
Vlna vdd_lna 0 {vdd}
Vdac vdd_dac 0 {vdd}
Vswitch vdd_switch 0 {vdd}
Vcontrol vdd_control 0 {vdd}
Vref_supply ref_supply 0 {vdd}
Vlogic logic 0 {vdd}
Vmixer_supply mixer_supply 0 {vdd}
Vmixer_bias mixer_bias 0 0.5
Ven en_drive 0 0
Ren en_drive en 1k
Vlg lg_drive 0 0
Rlg lg_drive lg 1k
Vtx tx_drive 0 0
Xtx tx_drive tx_en logic 0 txen_driver
Xbias_code b0 b1 b2 b3 0 code_pins code={bias_code} level={vdd}
Xmatch_code m0 m1 m2 m3 0 code_pins code={match_code} level={vdd}

* BIAS DAC AND LNA
Xref ref_out ref_supply 0 reference
Viref ref_out iref 0
Xbias iref b0 b1 b2 b3 en ibias vdd_dac 0 biasdac
Xarm rf g out ibias lg vdd_lna vdd_switch 0 arm
Xmixer out mixer_bias mixer_supply 0 mixer_load

* BANK AND ITS CONTROL
Xcontrol en tx_en m0 m1 m2 m3 bank_m0 bank_m1 bank_m2 bank_m3 hold vdd_control 0 control
Xbank rf bank_m0 bank_m1 bank_m2 bank_m3 hold 0 trimbank
