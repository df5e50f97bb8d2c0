* exl_buf_1 as drawn by hand for the characteriser tests, in the form that Magic extracts
.subckt exl_buf_1 A X VDD VSS
X0 a_n A VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X1 a_n A VDD VDD sg13_lv_pmos ad=0.255p pd=2.18u as=0.255p ps=2.18u w=0.75u l=0.13u pre_layout=0
X2 X a_n VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X3 X a_n VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
Cw0 A VDD 1.1e-16
Cw1 A VSS 1.6e-16
Cw2 a_n VSS 3.1e-16
Cw3 a_n VDD 2.4e-16
Cw4 VDD X 1.8e-16
Cw5 VSS X 2.2e-16
.ends exl_buf_1
