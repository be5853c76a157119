v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -20 60 320 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=avdd dir=inout}
L 4 -80 0 -60 0 {}
T {avdd} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
L 4 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=in_p dir=in}
L 4 -80 40 -60 40 {}
T {in_p} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=in_n dir=in}
L 4 -80 60 -60 60 {}
T {in_n} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=out_p dir=out}
L 4 -80 80 -60 80 {}
T {out_p} -55 74 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=out_n dir=out}
L 4 -80 100 -60 100 {}
T {out_n} -55 94 0 0 0.2 0.2 {}
B 5 -82.5 117.5 -77.5 122.5 {name=ib dir=in}
L 4 -80 120 -60 120 {}
T {ib} -55 114 0 0 0.2 0.2 {}
B 5 -82.5 137.5 -77.5 142.5 {name=t3 dir=in}
L 4 -80 140 -60 140 {}
T {t3} -55 134 0 0 0.2 0.2 {}
B 5 -82.5 157.5 -77.5 162.5 {name=t2 dir=in}
L 4 -80 160 -60 160 {}
T {t2} -55 154 0 0 0.2 0.2 {}
B 5 -82.5 177.5 -77.5 182.5 {name=t1 dir=in}
L 4 -80 180 -60 180 {}
T {t1} -55 174 0 0 0.2 0.2 {}
B 5 -82.5 197.5 -77.5 202.5 {name=t0 dir=in}
L 4 -80 200 -60 200 {}
T {t0} -55 194 0 0 0.2 0.2 {}
B 5 -82.5 217.5 -77.5 222.5 {name=tb3 dir=in}
L 4 -80 220 -60 220 {}
T {tb3} -55 214 0 0 0.2 0.2 {}
B 5 -82.5 237.5 -77.5 242.5 {name=tb2 dir=in}
L 4 -80 240 -60 240 {}
T {tb2} -55 234 0 0 0.2 0.2 {}
B 5 -82.5 257.5 -77.5 262.5 {name=tb1 dir=in}
L 4 -80 260 -60 260 {}
T {tb1} -55 254 0 0 0.2 0.2 {}
B 5 -82.5 277.5 -77.5 282.5 {name=tb0 dir=in}
L 4 -80 280 -60 280 {}
T {tb0} -55 274 0 0 0.2 0.2 {}
B 5 -82.5 297.5 -77.5 302.5 {name=cmfb dir=out}
L 4 -80 300 -60 300 {}
T {cmfb} -55 294 0 0 0.2 0.2 {}
T {@symname} -40 325 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
