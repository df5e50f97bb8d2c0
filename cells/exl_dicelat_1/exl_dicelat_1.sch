v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -480 0 0 {name=p1 lab=D}
C {ipin.sym} -300 -440 0 0 {name=p2 lab=GATE}
C {opin.sym} -300 -400 0 0 {name=p3 lab=Q}
C {iopin.sym} -300 -360 0 0 {name=p4 lab=VDD}
C {iopin.sym} -300 -320 0 0 {name=p5 lab=VSS}
T {input inverter} -60 -640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -520 0 0 {name=MP_IN
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -520 0 0 {name=l1 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 -490 0 1 {name=l2 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 20 -550 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -520 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -320 0 0 {name=MN_IN
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 -320 0 0 {name=l5 sig_type=std_logic lab=D}
C {lab_pin.sym} 20 -350 0 1 {name=l6 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 20 -290 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -320 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {clock inverters} 140 -640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -520 0 0 {name=MP_CK1
l=0.13u
w=0.75u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -520 0 0 {name=l9 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 220 -490 0 1 {name=l10 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 220 -550 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -520 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -320 0 0 {name=MN_CK1
l=0.13u
w=0.50u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 -320 0 0 {name=l13 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 220 -350 0 1 {name=l14 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 220 -290 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -320 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -520 0 0 {name=MP_CK2
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 -520 0 0 {name=l17 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 420 -490 0 1 {name=l18 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 420 -550 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -520 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -320 0 0 {name=MN_CK2
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 -320 0 0 {name=l21 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 420 -350 0 1 {name=l22 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 420 -290 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -320 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {output inverter} 540 -640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -520 0 0 {name=MP_OUT
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -520 0 0 {name=l25 sig_type=std_logic lab=n0}
C {lab_pin.sym} 620 -490 0 1 {name=l26 sig_type=std_logic lab=Q}
C {lab_pin.sym} 620 -550 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -520 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -320 0 0 {name=MN_OUT
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 -320 0 0 {name=l29 sig_type=std_logic lab=n0}
C {lab_pin.sym} 620 -350 0 1 {name=l30 sig_type=std_logic lab=Q}
C {lab_pin.sym} 620 -290 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -320 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {transmission gates} -60 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP_TG0
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -20 -100 0 0 {name=l33 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 20 -70 0 1 {name=l34 sig_type=std_logic lab=n0}
C {lab_pin.sym} 20 -130 0 1 {name=l35 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 20 -100 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN_TG0
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 100 0 0 {name=l37 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 20 70 0 1 {name=l38 sig_type=std_logic lab=n0}
C {lab_pin.sym} 20 130 0 1 {name=l39 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 20 100 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MP_TG1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 180 -100 0 0 {name=l41 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 220 -70 0 1 {name=l42 sig_type=std_logic lab=n1}
C {lab_pin.sym} 220 -130 0 1 {name=l43 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 220 -100 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN_TG1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 180 100 0 0 {name=l45 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 220 70 0 1 {name=l46 sig_type=std_logic lab=n1}
C {lab_pin.sym} 220 130 0 1 {name=l47 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 220 100 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MP_TG2
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 380 -100 0 0 {name=l49 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 420 -70 0 1 {name=l50 sig_type=std_logic lab=n2}
C {lab_pin.sym} 420 -130 0 1 {name=l51 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 420 -100 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN_TG2
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 380 100 0 0 {name=l53 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 420 70 0 1 {name=l54 sig_type=std_logic lab=n2}
C {lab_pin.sym} 420 130 0 1 {name=l55 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 420 100 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP_TG3
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -100 0 0 {name=l57 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 620 -70 0 1 {name=l58 sig_type=std_logic lab=n3}
C {lab_pin.sym} 620 -130 0 1 {name=l59 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 620 -100 0 1 {name=l60 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MN_TG3
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 100 0 0 {name=l61 sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 620 70 0 1 {name=l62 sig_type=std_logic lab=n3}
C {lab_pin.sym} 620 130 0 1 {name=l63 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 620 100 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {DICE} 740 -220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MP_N0
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 -100 0 0 {name=l65 sig_type=std_logic lab=n3}
C {lab_pin.sym} 820 -70 0 1 {name=l66 sig_type=std_logic lab=n0}
C {lab_pin.sym} 820 -130 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -100 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MN_N0
l=0.26u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 100 0 0 {name=l69 sig_type=std_logic lab=n1}
C {lab_pin.sym} 820 70 0 1 {name=l70 sig_type=std_logic lab=n0}
C {lab_pin.sym} 820 130 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 100 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MP_N1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 -100 0 0 {name=l73 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1020 -70 0 1 {name=l74 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1020 -130 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -100 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MN_N1
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 100 0 0 {name=l77 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1020 70 0 1 {name=l78 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1020 130 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 100 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MP_N2
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -100 0 0 {name=l81 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1220 -70 0 1 {name=l82 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1220 -130 0 1 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -100 0 1 {name=l84 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MN_N2
l=0.26u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 100 0 0 {name=l85 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1220 70 0 1 {name=l86 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1220 130 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 100 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=MP_N3
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1380 -100 0 0 {name=l89 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1420 -70 0 1 {name=l90 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1420 -130 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -100 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MN_N3
l=0.13u
w=0.30u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1380 100 0 0 {name=l93 sig_type=std_logic lab=n0}
C {lab_pin.sym} 1420 70 0 1 {name=l94 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1420 130 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 100 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {data inverter for the odd nodes} 740 -640 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -520 0 0 {name=MP_INB
l=0.13u
w=1.12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 780 -520 0 0 {name=l97 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 820 -490 0 1 {name=l98 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 820 -550 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -520 0 1 {name=l100 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -320 0 0 {name=MN_INB
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 780 -320 0 0 {name=l101 sig_type=std_logic lab=d_n}
C {lab_pin.sym} 820 -350 0 1 {name=l102 sig_type=std_logic lab=d_p}
C {lab_pin.sym} 820 -290 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -320 0 1 {name=l104 sig_type=std_logic lab=VSS}
