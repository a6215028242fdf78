WHEAT two-port stability, pad to mixer gate
.param bias_code=8 match_code=8
.include parts/macro.sp

Vtx tx_drive 0 0
* PA IN RECEIVE
Vpa_emf pa_emf 0 0
Vpa_on pa_on 0 0

Vport1 ant 0 dc 0 ac 1 portnum 1 z0 50
Cblock1 ant rf 10p
Vport2 load 0 dc 0 ac 0 portnum 2 z0 50
Cblock2 load out 10p

.control
set num_threads=1
sp dec 100 0.1g 20g
let delta = s_1_1*s_2_2 - s_1_2*s_2_1
let mu = (1 - mag(s_1_1)^2)/(mag(s_2_2 - delta*conj(s_1_1)) + mag(s_1_2*s_2_1))
let f = real(frequency)
let index = 0
let lowest = 0
let band_lowest = 0
let in_band = (f ge 1g) and (f le 5g)
let band_mu = mu*in_band + 1e3*(1 - in_band)
while index < length(mu)
  if mu[index] < mu[lowest]
    let lowest = index
  end
  if band_mu[index] < band_mu[band_lowest]
    let band_lowest = index
  end
  let index = index + 1
end
let mu_min = mu[lowest]
let mu_min_ghz = f[lowest]/1e9
let mu_band_min = mu[band_lowest]
let mu_band_min_ghz = f[band_lowest]/1e9
echo "mu_min = $&mu_min"
echo "mu_min_ghz = $&mu_min_ghz"
echo "mu_band_min = $&mu_band_min"
echo "mu_band_min_ghz = $&mu_band_min_ghz"
.endc
.end
