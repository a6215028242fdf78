.include ../../cells/wheat.sp
.include neighbours.sp
