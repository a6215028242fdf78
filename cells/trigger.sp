.subckt trigger g tx_en vss

* GATE FEED
XRgate tx_en gate vss rhigh w=0.5u l=10u b=0    ; about 33 kOhm, far above the gate reactance at 2.44 GHz

* FINGERS AROUND THE CLAMP SITE
* Every drain strip faces outward at the minimum 0.34 um and every source faces the clamp cathode, so
* clamp current bypasses the channels. Source and drain strips are drawn alike.
XM1 g gate vss vss sg13_lv_nmos w=10u l=0.13u ng=1 ad=3.4p pd=20.68u as=3.4p ps=20.68u    ; 10 um on each side of the 6 um clamp site, 40 um in all sets Ron
XM2 g gate vss vss sg13_lv_nmos w=10u l=0.13u ng=1 ad=3.4p pd=20.68u as=3.4p ps=20.68u    ; second side, as the first
XM3 g gate vss vss sg13_lv_nmos w=10u l=0.13u ng=1 ad=3.4p pd=20.68u as=3.4p ps=20.68u    ; third side, as the first
XM4 g gate vss vss sg13_lv_nmos w=10u l=0.13u ng=1 ad=3.4p pd=20.68u as=3.4p ps=20.68u    ; fourth side, as the first
.ends trigger
