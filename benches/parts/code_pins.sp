.subckt code_pins b0 b1 b2 b3 vss code=8 level=1.2
V0 d0 vss {level*(floor(code/1)-2*floor(code/2))}
V1 d1 vss {level*(floor(code/2)-2*floor(code/4))}
V2 d2 vss {level*(floor(code/4)-2*floor(code/8))}
V3 d3 vss {level*(floor(code/8)-2*floor(code/16))}
R0 d0 b0 1k                       ; pad driver of the test interface
R1 d1 b1 1k
R2 d2 b2 1k
R3 d3 b3 1k
.ends code_pins
