.include ../../cells/wheat.sp
.include neighbours.sp
.include mode_pins.sp
