v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=rf}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=g}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=c}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 -250 0 0 {name=C1
model=cap_cmim
w=\{cap_w\}
l=\{cap_l\}
m=\{plates\}
spiceprefix=X}
C {lab_pin.sym} 0 -280 0 0 {name=l1 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 -220 0 0 {name=l2 sig_type=std_logic lab=rf}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=M1
l=0.45u
w=\{switch_w\}
ng=\{fingers\}
m=\{units\}
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l3 sig_type=std_logic lab=top}
C {lab_pin.sym} -20 -100 0 0 {name=l4 sig_type=std_logic lab=gate_upper}
C {lab_pin.sym} 20 -70 0 0 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 -100 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 50 0 0 {name=M2
l=0.45u
w=\{switch_w\}
ng=\{fingers\}
m=\{units\}
model=sg13_hv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 20 0 0 {name=l7 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 50 0 0 {name=l8 sig_type=std_logic lab=gate_lower}
C {lab_pin.sym} 20 80 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 50 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 300 -100 0 0 {name=R1
w=0.5e-6
l=\{gate_l\}
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 300 -130 0 0 {name=l11 sig_type=std_logic lab=g}
C {lab_pin.sym} 300 -70 0 0 {name=l12 sig_type=std_logic lab=gate_upper}
C {sg13g2_pr/rhigh.sym} 400 -100 0 0 {name=R2
w=0.5e-6
l=\{gate_l\}
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 400 -130 0 0 {name=l13 sig_type=std_logic lab=g}
C {lab_pin.sym} 400 -70 0 0 {name=l14 sig_type=std_logic lab=gate_lower}
C {sg13g2_pr/rhigh.sym} 500 -100 0 0 {name=R3
w=0.5e-6
l=\{top_l\}
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 500 -130 0 0 {name=l15 sig_type=std_logic lab=c}
C {lab_pin.sym} 500 -70 0 0 {name=l16 sig_type=std_logic lab=top}
C {sg13g2_pr/rhigh.sym} 600 -100 0 0 {name=R4
w=0.5e-6
l=\{mid_l\}
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 600 -130 0 0 {name=l17 sig_type=std_logic lab=c}
C {lab_pin.sym} 600 -70 0 0 {name=l18 sig_type=std_logic lab=mid}
T {Ct, rf on the bottom plate (Metal5, c1), so that its\nsubstrate capacitance adds to the fixed part, not to Coff} 60 -300 0 0 0.25 0.25 {}
T {Series stack, L 0.45u. Each device is units of a few 5 um fingers.\nThe kit model gives one device the bulk resistance of a single finger,\nso a wide device with many fingers models a lossy off state.} 60 -20 0 0 0.25 0.25 {}
T {Bias resistors, rhigh w 0.5u, b 0. Lengths give gate nodes near 12 ns\nand channel nodes near 30 ns, capped at 15u (gate), 13u (top) and\n20u (mid) because a longer resistor adds enough capacitance to\nlower Con/Coff of the small bits.} 300 -20 0 0 0.25 0.25 {}
