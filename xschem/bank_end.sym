v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -200 60 -200 {}
L 4 60 -200 60 200 {}
L 4 60 200 -60 200 {}
L 4 -60 200 -60 -200 {}
L 4 -80 -180 -60 -180 {}
B 5 -82.5 -182.5 -77.5 -177.5 {name=rf dir=inout}
T {rf} -55 -187 0 0 0.2 0.2 {}
L 4 -80 -160 -60 -160 {}
B 5 -82.5 -162.5 -77.5 -157.5 {name=g0 dir=inout}
T {g0} -55 -167 0 0 0.2 0.2 {}
L 4 -80 -140 -60 -140 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=g1 dir=inout}
T {g1} -55 -147 0 0 0.2 0.2 {}
L 4 -80 -120 -60 -120 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=g2 dir=inout}
T {g2} -55 -127 0 0 0.2 0.2 {}
L 4 -80 -100 -60 -100 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=g3 dir=inout}
T {g3} -55 -107 0 0 0.2 0.2 {}
L 4 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=g4 dir=inout}
T {g4} -55 -87 0 0 0.2 0.2 {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=g5 dir=inout}
T {g5} -55 -67 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=g6 dir=inout}
T {g6} -55 -47 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=g7 dir=inout}
T {g7} -55 -27 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=c0 dir=inout}
T {c0} -55 -7 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=c1 dir=inout}
T {c1} -55 13 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=c2 dir=inout}
T {c2} -55 33 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=c3 dir=inout}
T {c3} -55 53 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=c4 dir=inout}
T {c4} -55 73 0 0 0.2 0.2 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=c5 dir=inout}
T {c5} -55 93 0 0 0.2 0.2 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=c6 dir=inout}
T {c6} -55 113 0 0 0.2 0.2 {}
L 4 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=c7 dir=inout}
T {c7} -55 133 0 0 0.2 0.2 {}
L 4 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=vss dir=inout}
T {vss} -55 153 0 0 0.2 0.2 {}
T {@symname} 0 -220 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 -215 0 0 0.2 0.2 {}
