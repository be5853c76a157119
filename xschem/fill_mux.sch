v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=a_p}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=a_n}
C {devices/iopin.sym} -400 -40 0 0 {name=p5 lab=int_p}
C {devices/iopin.sym} -400 0 0 0 {name=p6 lab=int_n}
C {devices/ipin.sym} -400 40 0 0 {name=p7 lab=on}
C {devices/ipin.sym} -400 80 0 0 {name=p8 lab=on_b}
C {devices/ipin.sym} -400 120 0 0 {name=p9 lab=sh}
C {devices/ipin.sym} -400 160 0 0 {name=p10 lab=sh_b}
C {devices/ipin.sym} -400 200 0 0 {name=p11 lab=ib}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNON1
w=1e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=int_p}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {to the integrator, as the chopper switches} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPON1
w=1e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=int_p}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=on_b}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l7 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=avdd}
T {to the integrator} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MDN1A
w=0.5e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=on_b}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {half-size dummy} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MDP1A
w=0.5e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l13 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l15 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=avdd}
T {half-size dummy} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MDN1B
w=0.5e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=int_p}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=on_b}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=int_p}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {half-size dummy} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MDP1B
w=0.5e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l21 sig_type=std_logic lab=int_p}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l23 sig_type=std_logic lab=int_p}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=avdd}
T {half-size dummy} 2040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MNON2
w=1e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 sig_type=std_logic lab=int_n}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 sig_type=std_logic lab=vss}
T {as MNON1} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MPON2
w=1e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 0 {name=l29 sig_type=std_logic lab=int_n}
C {devices/lab_pin.sym} 380 300 0 0 {name=l30 sig_type=std_logic lab=on_b}
C {devices/lab_pin.sym} 420 270 0 0 {name=l31 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 420 300 0 0 {name=l32 sig_type=std_logic lab=avdd}
T {as MPON1} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MDN2A
w=0.5e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l33 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 780 300 0 0 {name=l34 sig_type=std_logic lab=on_b}
C {devices/lab_pin.sym} 820 330 0 0 {name=l35 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 820 300 0 0 {name=l36 sig_type=std_logic lab=vss}
T {half-size dummy} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=MDP2A
w=0.5e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l37 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l39 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l40 sig_type=std_logic lab=avdd}
T {half-size dummy} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=MDN2B
w=0.5e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l41 sig_type=std_logic lab=int_n}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l42 sig_type=std_logic lab=on_b}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l43 sig_type=std_logic lab=int_n}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l44 sig_type=std_logic lab=vss}
T {half-size dummy} 1640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 300 0 0 {name=MDP2B
w=0.5e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l45 sig_type=std_logic lab=int_n}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l46 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l47 sig_type=std_logic lab=int_n}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l48 sig_type=std_logic lab=avdd}
T {half-size dummy} 2040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNOFF1
w=1e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l49 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=on_b}
C {devices/lab_pin.sym} 20 630 0 0 {name=l51 sig_type=std_logic lab=rep_p}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 sig_type=std_logic lab=vss}
T {to the replica while idle} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MPOFF1
w=1e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 0 {name=l53 sig_type=std_logic lab=rep_p}
C {devices/lab_pin.sym} 380 600 0 0 {name=l54 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 420 570 0 0 {name=l55 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 420 600 0 0 {name=l56 sig_type=std_logic lab=avdd}
T {to the replica while idle} 440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MDN3A
w=0.5e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l57 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 780 600 0 0 {name=l58 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 820 630 0 0 {name=l59 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 820 600 0 0 {name=l60 sig_type=std_logic lab=vss}
T {half-size dummy} 840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MDP3A
w=0.5e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l61 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l62 sig_type=std_logic lab=on_b}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l63 sig_type=std_logic lab=a_p}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l64 sig_type=std_logic lab=avdd}
T {half-size dummy} 1240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=MDN3B
w=0.5e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l65 sig_type=std_logic lab=rep_p}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l66 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l67 sig_type=std_logic lab=rep_p}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l68 sig_type=std_logic lab=vss}
T {half-size dummy} 1640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 600 0 0 {name=MDP3B
w=0.5e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l69 sig_type=std_logic lab=rep_p}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l70 sig_type=std_logic lab=on_b}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l71 sig_type=std_logic lab=rep_p}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l72 sig_type=std_logic lab=avdd}
T {half-size dummy} 2040 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MNOFF2
w=1e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l73 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} -20 900 0 0 {name=l74 sig_type=std_logic lab=on_b}
C {devices/lab_pin.sym} 20 930 0 0 {name=l75 sig_type=std_logic lab=rep_n}
C {devices/lab_pin.sym} 20 900 0 0 {name=l76 sig_type=std_logic lab=vss}
T {as MNOFF1} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 900 0 0 {name=MPOFF2
w=1e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 930 0 0 {name=l77 sig_type=std_logic lab=rep_n}
C {devices/lab_pin.sym} 380 900 0 0 {name=l78 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 420 870 0 0 {name=l79 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 420 900 0 0 {name=l80 sig_type=std_logic lab=avdd}
T {as MPOFF1} 440 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 900 0 0 {name=MDN4A
w=0.5e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l81 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 780 900 0 0 {name=l82 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 820 930 0 0 {name=l83 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 820 900 0 0 {name=l84 sig_type=std_logic lab=vss}
T {half-size dummy} 840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 900 0 0 {name=MDP4A
w=0.5e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l85 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l86 sig_type=std_logic lab=on_b}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l87 sig_type=std_logic lab=a_n}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l88 sig_type=std_logic lab=avdd}
T {half-size dummy} 1240 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 900 0 0 {name=MDN4B
w=0.5e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l89 sig_type=std_logic lab=rep_n}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l90 sig_type=std_logic lab=on}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l91 sig_type=std_logic lab=rep_n}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l92 sig_type=std_logic lab=vss}
T {half-size dummy} 1640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 900 0 0 {name=MDP4B
w=0.5e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l93 sig_type=std_logic lab=rep_n}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l94 sig_type=std_logic lab=on_b}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l95 sig_type=std_logic lab=rep_n}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l96 sig_type=std_logic lab=avdd}
T {half-size dummy} 2040 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MNSH
w=1e-6
l=0.45e-6
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l97 sig_type=std_logic lab=rep_p}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l98 sig_type=std_logic lab=sh}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l99 sig_type=std_logic lab=rep_n}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l100 sig_type=std_logic lab=vss}
T {short beyond the on_b switches, so it cannot reach the integrator} 40 1240 0 0 0.2 0.2 {}
T {two fingers, drawn one in each half so rep_p and rep_n stay alike} 40 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1200 0 0 {name=MPSH
w=1e-6
l=0.45e-6
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l101 sig_type=std_logic lab=rep_n}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l102 sig_type=std_logic lab=sh_b}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l103 sig_type=std_logic lab=rep_p}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l104 sig_type=std_logic lab=avdd}
T {short} 440 1240 0 0 0.2 0.2 {}
T {two fingers, one in each half} 440 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 0 {name=MDN5A
w=0.5e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l105 sig_type=std_logic lab=rep_p}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l106 sig_type=std_logic lab=sh_b}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l107 sig_type=std_logic lab=rep_p}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l108 sig_type=std_logic lab=vss}
T {half-size dummy} 840 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=MDP5A
w=0.5e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l109 sig_type=std_logic lab=rep_p}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l110 sig_type=std_logic lab=sh}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l111 sig_type=std_logic lab=rep_p}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l112 sig_type=std_logic lab=avdd}
T {half-size dummy} 1240 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1200 0 0 {name=MDN5B
w=0.5e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l113 sig_type=std_logic lab=rep_n}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l114 sig_type=std_logic lab=sh_b}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l115 sig_type=std_logic lab=rep_n}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l116 sig_type=std_logic lab=vss}
T {half-size dummy} 1640 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1200 0 0 {name=MDP5B
w=0.5e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l117 sig_type=std_logic lab=rep_n}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l118 sig_type=std_logic lab=sh}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l119 sig_type=std_logic lab=rep_n}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l120 sig_type=std_logic lab=avdd}
T {half-size dummy} 2040 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=MRP
w=12e-6
l=1e-6
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l121 sig_type=std_logic lab=rep_p}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l122 sig_type=std_logic lab=rep_p}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l123 sig_type=std_logic lab=rep_tail}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l124 sig_type=std_logic lab=vss}
T {the integrator's input device at its 10 uA, diode-connected} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1500 0 0 {name=MRN
w=12e-6
l=1e-6
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l125 sig_type=std_logic lab=rep_n}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l126 sig_type=std_logic lab=rep_n}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l127 sig_type=std_logic lab=rep_tail}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l128 sig_type=std_logic lab=vss}
T {as MRP} 440 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1500 0 0 {name=MRB
w=10e-6
l=2e-6
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l129 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l130 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l132 sig_type=std_logic lab=vss}
T {takes the 10 uA} 840 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1500 0 0 {name=MRT
w=20e-6
l=2e-6
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l133 sig_type=std_logic lab=rep_tail}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l134 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l136 sig_type=std_logic lab=vss}
T {20 uA tail, 2:1 of MRB, so the replica's common mode floats} 1240 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1500 0 0 {name=MRM
w=1e-6
l=2e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l137 sig_type=std_logic lab=rep_bp}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l138 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l140 sig_type=std_logic lab=vss}
T {1 uA, the least that sets the PMOS sources} 1640 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=MRD
w=1e-6
l=2e-6
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l141 sig_type=std_logic lab=rep_bp}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l142 sig_type=std_logic lab=rep_bp}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l143 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l144 sig_type=std_logic lab=avdd}
T {PMOS reference} 40 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1800 0 0 {name=MRS1
w=10e-6
l=2e-6
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l145 sig_type=std_logic lab=rep_p}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l146 sig_type=std_logic lab=rep_bp}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l147 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l148 sig_type=std_logic lab=avdd}
T {10 uA into the diode, ten times MRD} 440 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1800 0 0 {name=MRS2
w=10e-6
l=2e-6
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l149 sig_type=std_logic lab=rep_n}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l150 sig_type=std_logic lab=rep_bp}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l151 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l152 sig_type=std_logic lab=avdd}
T {as MRS1} 840 1840 0 0 0.2 0.2 {}
