.subckt coil a b sub l=6n

* GEOMETRY
* Square spiral on TopMetal2, 8 um track at 10 um pitch, fill ratio 0.4, 10 um above the substrate.
* Turns follow from the modified Wheeler formula with the mean diameter held at turns*pitch/fill.
.param track_width=8u pitch=10u fill=0.4 height=10u
.param turns={pow(l*fill*(1 + 2.75*fill)/(2.34*1.25664e-6*pitch), 1/3)}
.param mean_diameter={turns*pitch/fill}
.param track_length={4*turns*mean_diameter}
.param c_end={0.5*3.9*8.854e-12*track_width*track_length/height}

* SERIES BRANCH, Q = 8 AT 2.44 GHZ AND 27 C
* The resistance is the 2.44 GHz value and applies at DC too, so bias drops across a coil are overstated.
.param r_series={2*3.14159265*2.44e9*l/8}
L1 a mid {l}
R1 mid b topmetal2 r={r_series}
.model topmetal2 r tnom=27 tc1=3.8e-3

* SUBSTRATE, HALF THE TRACK AT EACH END
C1 a sub {c_end}
C2 b sub {c_end}
.ends coil
