.param enable=1 low_gain=0
Ven en_drive 0 {enable*vdd}
Vlg lg_drive 0 {low_gain*vdd}
