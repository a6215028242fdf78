* NMOS UNIT
.subckt unit out gate vss
XMa mid gate vss vss sg13_lv_nmos w=2u l=0.5u ng=2
XMb out gate mid vss sg13_lv_nmos w=1u l=0.5u ng=1
XCm mid vss cap_cmim w=5u l=5u
.ends unit

* TWO UNITS
.subckt pair out gate vss
Xleft out gate vss unit
Xright out gate vss unit
.ends pair

* PMOS LOAD
.subckt load drain gate vdd
XMtop mid gate vdd vdd sg13_lv_pmos w=4u l=1u ng=2
XMbottom drain gate mid vdd sg13_lv_pmos w=6u l=0.5u ng=3
.ends load

.subckt nested in out bias vdd vss
Xpair0 out in vss pair
Xunit out in vss unit
Xload0 out bias vdd load
XMp out bias vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XR1 bias vdd vss rhigh w=0.5u l=10u b=0
.ends nested
