WHEAT input third-order intercept, two tones
.param bias_code=8 match_code=8
.include parts/macro.sp

Vtx tx_drive 0 0
* PA IN RECEIVE
Vpa_emf pa_emf 0 0
Vpa_on pa_on 0 0

Vtone1 emf1 0 sin(0 0 1g)
Vtone2 emf emf1 sin(0 0 1g)
Rsrc emf ant 50
Cblock ant rf 10p

* Tones 40 MHz apart, so the record of two 25 ns periods holds whole cycles of every product.
.control
set num_threads=1
let p_in_dbm = -25
let f1 = 2.42e9
let f2 = 2.46e9
let emf = 2*sqrt(2*50*1e-3*10^(p_in_dbm/10))
alter @vtone1[sin] = [ 0 $&emf $&f1 ]
alter @vtone2[sin] = [ 0 $&emf $&f2 ]
save out
tran 2p 60n 0 2p
linearize out
let t = time
let window = t ge 10n
let share = mean(window)
let frequencies = vector(4)
let frequencies[0] = f1
let frequencies[1] = f2
let frequencies[2] = 2*f1 - f2
let frequencies[3] = 2*f2 - f1
let amplitude = vector(4)
let k = 0
while k < 4
  let in_phase = mean(v(out)*cos(2*pi*frequencies[k]*t)*window)
  let quadrature = mean(v(out)*sin(2*pi*frequencies[k]*t)*window)
  let amplitude[k] = 2*sqrt(in_phase^2 + quadrature^2)/share
  let k = k + 1
end
let fundamental = (amplitude[0] + amplitude[1])/2
let product = (amplitude[2] + amplitude[3])/2
let im3_dbc = 20*log10(product/fundamental)
let iip3_dbm = p_in_dbm - im3_dbc/2
echo "im3_dbc = $&im3_dbc"
echo "iip3_dbm = $&iip3_dbm"
.endc
.end
