.include lna.sp
.include trigger.sp
.include trimbank.sp
.include biasdac.sp

.subckt wheat rf out tx_en b0 b1 b2 b3 m0 m1 m2 m3 iref vdd_lna vdd vss
Xlna rf g out ibias vdd_lna vss lna
Xtrigger g tx_en vss trigger
Xbank rf m0 m1 m2 m3 vdd vss trimbank
Xbias iref b0 b1 b2 b3 ibias vdd vss biasdac
.ends wheat
