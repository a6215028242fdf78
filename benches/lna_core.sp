WHEAT drawn LNA core, input capacitance and gain at 2.44 GHz
.include ../cells/lna.sp
.include parts/mixer_load.sp

* SUPPLIES AND HIGH GAIN
Vlna vdd_lna 0 {vdd}
Vdd vdd 0 {vdd}
Vlg lg_drive 0 0
Rlg lg_drive lg 1k
Vmixer_supply mixer_supply 0 {vdd}
Vmixer_bias mixer_bias 0 0.5

* BIAS, A PMOS MIRROR AT 100 UA
Isink mirror 0 100u
XMdiode mirror mirror vdd vdd sg13_lv_pmos w=40u l=2u ng=4
XMout ibias mirror vdd vdd sg13_lv_pmos w=40u l=2u ng=4

* CORE, COILS AND MIXER
Xdut g source drain out ibias lg vdd_lna vdd 0 lna
XLs source 0 0 coil l=0.35n
XLd vdd_lna drain 0 coil l=4n
Xmixer out mixer_bias mixer_supply 0 mixer_load

* A unit current into g leaves its bias alone, so v(g) is the input impedance.
Iin 0 g dc 0 ac 1

.control
set num_threads=1
save vlna#branch g out ibias

* Supply current from a transient, since a failed operating point would pass silently as one
tran 1n 200n
meas tran i_lna_a avg i(vlna) from=100n to=200n
let i_lna_ma = -i_lna_a*1e3
echo "i_lna_ma = $&i_lna_ma"

ac lin 3 2.43g 2.45g
let c_gate = imag(1/v(g))/(2*pi*frequency)*1e15
let gain = vdb(out) - vdb(g)
meas ac c_gate_ff find c_gate at=2.44g
meas ac gain_db find gain at=2.44g
.endc
.end
