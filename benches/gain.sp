WHEAT voltage gain, pad to mixer gate
.param bias_code=8 match_code=8
.include parts/macro.sp

Vtx tx_drive 0 0
* PA IN RECEIVE
Vpa_emf pa_emf 0 0
Vpa_on pa_on 0 0

Vsrc src 0 dc 0 ac 1
Rsrc src ant 50
Cblock ant rf 10p

.control
set num_threads=1
save rf out
ac lin 81 2.40g 2.48g
let gain = vdb(out) - vdb(rf)
meas ac gain_db find gain at=2.44g
meas ac gain_240_db find gain at=2.40g
meas ac gain_248_db find gain at=2.48g
.endc
.end
