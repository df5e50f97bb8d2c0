* latch ports around a net (low) that only an NMOS drain touches
.subckt upset_nmos_only D GATE Q VDD VSS
XMN_PULL low D VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMP_OUT Q low VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XMN_OUT Q low VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends
