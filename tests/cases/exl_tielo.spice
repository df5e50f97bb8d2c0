* exl_tielo as drawn by hand for the characteriser tests, in the form that Magic extracts
.subckt exl_tielo L_LO VDD VSS
X0 hi hi VDD VDD sg13_lv_pmos ad=0.255p pd=2.18u as=0.255p ps=2.18u w=0.75u l=0.13u pre_layout=0
X1 L_LO hi VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
Cw0 hi VDD 2.1e-16
Cw1 L_LO VSS 1.5e-16
.ends exl_tielo
