.subckt txen_driver drive tx_en vdd vss
XMp tx_en drive_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2    ; digital buffer of the radio's controller
XMn tx_en drive_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMp0 drive_b drive vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMn0 drive_b drive vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends txen_driver
