* both latches with Q held at VSS, and a driver that only passes its input on
.subckt exl_dicelat_1 D GATE Q VDD VSS
R1 D VSS 1meg
R2 GATE VSS 1meg
R3 Q VSS 1k
R4 VDD VSS 1meg
.ends
.subckt sg13g2_dlhq_1 Q D GATE VDD VSS
R1 D VSS 1meg
R2 GATE VSS 1meg
R3 Q VSS 1k
R4 VDD VSS 1meg
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
R1 A Y 1k
R2 VDD VSS 1meg
.ends
