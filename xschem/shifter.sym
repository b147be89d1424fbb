v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -20 -80 -20 -60 {}
L 4 20 -80 20 -60 {}
L 4 0 60 0 80 {}
L 4 60 40 80 40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=d dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=g dir=out}
B 5 77.5 17.5 82.5 22.5 {name=c dir=out}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vdd dir=inout}
B 5 17.5 -82.5 22.5 -77.5 {name=vddh dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=gr dir=out}
T {d} -55 -27 0 0 0.2 0.2 {}
T {g} 55 -27 0 1 0.2 0.2 {}
T {c} 55 13 0 1 0.2 0.2 {}
T {gr} 55 33 0 1 0.2 0.2 {}
T {vdd} -25 -55 0 1 0.2 0.2 {}
T {vddh} 25 -55 0 0 0.2 0.2 {}
T {vss} 5 40 0 0 0.2 0.2 {}
T {@symname} 0 -5 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 -75 0 0 0.2 0.2 {}
