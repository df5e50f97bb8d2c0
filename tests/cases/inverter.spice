* inverter for the netlist reader and the ngspice runner
.subckt inverter A Y VDD VSS
XMP Y A VDD VDD sg13_lv_pmos w=0.75u l=0.13u
+ ng=1 m=1
XMN Y A VSS VSS sg13_lv_nmos w = 0.50u l=0.13u ng=1 m=1 $ spaced parameter
.ends inverter
