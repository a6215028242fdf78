* MACRO IN POWER-DOWN, EN LOW
* As the power-down bench: the reference has a supply of its own, so its diode current stays out of
* the macro's figures, and the iref pin can float up once the DAC opens its path.
.param bias_code=8 match_code=8
Vlna vdd_lna 0 {vdd}
Vdd vdd 0 {vdd}
Vref_supply ref_supply 0 {vdd}
Vlogic logic 0 {vdd}
Vmixer_supply mixer_supply 0 {vdd}
Vmixer_bias mixer_bias 0 0.5

Xref ref_out ref_supply 0 reference
Viref ref_out iref 0

Xdut rf out tx_en en lg b0 b1 b2 b3 m0 m1 m2 m3 iref vdd_lna vdd 0 wheat
Xclamp rf 0 clamp
Xpa rf pa_emf pa_on 0 pa_port
Xmixer out mixer_bias mixer_supply 0 mixer_load
Xtx tx_drive tx_en logic 0 txen_driver
Xbias_code b0 b1 b2 b3 0 code_pins code={bias_code} level={vdd}
Xmatch_code m0 m1 m2 m3 0 code_pins code={match_code} level={vdd}

Ven en_drive 0 0
Ren en_drive en 1k
Vlg lg_drive 0 0
Rlg lg_drive lg 1k

Vtx tx_drive 0 0
Vpa_emf pa_emf 0 0
Vpa_on pa_on 0 0
Vant ant_emf 0 dc 0 ac 1
Rant ant_emf ant 50
Cant ant rf 10p
