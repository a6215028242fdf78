.include clamp.sp
.include mixer_load.sp
.include txen_driver.sp
.include code_pins.sp
.include pa_port.sp
.param bias_code=8 match_code=8 transmit=0

* SUPPLIES
Vlna vdd_lna 0 {vdd}
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Vlogic logic 0 {vdd}
Vmixer_supply mixer_supply 0 {vdd}
Vmixer_bias mixer_bias 0 0.5

* MACRO AND ITS NEIGHBOURS
Xdut rf out tx_en b0 b1 b2 b3 m0 m1 m2 m3 iref vdd_lna vdd 0 wheat
Xclamp rf 0 clamp
Xpa rf pa_emf pa_on 0 pa_port
Xmixer out mixer_bias mixer_supply 0 mixer_load
Xtx tx_drive tx_en logic 0 txen_driver
Xbias_code b0 b1 b2 b3 0 code_pins code={bias_code} level={vdd}
Xmatch_code m0 m1 m2 m3 0 code_pins code={match_code} level={vdd}

* TESTER PORT
* In receive it is a 50 Ohm source and in transmit the antenna's 50 Ohm load. Its resistor is noiseless,
* and the 290 K source noise enters the noise figure as its definition asks.
Vtest test_emf 0 dc 0 ac {1 - transmit}
Rtest test_emf ant 50 noisy=0
Ctest ant rf 10p

* TRANSMIT CONTROL AND PA
Vtx tx_drive 0 {transmit*vdd}
Vpa_emf pa_emf 0 dc 0 ac {transmit}
Vpa_on pa_on 0 {transmit}
