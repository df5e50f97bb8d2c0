* exl_dicelat_1 without its VSS port
.subckt exl_dicelat_1 D GATE Q VDD
R1 D Q 1k
.ends
