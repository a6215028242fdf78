.subckt clamp pad vss
Cclamp pad vss 80f                ; SCR clamp junctions, off
Rclamp pad vss 1.32g              ; 1 nA leakage at 1.32 V
.ends clamp
