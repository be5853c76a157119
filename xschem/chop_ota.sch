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
C {devices/ipin.sym} -400 80 0 0 {name=p8 lab=t3}
C {devices/ipin.sym} -400 120 0 0 {name=p9 lab=t2}
C {devices/ipin.sym} -400 160 0 0 {name=p10 lab=t1}
C {devices/ipin.sym} -400 200 0 0 {name=p11 lab=t0}
C {devices/ipin.sym} -400 240 0 0 {name=p12 lab=tb3}
C {devices/ipin.sym} -400 280 0 0 {name=p13 lab=tb2}
C {devices/ipin.sym} -400 320 0 0 {name=p14 lab=tb1}
C {devices/ipin.sym} -400 360 0 0 {name=p15 lab=tb0}
C {devices/opin.sym} -400 400 0 0 {name=p16 lab=cmfb}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNB0
w=200e-6
l=8e-6
ng=100
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {takes the 10 uA, 100 units of 100 nA, each 2/8 um: the tail, its trim units, MNB1 and MNB2 share L 8 um, so the tail ratio of the two channels matches within the trim span} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MNB1
w=100e-6
l=8e-6
ng=50
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {5 uA, L 8 um as MNB0} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPB1
w=6.25e-6
l=16e-6
ng=5
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l11 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=avdd}
T {PMOS reference, 1 uA a finger, W/L 1.25/16 a finger for a high Vov and a low gm in the folding sources} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MNB2
w=40e-6
l=8e-6
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {2 uA, L 8 um as MNB0} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MPB2
w=1e-6
l=14e-6
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l17 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l19 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=avdd}
T {W/L 1/14 lowers vcp, so the folding sources keep 0.3 V over their Vdsat} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MPB3
w=2.5e-6
l=16e-6
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l21 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 270 0 0 {name=l23 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 20 300 0 0 {name=l24 sig_type=std_logic lab=avdd}
T {2 uA into the sink reference stack} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MNB3
w=16e-6
l=0.5e-6
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l25 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 380 300 0 0 {name=l26 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 420 330 0 0 {name=l27 sig_type=std_logic lab=vsink}
C {devices/lab_pin.sym} 420 300 0 0 {name=l28 sig_type=std_logic lab=vss}
T {stacked on MNBS, wide so its Vgs sits 0.36 V under MNC's and the sinks keep their Vds} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 300 0 0 {name=RRT
w=0.5e-6
l=297e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 800 270 0 0 {name=l29 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 800 330 0 0 {name=l30 sig_type=std_logic lab=vref}
T {upper leg of the CMFB reference, about 2 uA} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 300 0 0 {name=RRB
w=0.5e-6
l=135e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l31 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l32 sig_type=std_logic lab=vdiode}
T {puts vref a third of the way from the diode to avdd} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=MND
w=5e-6
l=2e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l33 sig_type=std_logic lab=vdiode}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l34 sig_type=std_logic lab=vdiode}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l36 sig_type=std_logic lab=vss}
T {its Vgs rises at ss_cold and falls at ff_hot, against avdd} 1640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 300 0 0 {name=MPR
w=5e-6
l=16e-6
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l161 sig_type=std_logic lab=vdiode}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l162 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l163 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l164 sig_type=std_logic lab=avdd}
T {4 uA from the bias, so the diode current tracks ib} 2040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNT
w=384e-6
l=8e-6
ng=192
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l37 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 600 0 0 {name=l38 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 630 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l40 sig_type=std_logic lab=vss}
T {96 % of the 20 uA tail, 192 units of 2/8 um, 3072 um2 of gate for a tail ratio sigma under 1 % with the bias} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=MNT0
w=2e-6
l=8e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l41 sig_type=std_logic lab=bit0}
C {devices/lab_pin.sym} 380 600 0 0 {name=l42 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 420 630 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l44 sig_type=std_logic lab=vss}
T {one unit, 0.5 % of the tail} 440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MNT1
w=4e-6
l=8e-6
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l45 sig_type=std_logic lab=bit1}
C {devices/lab_pin.sym} 780 600 0 0 {name=l46 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 820 630 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 600 0 0 {name=l48 sig_type=std_logic lab=vss}
T {two units} 840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MNT2
w=8e-6
l=8e-6
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l49 sig_type=std_logic lab=bit2}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l50 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l52 sig_type=std_logic lab=vss}
T {four units} 1240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=MNT3
w=16e-6
l=8e-6
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l53 sig_type=std_logic lab=bit3}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l54 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l56 sig_type=std_logic lab=vss}
T {eight units, on at code 8} 1640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MST0
w=1e-6
l=0.5e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l57 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 900 0 0 {name=l58 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 20 930 0 0 {name=l59 sig_type=std_logic lab=bit0}
C {devices/lab_pin.sym} 20 900 0 0 {name=l60 sig_type=std_logic lab=vss}
T {steers the bit into the tail} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 900 0 0 {name=MST1
w=1e-6
l=0.5e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l61 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 380 900 0 0 {name=l62 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 420 930 0 0 {name=l63 sig_type=std_logic lab=bit1}
C {devices/lab_pin.sym} 420 900 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 900 0 0 {name=MST2
w=1e-6
l=0.5e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l65 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 780 900 0 0 {name=l66 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 820 930 0 0 {name=l67 sig_type=std_logic lab=bit2}
C {devices/lab_pin.sym} 820 900 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 900 0 0 {name=MST3
w=1e-6
l=0.5e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l69 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l70 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l71 sig_type=std_logic lab=bit3}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MSB0
w=1e-6
l=0.5e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l73 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l74 sig_type=std_logic lab=tb0}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l75 sig_type=std_logic lab=bit0}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l76 sig_type=std_logic lab=vss}
T {dumps the bit into avdd, so its source stays in saturation} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=MSB1
w=1e-6
l=0.5e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l77 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l78 sig_type=std_logic lab=tb1}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l79 sig_type=std_logic lab=bit1}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 0 {name=MSB2
w=1e-6
l=0.5e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l81 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l82 sig_type=std_logic lab=tb2}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l83 sig_type=std_logic lab=bit2}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1200 0 0 {name=MSB3
w=1e-6
l=0.5e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l85 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l86 sig_type=std_logic lab=tb3}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l87 sig_type=std_logic lab=bit3}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=MIP
w=8.4e-6
l=1.34e-6
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l89 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l90 sig_type=std_logic lab=in_p}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l91 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l92 sig_type=std_logic lab=vss}
T {11.3 um2 a side, since its flicker folds back to 10 kHz, at a C_swap near 24 fF, W/L 6.25 for gm/Id 10 at 10 uA} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1500 0 0 {name=MIN
w=8.4e-6
l=1.34e-6
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l93 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l94 sig_type=std_logic lab=in_n}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l95 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1500 0 0 {name=MPF1
w=17e-6
l=16e-6
ng=13
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l97 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l98 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l99 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l100 sig_type=std_logic lab=avdd}
T {15 uA fixed part of the folding source, 28 uS against the pair's 99} 840 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1500 0 0 {name=MPF2
w=17e-6
l=16e-6
ng=13
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l101 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l102 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l103 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l104 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1500 0 0 {name=MPM1
w=1e-6
l=2e-6
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l105 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l106 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l107 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l108 sig_type=std_logic lab=avdd}
T {4 uA set by the CMFB, W/L 1/2 for 11 uS of noise gm and little gate on cmfb} 1640 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1500 0 0 {name=MPM2
w=1e-6
l=2e-6
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l109 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l110 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l111 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l112 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=MPC1
w=8e-6
l=0.5e-6
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l113 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l114 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l115 sig_type=std_logic lab=fold_p}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l116 sig_type=std_logic lab=avdd}
T {10 uA, short L keeps the output node small} 40 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1800 0 0 {name=MPC2
w=8e-6
l=0.5e-6
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l117 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l118 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l119 sig_type=std_logic lab=fold_n}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l120 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1800 0 0 {name=MNC1
w=1e-6
l=1e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l121 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l122 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l123 sig_type=std_logic lab=sink_p}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l124 sig_type=std_logic lab=vss}
T {9 uA, W/L 1/1 puts its Vgs above MNB3's} 840 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1800 0 0 {name=MNC2
w=1e-6
l=1e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l125 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l126 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l127 sig_type=std_logic lab=sink_n}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1800 0 0 {name=MNS1
w=4e-6
l=16e-6
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1620 1770 0 0 {name=l129 sig_type=std_logic lab=sink_p}
C {devices/lab_pin.sym} 1580 1800 0 0 {name=l130 sig_type=std_logic lab=vsink}
C {devices/lab_pin.sym} 1620 1830 0 0 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 1800 0 0 {name=l132 sig_type=std_logic lab=vss}
T {9 uA, four units of MNBS, L 16 um for low flicker, 20 uS against the pair's 97} 1640 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1800 0 0 {name=MNS2
w=4e-6
l=16e-6
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2020 1770 0 0 {name=l133 sig_type=std_logic lab=sink_n}
C {devices/lab_pin.sym} 1980 1800 0 0 {name=l134 sig_type=std_logic lab=vsink}
C {devices/lab_pin.sym} 2020 1830 0 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 1800 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2100 0 0 {name=MC1
w=1e-6
l=1e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 820 2070 0 0 {name=l141 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 780 2100 0 0 {name=l142 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 820 2130 0 0 {name=l143 sig_type=std_logic lab=ctail_p}
C {devices/lab_pin.sym} 820 2100 0 0 {name=l144 sig_type=std_logic lab=vss}
T {senses out_p at its gate, 2 uA, low gm/Id keeps the loop near 15 MHz} 840 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2100 0 0 {name=MC2
w=1e-6
l=1e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 2070 0 0 {name=l145 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l146 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1220 2130 0 0 {name=l147 sig_type=std_logic lab=ctail_p}
C {devices/lab_pin.sym} 1220 2100 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2100 0 0 {name=MNCT
w=20e-6
l=2e-6
ng=40
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1620 2070 0 0 {name=l149 sig_type=std_logic lab=ctail_p}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l150 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1620 2130 0 0 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 2100 0 0 {name=l152 sig_type=std_logic lab=vss}
T {4 uA tail of the out_p pair, L 2 um: its current need not match, and its short drain keeps the replica CMFB loop at 60 deg against 55 at L 8 um} 1640 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2400 0 0 {name=MPD1
w=1e-6
l=2e-6
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l153 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l154 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l155 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l156 sig_type=std_logic lab=avdd}
T {balances MPD2} 40 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2400 0 0 {name=MPD2
w=1e-6
l=2e-6
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 2430 0 0 {name=l157 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l158 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 420 2370 0 0 {name=l159 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 420 2400 0 0 {name=l160 sig_type=std_logic lab=avdd}
T {mirrors 1:1 into MPM1 and MPM2} 440 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2700 0 0 {name=MC3
w=1e-6
l=1e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 820 2670 0 0 {name=l177 sig_type=std_logic lab=cmd}
C {devices/lab_pin.sym} 780 2700 0 0 {name=l178 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 820 2730 0 0 {name=l179 sig_type=std_logic lab=ctail_n}
C {devices/lab_pin.sym} 820 2700 0 0 {name=l180 sig_type=std_logic lab=vss}
T {senses out_n, a pair sense puts no DC load across the outputs} 840 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2700 0 0 {name=MC4
w=1e-6
l=1e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 2670 0 0 {name=l165 sig_type=std_logic lab=cmfb}
C {devices/lab_pin.sym} 1180 2700 0 0 {name=l166 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1220 2730 0 0 {name=l167 sig_type=std_logic lab=ctail_n}
C {devices/lab_pin.sym} 1220 2700 0 0 {name=l168 sig_type=std_logic lab=vss}
T {reference side, as MC2} 1240 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2700 0 0 {name=MNCT2
w=20e-6
l=2e-6
ng=40
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1620 2670 0 0 {name=l169 sig_type=std_logic lab=ctail_n}
C {devices/lab_pin.sym} 1580 2700 0 0 {name=l170 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1620 2730 0 0 {name=l171 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 2700 0 0 {name=l172 sig_type=std_logic lab=vss}
T {4 uA tail of the out_n pair, L 2 um: its current need not match, and its short drain keeps the replica CMFB loop at 60 deg against 55 at L 8 um} 1640 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2400 0 0 {name=MNBS
w=1e-6
l=16e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 820 2370 0 0 {name=l173 sig_type=std_logic lab=vsink}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l174 sig_type=std_logic lab=vsink}
C {devices/lab_pin.sym} 820 2430 0 0 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 2400 0 0 {name=l176 sig_type=std_logic lab=vss}
T {sink reference, takes the 2 uA of MPB3 at a Vdsat near 0.64 V, L as the sinks} 840 2440 0 0 0.2 0.2 {}
