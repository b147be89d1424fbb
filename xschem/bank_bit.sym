v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname cap_w=@cap_w cap_l=@cap_l switch_w=@switch_w fingers=@fingers units=@units gate_l=@gate_l top_l=@top_l mid_l=@mid_l plates=@plates"
template="name=x1 cap_w=10u cap_l=10u switch_w=20u fingers=4 units=1 gate_l=15u top_l=13u mid_l=20u plates=1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 60 -50 60 50 {}
L 4 60 50 -60 50 {}
L 4 -60 50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=rf dir=inout}
T {rf} -55 -37 0 0 0.2 0.2 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=g dir=inout}
T {g} -55 -17 0 0 0.2 0.2 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=c dir=inout}
T {c} -55 3 0 0 0.2 0.2 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vss dir=inout}
T {vss} -55 23 0 0 0.2 0.2 {}
T {@symname} 0 -45 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 -65 0 0 0.2 0.2 {}
T {Ct @cap_w x @cap_l x @plates} 0 -15 0 0 0.15 0.15 {}
T {sw @switch_w ng @fingers x @units} 0 5 0 0 0.15 0.15 {}
