* exl_tiehi as drawn by hand for the characteriser tests, in the form that Magic extracts
.subckt exl_tiehi L_HI VDD VSS
X0 lo lo VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X1 L_HI lo VDD VDD sg13_lv_pmos ad=0.255p pd=2.18u as=0.255p ps=2.18u w=0.75u l=0.13u pre_layout=0
Cw0 lo VSS 2.1e-16
Cw1 L_HI VDD 1.5e-16
.ends exl_tiehi
