.subckt tiny in out bias vdd vss

* INPUT PAIR ON SHARED NETS
XMa out in tail vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1 as=1p ad=1p ps=4u pd=4u    ; equal to XMb
XMb out in tail vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
XMc out in tail vss sg13_lv_nmos w=6u l=0.13u ng=3 rfmode=1

* TAIL AND LOAD
XMt tail bias vss vss sg13_lv_nmos w=3u l=0.26u ng=3
XMp out bias vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2    ; one drawn device for both fingers
XC1 out vss cap_cmim w=5u l=5u
XR1 bias vdd vss rhigh w=0.5u l=10u b=0
.ends tiny
