.include clamp.sp
.include mixer_load.sp
.include txen_driver.sp
.include code_pins.sp
.include pa_port.sp

* SUPPLIES
Vlna vdd_lna 0 {vdd}
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vlogic logic 0 {vdd}
Vmixer_supply mixer_supply 0 {vdd}
Vmixer_bias mixer_bias 0 0.5

* MACRO AND ITS NEIGHBOURS
Xdut rf out tx_en en lg b0 b1 b2 b3 m0 m1 m2 m3 iref vdd_lna vdd 0 wheat
Xclamp rf 0 clamp
Xpa rf pa_emf pa_on 0 pa_port
Xmixer out mixer_bias mixer_supply 0 mixer_load
Xtx tx_drive tx_en logic 0 txen_driver
Ren en_drive en 1k                 ; mode pins, driven like the code pins
Rlg lg_drive lg 1k
Xbias_code b0 b1 b2 b3 0 code_pins code={bias_code} level={vdd}
Xmatch_code m0 m1 m2 m3 0 code_pins code={match_code} level={vdd}
