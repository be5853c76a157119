v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=in_p}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=in_n}
C {devices/opin.sym} -400 -40 0 0 {name=p5 lab=out_p}
C {devices/opin.sym} -400 0 0 0 {name=p6 lab=out_n}
C {devices/ipin.sym} -400 40 0 0 {name=p7 lab=ib}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNB0
w=12e-6
l=16e-6
ng=3
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {takes the 10 uA from bias, three units of the tails' 4/16, L 16 um as the tails} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MNTP
w=8e-6
l=16e-6
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=src_p}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {split tail, two thirds of MNB0, above the 3.2 uA of a 5 mV correction at ss_cold, L 16 um for low flicker} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MNTN
w=8e-6
l=16e-6
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=src_n}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {split tail, two thirds of MNB0, above the 3.2 uA of a 5 mV correction at ss_cold, L 16 um for low flicker} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MIP
w=10e-6
l=1e-6
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=src_p}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {gm/Id 15, so rppd sets most of 1/gm_cor} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MIN
w=10e-6
l=1e-6
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=src_n}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {gm/Id 15, so rppd sets most of 1/gm_cor} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=RD1
w=0.5e-6
l=95e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l21 sig_type=std_logic lab=src_p}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l22 sig_type=std_logic lab=deg1}
T {48 kOhm, a quarter of the degeneration, sets f_x near 5 kHz with gm1 0.62 mS, low enough for the noise at 10 kHz} 2040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RD2
w=0.5e-6
l=95e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l23 sig_type=std_logic lab=deg1}
C {devices/lab_pin.sym} 0 330 0 0 {name=l24 sig_type=std_logic lab=deg2}
T {one quarter of the degeneration} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 300 0 0 {name=RD3
w=0.5e-6
l=95e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 400 270 0 0 {name=l25 sig_type=std_logic lab=deg2}
C {devices/lab_pin.sym} 400 330 0 0 {name=l26 sig_type=std_logic lab=deg3}
T {one quarter of the degeneration} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=RD4
w=0.5e-6
l=95e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 800 270 0 0 {name=l27 sig_type=std_logic lab=deg3}
C {devices/lab_pin.sym} 800 330 0 0 {name=l28 sig_type=std_logic lab=src_n}
T {one quarter of the degeneration} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MNCP
w=4e-6
l=1e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l29 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l30 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l31 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l32 sig_type=std_logic lab=vss}
T {cascode into cor_p of main_amp} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=MNCN
w=4e-6
l=1e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l33 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l34 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l35 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l36 sig_type=std_logic lab=vss}
T {cascode into cor_n of main_amp} 1640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=MNB1
w=4e-6
l=16e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l37 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l38 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l40 sig_type=std_logic lab=vss}
T {2.5 uA} 2040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MPB1
w=2e-6
l=2e-6
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l41 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -20 600 0 0 {name=l42 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 570 0 0 {name=l43 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 20 600 0 0 {name=l44 sig_type=std_logic lab=avdd}
T {2.5 uA} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MPB2
w=2e-6
l=2e-6
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 0 {name=l45 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 380 600 0 0 {name=l46 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 420 570 0 0 {name=l47 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 420 600 0 0 {name=l48 sig_type=std_logic lab=avdd}
T {copies MPB1} 440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MNB2
w=1e-6
l=3e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l49 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 780 600 0 0 {name=l50 sig_type=std_logic lab=vcasc}
C {devices/lab_pin.sym} 820 630 0 0 {name=l51 sig_type=std_logic lab=vcasc_mid}
C {devices/lab_pin.sym} 820 600 0 0 {name=l52 sig_type=std_logic lab=vss}
T {two low W/L diodes put the cascode gate near 2.2 V} 840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MNB3
w=1e-6
l=3e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l53 sig_type=std_logic lab=vcasc_mid}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l54 sig_type=std_logic lab=vcasc_mid}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l56 sig_type=std_logic lab=vss}
T {lower half of the cascode bias stack} 1240 640 0 0 0.2 0.2 {}
