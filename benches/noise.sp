WHEAT noise figure
.param bias_code=8 match_code=8
.include parts/macro.sp

* The source resistor is noiseless and its 290 K noise enters the figure below, as the definition of NF
* asks. An instance temp on the resistor is not honoured as written in ngspice 45.
Vtx tx_drive 0 0
* PA IN RECEIVE
Vpa_emf pa_emf 0 0
Vpa_on pa_on 0 0

Vsrc src 0 dc 0 ac 1
Rsrc src ant 50 noisy=0
Cblock ant rf 10p

.control
set num_threads=1
noise v(out) Vsrc lin 3 2.43g 2.45g
setplot noise1
let f_total = 1 + inoise_spectrum^2/(4*1.380649e-23*290*50)
let nf = 10*log10(f_total)
let nf_db = nf[1]
echo "nf_db = $&nf_db"
.endc
.end
