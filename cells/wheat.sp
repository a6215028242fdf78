.include ../models/coil.sp
.include lna.sp
.include trigger.sp
.include trimbank.sp
.include biasdac.sp
.include control.sp

* RECEIVE ARM
* The drawn LNA core with its three coils. The coils are models, since the kit has none and Magic
* extracts no inductance.
.subckt arm rf g out ibias lg vdd_lna vdd vss
Xlna g source drain out ibias lg vdd_lna vdd vss lna
XLg rf g vss coil l=9.8n                  ; tunes out the drawn core's 497 fF at g, and against the trigger's Ron sets transmit isolation
XLs source vss vss coil l=0.35n           ; gm*Ls/Cgs gives the real part of the match
XLd vdd_lna drain vss coil l=4n           ; 184 Ohm tank at Q 3 gives 20 dB

* The coil lead and the route to the mixer gate lie outside the drawn core, so they stay estimates.
XCrf rf vss cparasitic c=20f              ; pad to the gate coil
XCout out vss cparasitic c=15f            ; out to the mixer gate
.ends arm

.subckt wheat rf out tx_en en lg b0 b1 b2 b3 m0 m1 m2 m3 iref vdd_lna vdd vss
Xarm rf g out ibias lg vdd_lna vdd vss arm
Xtrigger g tx_en vss trigger
Xcontrol en tx_en m0 m1 m2 m3 bank_m0 bank_m1 bank_m2 bank_m3 hold vdd vss control
Xbank rf bank_m0 bank_m1 bank_m2 bank_m3 hold vss trimbank
Xbias iref b0 b1 b2 b3 en ibias vdd vss biasdac
.ends wheat
