.include neighbours.sp
.include mode_pins.sp
.param bias_code=8 match_code=8 transmit=0

* TESTER PORT
* In receive it is a 50 Ohm source and in transmit the antenna's 50 Ohm load. Its resistor is noiseless,
* and the 290 K source noise enters the noise figure as its definition asks.
* Vgate at 0 switches the tone off, so that a long transient can carry RF only where it is read.
Vtest tone 0 dc 0 ac {1 - transmit}
Vgate gate 0 dc 1
Bgate test_emf 0 v = v(tone)*v(gate)
Rtest test_emf fixture 50 noisy=0
Ctest ant rf 10p

* DETUNING FIXTURE
* A short here. The match readings alter it to the series inductor, and Ctest to the block in series
* with the series capacitor, so that no node is left without a DC path.
Lfixture fixture ant 1f

* TRANSMIT CONTROL AND PA
Vtx tx_drive 0 {transmit*vdd}
Vpa_emf pa_emf 0 dc 0 ac {transmit}
Vpa_on pa_on 0 {transmit}
