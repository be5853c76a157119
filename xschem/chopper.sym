v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 160 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=avdd dir=inout}
L 4 -80 0 -60 0 {}
T {avdd} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
L 4 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=a_p dir=inout}
L 4 -80 40 -60 40 {}
T {a_p} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=a_n dir=inout}
L 4 -80 60 -60 60 {}
T {a_n} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=b_p dir=inout}
L 4 -80 80 -60 80 {}
T {b_p} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=b_n dir=inout}
L 4 -80 100 -60 100 {}
T {b_n} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=ph dir=in}
L 4 -80 120 -60 120 {}
T {ph} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=ph_b dir=in}
L 4 -80 140 -60 140 {}
T {ph_b} -55 134 0 0 0.2 0.2 {}
T {@symname} -40 165 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
