* TRANSMIT FROM POWER-DOWN
* en stays low, tx_en rises at t_tx, and the PA starts its burst pa_wait later. Match code 0 leaves all 15
* bank units off, so the hold charges every midpoint and takes longest.
.param bias_code=8 match_code=0 burst=1 pa_wait=5u
.param t_tx=100n ramp=2n burst_length=20n pa_emf_v=1.0024
.param burst_start={t_tx + pa_wait}

* SUPPLIES
Vlna vdd_lna 0 {vdd}
Vdd vdd 0 {vdd}
Vref_supply ref_supply 0 {vdd}
Vlogic logic 0 {vdd}
Vmixer_supply mixer_supply 0 {vdd}
Vmixer_bias mixer_bias 0 0.5

* REFERENCE
* A PMOS mirror, as in the power-down bench. An ideal source would drive the floating pin above vdd.
Xref ref_out ref_supply 0 reference
Viref ref_out iref 0

* MACRO AND ITS NEIGHBOURS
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
Vtx tx_drive 0 pwl(0 0 {t_tx} 0 {t_tx + 100p} {vdd})
Rant ant 0 50
Cant ant rf 10p

* PA BURST AT THE RATED +4 DBM
* 1.0 V of EMF behind 50 Ohm, with the function bench's 2 ns ramp. The PA presents its off state until
* just before the burst. With burst at 0 the PA stays silent.
Bpa_emf pa_emf 0 v = {burst*pa_emf_v}*sin(2*pi*2.44e9*(time - {burst_start}))*min(1, max(0, (time - {burst_start})/{ramp}))
Vpa_on pa_on 0 pwl(0 0 {burst_start - 1n} 0 {burst_start - 0.5n} 1)

* STEP DURING THE BURST
* Breakpoints every 8 ps from the burst's start hold the peaks of the device voltages. Without a burst
* they start after the run.
Vpace pace 0 pwl(0 0 8p 1 16p 0) r=0 td={burst_start + (1 - burst)}
Rpace pace 0 1meg
