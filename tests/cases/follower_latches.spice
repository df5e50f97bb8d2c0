* both latches with Q following D through a resistor, and a driver that only passes its input on,
* so that Q ends opposite to the value each GATE cycle expects to hold
.subckt exl_dicelat_1 D GATE Q VDD VSS
R1 D Q 1k
R2 GATE VSS 1meg
R3 VDD VSS 1meg
.ends
.subckt sg13g2_dlhq_1 Q D GATE VDD VSS
R1 D Q 1k
R2 GATE VSS 1meg
R3 VDD VSS 1meg
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
R1 A Y 1k
R2 VDD VSS 1meg
.ends
