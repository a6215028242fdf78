.include lna.sp
.include trigger.sp
.include trimbank.sp
.include biasdac.sp
.include control.sp

.subckt wheat rf out tx_en en lg b0 b1 b2 b3 m0 m1 m2 m3 iref vdd_lna vdd vss
Xlna rf g out ibias lg vdd_lna vdd vss lna
Xtrigger g tx_en vss trigger
Xcontrol en tx_en m0 m1 m2 m3 bank_m0 bank_m1 bank_m2 bank_m3 hold vdd vss control
Xbank rf bank_m0 bank_m1 bank_m2 bank_m3 hold vss trimbank
Xbias iref b0 b1 b2 b3 en ibias vdd vss biasdac
.ends wheat
