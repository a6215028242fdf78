WHEAT input match at the pin
.param bias_code=8 match_code=8
.include parts/macro.sp

Vtx tx_drive 0 0
* PA IN RECEIVE
Vpa_emf pa_emf 0 0
Vpa_on pa_on 0 0

Vport ant 0 dc 0 ac 1 portnum 1 z0 50
Cblock ant rf 10p

* ngspice's sp wants two ports, so the second one only listens at out, high-ohmic beside the mixer load.
Vprobe probe 0 dc 0 ac 0 portnum 2 z0 1meg
Cprobe probe out 10p

.control
set num_threads=1
sp lin 81 2.40g 2.48g
let s11 = db(s_1_1)
meas sp s11_db max s11
meas sp s11_244_db find s11 at=2.44g
meas sp s11_min_db min s11
let index = vector(length(s11))
let s11_min_ghz = real(frequency[vecmax(index*(s11 le s11_min_db))])/1e9
echo "s11_min_ghz = $&s11_min_ghz"
.endc
.end
