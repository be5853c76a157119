v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=avdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 -40 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -400 0 0 0 {name=p6 lab=ib}
C {devices/iopin.sym} -400 40 0 0 {name=p7 lab=cor_p}
C {devices/iopin.sym} -400 80 0 0 {name=p8 lab=cor_n}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNB0
w=4e-6
l=2e-6
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {takes the 10 uA from bias, two units of 2/2} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MNT
w=48e-6
l=2e-6
ng=24
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {120 uA tail, 12 units of MNB0 at 2.5 uA/um, so it keeps 0.14 V over Vdsat at 1.3 V input} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MNB1
w=8e-6
l=2e-6
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {20 uA, so vbp settles within 1 us of the supply ramp despite the folding sources' gate area} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPB1
w=32e-6
l=8e-6
ng=8
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l15 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=avdd}
T {folding source reference, 4 um fingers at the L of MPF1} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MNB2
w=4e-6
l=2e-6
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {10 uA} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MPB2
w=1e-6
l=1.5e-6
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l21 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l23 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=avdd}
T {low W/L sets the PMOS cascode gate} 2040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MPB3
w=16e-6
l=8e-6
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l25 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 270 0 0 {name=l27 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 sig_type=std_logic lab=avdd}
T {10 uA, half of MPB1} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MNB3
w=1e-6
l=2.8e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l29 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 380 300 0 0 {name=l30 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 420 330 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 300 0 0 {name=l32 sig_type=std_logic lab=vss}
T {W/L 1/2.8 lifts vcn, so the sinks at W/L 5 and MNC2 each keep 0.07 V over Vdsat at every corner} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MNB4
w=4e-6
l=2e-6
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l33 sig_type=std_logic lab=vabp}
C {devices/lab_pin.sym} 780 300 0 0 {name=l34 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 820 330 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 300 0 0 {name=l36 sig_type=std_logic lab=vss}
T {10 uA} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=MPB4
w=4.4e-6
l=1e-6
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l37 sig_type=std_logic lab=abp}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 sig_type=std_logic lab=abp}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l39 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l40 sig_type=std_logic lab=avdd}
T {one unit of MPO} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=MPB5
w=4e-6
l=1e-6
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l41 sig_type=std_logic lab=vabp}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l42 sig_type=std_logic lab=vabp}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l43 sig_type=std_logic lab=abp}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l44 sig_type=std_logic lab=avdd}
T {half of MPAB} 1640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 300 0 0 {name=MPB6
w=16e-6
l=8e-6
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l45 sig_type=std_logic lab=vabn}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l46 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l47 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l48 sig_type=std_logic lab=avdd}
T {10 uA, half of MPB1} 2040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNB5
w=2e-6
l=1e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l49 sig_type=std_logic lab=vabn}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=vabn}
C {devices/lab_pin.sym} 20 630 0 0 {name=l51 sig_type=std_logic lab=abn}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 sig_type=std_logic lab=vss}
T {half of MNAB} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=MNB6
w=2.2e-6
l=1e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l53 sig_type=std_logic lab=abn}
C {devices/lab_pin.sym} 380 600 0 0 {name=l54 sig_type=std_logic lab=abn}
C {devices/lab_pin.sym} 420 630 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l56 sig_type=std_logic lab=vss}
T {one unit of MNO} 440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MIP
w=320e-6
l=6e-6
ng=32
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l57 sig_type=std_logic lab=cor_n}
C {devices/lab_pin.sym} 780 600 0 0 {name=l58 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 820 630 0 0 {name=l59 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 600 0 0 {name=l60 sig_type=std_logic lab=vss}
T {1920 um2 a side for flicker, moderate inversion for gm1 0.63 mS and white noise} 840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MIN
w=320e-6
l=6e-6
ng=32
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l61 sig_type=std_logic lab=cor_p}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l62 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l63 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 600 0 0 {name=MPF1
w=160e-6
l=8e-6
ng=40
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l65 sig_type=std_logic lab=cor_p}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l66 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l67 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l68 sig_type=std_logic lab=avdd}
T {100 uA: 60 uA pair, 40 uA folded. L 8 um for low flicker, W/L 20 for 0.4 V of Vdsat} 1640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 600 0 0 {name=MPF2
w=160e-6
l=8e-6
ng=40
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l69 sig_type=std_logic lab=cor_n}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l70 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l71 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l72 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MPC1
w=60e-6
l=1e-6
ng=12
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l73 sig_type=std_logic lab=fold_left}
C {devices/lab_pin.sym} -20 900 0 0 {name=l74 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 20 870 0 0 {name=l75 sig_type=std_logic lab=cor_p}
C {devices/lab_pin.sym} 20 900 0 0 {name=l76 sig_type=std_logic lab=avdd}
T {wide for a low Vdsat, since MPF and MPC2 share only VSG of MPO} 40 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 900 0 0 {name=MPC2
w=60e-6
l=1e-6
ng=12
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 930 0 0 {name=l77 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 380 900 0 0 {name=l78 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 420 870 0 0 {name=l79 sig_type=std_logic lab=cor_n}
C {devices/lab_pin.sym} 420 900 0 0 {name=l80 sig_type=std_logic lab=avdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 900 0 0 {name=MNC1
w=32e-6
l=1e-6
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l81 sig_type=std_logic lab=fold_left}
C {devices/lab_pin.sym} 780 900 0 0 {name=l82 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 820 930 0 0 {name=l83 sig_type=std_logic lab=sink_left}
C {devices/lab_pin.sym} 820 900 0 0 {name=l84 sig_type=std_logic lab=vss}
T {wide for a low Vdsat, since MNS and MNC2 share only VGS of MNO} 840 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 900 0 0 {name=MNC2
w=32e-6
l=1e-6
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l85 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l86 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l87 sig_type=std_logic lab=sink_right}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 900 0 0 {name=MNS1
w=30e-6
l=6e-6
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l89 sig_type=std_logic lab=sink_left}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l90 sig_type=std_logic lab=fold_left}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l92 sig_type=std_logic lab=vss}
T {40 uA at W/L 5 for low gm, L 6 um for flicker, short of a slow mirror pole on fold_left} 1640 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 900 0 0 {name=MNS2
w=30e-6
l=6e-6
ng=6
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l93 sig_type=std_logic lab=sink_right}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l94 sig_type=std_logic lab=fold_left}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MPAB
w=8e-6
l=1e-6
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l97 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l98 sig_type=std_logic lab=vabp}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l99 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l100 sig_type=std_logic lab=avdd}
T {floating class AB pair, 20 uA each} 40 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=MNAB
w=4e-6
l=1e-6
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l101 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l102 sig_type=std_logic lab=vabn}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l103 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1200 0 0 {name=MPO
w=104e-6
l=1e-6
ng=26
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l105 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l106 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l107 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l108 sig_type=std_logic lab=avdd}
T {26 units of MPB4, 240 uA quiescent. L 1 um raises VSG to 1.0 V, the headroom of MPF and MPC2 at ff_hot} 840 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1200 0 0 {name=MNO
w=52e-6
l=1e-6
ng=26
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l109 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l110 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l112 sig_type=std_logic lab=vss}
T {26 units of MNB6. L 1 um raises VGS to 0.9 V for the sinks and MNC2} 1240 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1200 0 0 {name=CCP
model=cap_cmim
w=73e-6
l=73e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 1600 1170 0 0 {name=l113 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1600 1230 0 0 {name=l114 sig_type=std_logic lab=cor_n}
T {Ahuja Miller into the folding node, 8 pF with CCN for 6 MHz at gm1 0.63 mS} 1640 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1200 0 0 {name=CCN
model=cap_cmim
w=73e-6
l=73e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 2000 1170 0 0 {name=l115 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2000 1230 0 0 {name=l116 sig_type=std_logic lab=sink_right}
T {Ahuja Miller into the NMOS cascode source, 8 pF} 2040 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=RDN
w=1e-6
l=7.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l117 sig_type=std_logic lab=damp_n}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l118 sig_type=std_logic lab=vss}
T {2 kOhm damps the Miller capacitors' local loop around the output stage near 45 MHz. Placed on the vss side of CDN, since on the gate_n side its DC-floating node failed the macro's operating point} 40 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 1500 0 0 {name=CDN
model=cap_cmim
w=44e-6
l=44e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 400 1470 0 0 {name=l119 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 400 1530 0 0 {name=l120 sig_type=std_logic lab=damp_n}
T {2.9 pF, so RDN loads gate_n only above 30 MHz} 440 1540 0 0 0.2 0.2 {}
T {WIRE LOADS
Floorplan estimate of 260 um by 155 um: CCP, CCN and CDN along the bottom edge, the output stage and
class-AB bias at the bottom right, the input pair (common centroid, four rows) at the top left, MPF1 and
MPF2 interdigitated at the top centre, the cascodes, sinks and bias column at the right edge. inp, inn,
cor_p and cor_n leave at the top edge and out at the right. Nets over 50 um get 0.1 fF/um.} 0 1680 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1900 0 0 {name=wire_out
model=cparasitic
C=19f
spiceprefix=X}
C {devices/lab_pin.sym} 0 1870 0 0 {name=lw1 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 0 1930 0 0 {name=lw2 sig_type=std_logic lab=vss}
T {190 um: output stage across CCN to CCP, and the pin} 40 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 1900 0 0 {name=wire_cor_n
model=cparasitic
C=22f
spiceprefix=X}
C {devices/lab_pin.sym} 400 1870 0 0 {name=lw3 sig_type=std_logic lab=cor_n}
C {devices/lab_pin.sym} 400 1930 0 0 {name=lw4 sig_type=std_logic lab=vss}
T {220 um: pair drain, MPF2, MPC2, CCP and the pin} 440 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1900 0 0 {name=wire_cor_p
model=cparasitic
C=18f
spiceprefix=X}
C {devices/lab_pin.sym} 800 1870 0 0 {name=lw5 sig_type=std_logic lab=cor_p}
C {devices/lab_pin.sym} 800 1930 0 0 {name=lw6 sig_type=std_logic lab=vss}
T {180 um: pair drain, MPF1, MPC1 and the pin} 840 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1900 0 0 {name=wire_vbp
model=cparasitic
C=15f
spiceprefix=X}
C {devices/lab_pin.sym} 1200 1870 0 0 {name=lw7 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1200 1930 0 0 {name=lw8 sig_type=std_logic lab=vss}
T {150 um: MPB1 to the gates of MPF1, MPF2, MPB3 and MPB6} 1240 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1900 0 0 {name=wire_inp
model=cparasitic
C=12f
spiceprefix=X}
C {devices/lab_pin.sym} 1600 1870 0 0 {name=lw9 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1600 1930 0 0 {name=lw10 sig_type=std_logic lab=vss}
T {120 um: pin and gate straps of the four pair rows} 1640 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1900 0 0 {name=wire_inn
model=cparasitic
C=12f
spiceprefix=X}
C {devices/lab_pin.sym} 2000 1870 0 0 {name=lw11 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2000 1930 0 0 {name=lw12 sig_type=std_logic lab=vss}
T {120 um: pin and gate straps of the four pair rows} 2040 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1900 0 0 {name=wire_gate_n
model=cparasitic
C=12f
spiceprefix=X}
C {devices/lab_pin.sym} 2400 1870 0 0 {name=lw13 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 2400 1930 0 0 {name=lw14 sig_type=std_logic lab=vss}
T {120 um: MNC2, the class-AB pair, MNO and CDN} 2440 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2200 0 0 {name=wire_ib
model=cparasitic
C=12f
spiceprefix=X}
C {devices/lab_pin.sym} 0 2170 0 0 {name=lw15 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 0 2230 0 0 {name=lw16 sig_type=std_logic lab=vss}
T {120 um: pin, bias column and MNT} 40 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 2200 0 0 {name=wire_sink_right
model=cparasitic
C=9f
spiceprefix=X}
C {devices/lab_pin.sym} 400 2170 0 0 {name=lw17 sig_type=std_logic lab=sink_right}
C {devices/lab_pin.sym} 400 2230 0 0 {name=lw18 sig_type=std_logic lab=vss}
T {90 um: MNC2 and MNS2 to CCN} 440 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 2200 0 0 {name=wire_gate_p
model=cparasitic
C=9f
spiceprefix=X}
C {devices/lab_pin.sym} 800 2170 0 0 {name=lw19 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 800 2230 0 0 {name=lw20 sig_type=std_logic lab=vss}
T {90 um: MPC2, the class-AB pair and MPO} 840 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 2200 0 0 {name=wire_tail
model=cparasitic
C=8f
spiceprefix=X}
C {devices/lab_pin.sym} 1200 2170 0 0 {name=lw21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1200 2230 0 0 {name=lw22 sig_type=std_logic lab=vss}
T {80 um: MNT to the pair's sources} 1240 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 2200 0 0 {name=wire_vcp
model=cparasitic
C=6f
spiceprefix=X}
C {devices/lab_pin.sym} 1600 2170 0 0 {name=lw23 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1600 2230 0 0 {name=lw24 sig_type=std_logic lab=vss}
T {60 um: MPB2 to MPC1 and MPC2} 1640 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 2200 0 0 {name=wire_vcn
model=cparasitic
C=6f
spiceprefix=X}
C {devices/lab_pin.sym} 2000 2170 0 0 {name=lw25 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 2000 2230 0 0 {name=lw26 sig_type=std_logic lab=vss}
T {60 um: MNB3 to MNC1 and MNC2} 2040 2240 0 0 0.2 0.2 {}
