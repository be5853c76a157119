v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=dvdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=avdd}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=vss}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=in}
C {devices/opin.sym} -400 -40 0 0 {name=p5 lab=out}
C {devices/opin.sym} -400 0 0 0 {name=p6 lab=out_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPI
w=2e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=dvdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=dvdd}
T {complement of in at dvdd, twice MNI} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MNI
w=1e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {drives only MN2} 440 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN1
w=4e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 sig_type=std_logic lab=latch_b}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {overpowers MP1 with 1.08 V on its gate at -40 C} 840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN2
w=4e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=latch}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {as MN1} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MP1
w=0.6e-6
l=1e-6
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l17 sig_type=std_logic lab=latch_b}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=latch}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l19 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=avdd}
T {weak latch load, l=1u} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MP2
w=0.6e-6
l=1e-6
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l21 sig_type=std_logic lab=latch}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=latch_b}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l23 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=avdd}
T {as MP1} 2040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MP3
w=2e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l25 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 sig_type=std_logic lab=latch}
C {devices/lab_pin.sym} 20 270 0 0 {name=l27 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 sig_type=std_logic lab=avdd}
T {small load on the latch; both outputs start here} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MN3
w=1e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l29 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 380 300 0 0 {name=l30 sig_type=std_logic lab=latch}
C {devices/lab_pin.sym} 420 330 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 300 0 0 {name=l32 sig_type=std_logic lab=vss}
T {half of MP3} 440 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 300 0 0 {name=MP4
w=6e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 0 {name=l33 sig_type=std_logic lab=drive_b}
C {devices/lab_pin.sym} 780 300 0 0 {name=l34 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 820 270 0 0 {name=l35 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 820 300 0 0 {name=l36 sig_type=std_logic lab=avdd}
T {fast, so out_b trails out by little} 840 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MN4
w=3e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l37 sig_type=std_logic lab=drive_b}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l40 sig_type=std_logic lab=vss}
T {half of MP4} 1240 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=MP5
w=8e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l41 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l42 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l43 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l44 sig_type=std_logic lab=avdd}
T {100 fF load, rise matched to the fall of MN5} 1640 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=MN5
w=3e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l45 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l46 sig_type=std_logic lab=drive}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l48 sig_type=std_logic lab=vss}
T {100 fF load, about 1 ns edges} 2040 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MP6
w=8e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l49 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 sig_type=std_logic lab=drive_b}
C {devices/lab_pin.sym} 20 570 0 0 {name=l51 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 20 600 0 0 {name=l52 sig_type=std_logic lab=avdd}
T {as MP5} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=MN6
w=3e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 0 {name=l53 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 380 600 0 0 {name=l54 sig_type=std_logic lab=drive_b}
C {devices/lab_pin.sym} 420 630 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l56 sig_type=std_logic lab=vss}
T {as MN5} 440 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=MP7
w=2e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 820 630 0 0 {name=l57 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 780 600 0 0 {name=l58 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 820 570 0 0 {name=l59 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 820 600 0 0 {name=l60 sig_type=std_logic lab=avdd}
T {cross-coupled pair, a quarter of the drivers, pulls the crossing to mid-rail} 840 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MN7
w=1e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l61 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l62 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l64 sig_type=std_logic lab=vss}
T {half of MP7} 1240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 600 0 0 {name=MP8
w=2e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l65 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l66 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l67 sig_type=std_logic lab=avdd}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l68 sig_type=std_logic lab=avdd}
T {as MP7} 1640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=MN8
w=1e-6
l=0.45e-6
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l69 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l70 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l72 sig_type=std_logic lab=vss}
T {as MN7} 2040 640 0 0 0.2 0.2 {}
