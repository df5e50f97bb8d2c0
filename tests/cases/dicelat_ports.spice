* exl_dicelat_1 ports only, for deck text tests
.subckt exl_dicelat_1 D GATE Q VDD VSS
R1 D Q 1k
.ends
