v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -400 -120 0 0 {name=p3 lab=ib_main}
C {devices/opin.sym} -400 -80 0 0 {name=p4 lab=ib_ch1}
C {devices/opin.sym} -400 -40 0 0 {name=p5 lab=ib_ch2}
C {devices/opin.sym} -400 0 0 0 {name=p6 lab=ib_int}
C {devices/opin.sym} -400 40 0 0 {name=p7 lab=ib_cor}
C {devices/opin.sym} -400 80 0 0 {name=p8 lab=ib_rep1}
C {devices/opin.sym} -400 120 0 0 {name=p9 lab=ib_rep2}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1
w=2e-6
l=4e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {core diode, 5 uA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN2
w=8e-6
l=4e-6
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {four units of MN1 for constant gm} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1
w=1e-6
l=150e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l9 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 800 30 0 0 {name=l10 sig_type=std_logic lab=vss}
T {sets 5 uA, gm of MN1 about 1/R1} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP1
w=4e-6
l=4e-6
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l11 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l12 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l14 sig_type=std_logic lab=avdd}
T {core mirror} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MP2
w=4e-6
l=4e-6
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l15 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l16 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l18 sig_type=std_logic lab=avdd}
T {core diode, 5 uA} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MS1
w=0.5e-6
l=40e-6
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l19 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l22 sig_type=std_logic lab=avdd}
T {weak pull-up, below 1 uA} 2040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MS2
w=2e-6
l=4e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l23 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} -20 300 0 0 {name=l24 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 330 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l26 sig_type=std_logic lab=vss}
T {turns start-up off once MN1 conducts} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MS3
w=1e-6
l=1e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l27 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 380 300 0 0 {name=l28 sig_type=std_logic lab=start}
C {devices/lab_pin.sym} 420 330 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 300 0 0 {name=l30 sig_type=std_logic lab=vss}
T {injects into the loop at power-up} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 300 0 0 {name=MO1
w=8e-6
l=4e-6
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 0 {name=l31 sig_type=std_logic lab=ib_main}
C {devices/lab_pin.sym} 780 300 0 0 {name=l32 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 820 270 0 0 {name=l33 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 820 300 0 0 {name=l34 sig_type=std_logic lab=avdd}
T {2x MP2, sources 10 uA} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=MO2
w=8e-6
l=4e-6
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l35 sig_type=std_logic lab=ib_ch1}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l36 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l37 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l38 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=MO3
w=8e-6
l=4e-6
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l39 sig_type=std_logic lab=ib_ch2}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l40 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l41 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l42 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 300 0 0 {name=MO4
w=8e-6
l=4e-6
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l43 sig_type=std_logic lab=ib_int}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l44 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l45 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l46 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MO5
w=8e-6
l=4e-6
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l47 sig_type=std_logic lab=ib_cor}
C {devices/lab_pin.sym} -20 600 0 0 {name=l48 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 570 0 0 {name=l49 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 20 600 0 0 {name=l50 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MO6
w=8e-6
l=4e-6
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 0 {name=l51 sig_type=std_logic lab=ib_rep1}
C {devices/lab_pin.sym} 380 600 0 0 {name=l52 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 420 570 0 0 {name=l53 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 420 600 0 0 {name=l54 sig_type=std_logic lab=avdd}
T {replica load of channel 1} 440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=MO7
w=8e-6
l=4e-6
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 820 630 0 0 {name=l55 sig_type=std_logic lab=ib_rep2}
C {devices/lab_pin.sym} 780 600 0 0 {name=l56 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 820 570 0 0 {name=l57 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 820 600 0 0 {name=l58 sig_type=std_logic lab=avdd}
T {replica load of channel 2} 840 640 0 0 0.2 0.2 {}
