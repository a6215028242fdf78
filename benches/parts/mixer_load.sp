.subckt mixer_load in bias vdd vss
XRbias bias in vss rhigh w=0.5u l=12u b=0    ; about 39 kOhm, gate bias feed
XMgm vdd in vss vss sg13_lv_nmos w=20u l=0.13u ng=4    ; transconductor of the mixer that follows
.ends mixer_load
