v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -300 -480 0 0 {name=p1 lab=L_LO}
C {iopin.sym} -300 -440 0 0 {name=p2 lab=VDD}
C {iopin.sym} -300 -400 0 0 {name=p3 lab=VSS}
T {diode-connected PMOS holds bias high} -60 -640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -520 0 0 {name=MP_BIAS
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -520 0 0 {name=l1 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 -550 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -490 0 1 {name=l3 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 -520 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -320 0 0 {name=MN_OUT
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 -320 0 0 {name=l5 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 -350 0 1 {name=l6 sig_type=std_logic lab=L_LO}
C {lab_pin.sym} 20 -290 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -320 0 1 {name=l8 sig_type=std_logic lab=VSS}
