* exl_dicelat_1 ports and storage nets with the .ends left off
.subckt exl_dicelat_1 D GATE Q VDD VSS
R1 D n0 1k
R2 n0 n1 1k
R3 n1 n2 1k
R4 n2 n3 1k
R5 n3 Q 1k
