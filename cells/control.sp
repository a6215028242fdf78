.subckt control en tx_en m0 m1 m2 m3 bank_m0 bank_m1 bank_m2 bank_m3 hold vdd vss
Rm0 m0 bank_m0 1
Rm1 m1 bank_m1 1
Rm2 m2 bank_m2 1
Rm3 m3 bank_m3 1
Rhold vdd hold 1
.ends control
