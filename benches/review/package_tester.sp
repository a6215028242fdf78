.include ../parts/neighbours.sp
.include ../parts/mode_pins.sp
.param bias_code=8 match_code=8 transmit=0
.param c_pin=0 l_package=0

* TESTER PORT
* As the bench parts' tester port, with the package between its block and the pad.
Vtest test_emf 0 dc 0 ac {1 - transmit}
Rtest test_emf fixture 50 noisy=0
Ctest ant pin 10p
Lfixture fixture ant 1f

* PACKAGE
* Both parts are kept above zero so that neither can vanish from the netlist.
Cpin pin 0 {max(c_pin, 1e-18)}          ; package pin and board land to vss
Lpackage pin rf {max(l_package, 1e-15)} ; bond wire and lead frame

* TRANSMIT CONTROL AND PA
Vtx tx_drive 0 {transmit*vdd}
Vpa_emf pa_emf 0 dc 0 ac {transmit}
Vpa_on pa_on 0 {transmit}
