* Cells for the block netlist tests. The tie cell lists its supplies first.
.subckt cell_inv A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1
XMN Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
.ends
.subckt cell_lat D GATE Q QN VDD VSS
.ends
.subckt cell_tie VSS VDD L_HI
.ends
