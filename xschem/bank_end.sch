v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=rf}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=g0}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=g1}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=g2}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=g3}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=g4}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=g5}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=g6}
C {iopin.sym} -600 -160 0 0 {name=p9 lab=g7}
C {iopin.sym} -600 -130 0 0 {name=p10 lab=c0}
C {iopin.sym} -600 -100 0 0 {name=p11 lab=c1}
C {iopin.sym} -600 -70 0 0 {name=p12 lab=c2}
C {iopin.sym} -600 -40 0 0 {name=p13 lab=c3}
C {iopin.sym} -600 -10 0 0 {name=p14 lab=c4}
C {iopin.sym} -600 20 0 0 {name=p15 lab=c5}
C {iopin.sym} -600 50 0 0 {name=p16 lab=c6}
C {iopin.sym} -600 80 0 0 {name=p17 lab=c7}
C {iopin.sym} -600 110 0 0 {name=p18 lab=vss}
C {bank_bit.sym} 0 0 0 0 {name=xbit0
cap_w=2.01u
cap_l=2.01u
switch_w=3.34u
fingers=2
units=1
gate_l=15u
top_l=13u
mid_l=20u}
C {lab_pin.sym} -80 -30 0 0 {name=l1 sig_type=std_logic lab=rf}
C {lab_pin.sym} -80 -10 0 0 {name=l2 sig_type=std_logic lab=g0}
C {lab_pin.sym} -80 10 0 0 {name=l3 sig_type=std_logic lab=c0}
C {lab_pin.sym} -80 30 0 0 {name=l4 sig_type=std_logic lab=vss}
T {Step 3.95 fF, Ct from simulation.\nWidth set by Q 16, the fixed\nparasitics cap Con/Coff at 3.3.} -60 70 0 0 0.18 0.18 {}
C {bank_bit.sym} 200 0 0 0 {name=xbit1
cap_w=2.73u
cap_l=2.73u
switch_w=6.08u
fingers=2
units=1
gate_l=15u
top_l=13u
mid_l=20u}
C {lab_pin.sym} 120 -30 0 0 {name=l5 sig_type=std_logic lab=rf}
C {lab_pin.sym} 120 -10 0 0 {name=l6 sig_type=std_logic lab=g1}
C {lab_pin.sym} 120 10 0 0 {name=l7 sig_type=std_logic lab=c1}
C {lab_pin.sym} 120 30 0 0 {name=l8 sig_type=std_logic lab=vss}
T {Step 7.9 fF, Ct from simulation.\nWidth set by Q 16, the fixed\nparasitics cap Con/Coff at 4.3.} 140 70 0 0 0.18 0.18 {}
C {bank_bit.sym} 400 0 0 0 {name=xbit2
cap_w=3.805u
cap_l=3.805u
switch_w=11.58u
fingers=2
units=1
gate_l=15u
top_l=13u
mid_l=20u}
C {lab_pin.sym} 320 -30 0 0 {name=l9 sig_type=std_logic lab=rf}
C {lab_pin.sym} 320 -10 0 0 {name=l10 sig_type=std_logic lab=g2}
C {lab_pin.sym} 320 10 0 0 {name=l11 sig_type=std_logic lab=c2}
C {lab_pin.sym} 320 30 0 0 {name=l12 sig_type=std_logic lab=vss}
T {Step 15.8 fF, Ct from simulation.\nWidth set by Q 16, the fixed\nparasitics cap Con/Coff at 5.0.} 340 70 0 0 0.18 0.18 {}
C {bank_bit.sym} 600 0 0 0 {name=xbit3
cap_w=5.35u
cap_l=5.35u
switch_w=24u
fingers=4
units=1
gate_l=15u
top_l=13u
mid_l=20u}
C {lab_pin.sym} 520 -30 0 0 {name=l13 sig_type=std_logic lab=rf}
C {lab_pin.sym} 520 -10 0 0 {name=l14 sig_type=std_logic lab=g3}
C {lab_pin.sym} 520 10 0 0 {name=l15 sig_type=std_logic lab=c3}
C {lab_pin.sym} 520 30 0 0 {name=l16 sig_type=std_logic lab=vss}
T {Step 31.6 fF, Ct from simulation.\nWidth for Con/Coff 5.4.} 540 70 0 0 0.18 0.18 {}
C {bank_bit.sym} 800 0 0 0 {name=xbit4
cap_w=7.93u
cap_l=7.93u
switch_w=17u
fingers=4
units=3
gate_l=15u
top_l=13u
mid_l=20u}
C {lab_pin.sym} 720 -30 0 0 {name=l17 sig_type=std_logic lab=rf}
C {lab_pin.sym} 720 -10 0 0 {name=l18 sig_type=std_logic lab=g4}
C {lab_pin.sym} 720 10 0 0 {name=l19 sig_type=std_logic lab=c4}
C {lab_pin.sym} 720 30 0 0 {name=l20 sig_type=std_logic lab=vss}
T {Step 63.2 fF, Ct from simulation.\nWidth for Con/Coff 5.4.} 740 70 0 0 0.18 0.18 {}
C {bank_bit.sym} 1000 0 0 0 {name=xbit5
cap_w=10.76u
cap_l=10.76u
switch_w=19.9u
fingers=4
units=5
gate_l=15u
top_l=13u
mid_l=20u}
C {lab_pin.sym} 920 -30 0 0 {name=l21 sig_type=std_logic lab=rf}
C {lab_pin.sym} 920 -10 0 0 {name=l22 sig_type=std_logic lab=g5}
C {lab_pin.sym} 920 10 0 0 {name=l23 sig_type=std_logic lab=c5}
C {lab_pin.sym} 920 30 0 0 {name=l24 sig_type=std_logic lab=vss}
T {Step 120.475 fF, Ct from simulation.\nWidth for Con/Coff 5.4.\nMIM cut for 1.5 LSB of carry\noverlap at slow_hot, extracted.} 940 70 0 0 0.18 0.18 {}
C {bank_bit.sym} 1200 0 0 0 {name=xbit6
cap_w=15.17u
cap_l=15.17u
switch_w=20.14u
fingers=4
units=10
gate_l=7.5u
top_l=13u
mid_l=20u}
C {lab_pin.sym} 1120 -30 0 0 {name=l25 sig_type=std_logic lab=rf}
C {lab_pin.sym} 1120 -10 0 0 {name=l26 sig_type=std_logic lab=g6}
C {lab_pin.sym} 1120 10 0 0 {name=l27 sig_type=std_logic lab=c6}
C {lab_pin.sym} 1120 30 0 0 {name=l28 sig_type=std_logic lab=vss}
T {Step 240.95 fF, Ct from simulation.\nWidth for Con/Coff 5.4.\nResistors on gate\nshortened for settling.\nMIM cut for 1.5 LSB of carry\noverlap at slow_hot, extracted.} 1140 70 0 0 0.18 0.18 {}
C {bank_bit.sym} 1400 0 0 0 {name=xbit7
cap_w=21.28u
cap_l=21.28u
switch_w=20.24u
fingers=4
units=20
gate_l=3.7u
top_l=12.05u
mid_l=20u}
C {lab_pin.sym} 1320 -30 0 0 {name=l29 sig_type=std_logic lab=rf}
C {lab_pin.sym} 1320 -10 0 0 {name=l30 sig_type=std_logic lab=g7}
C {lab_pin.sym} 1320 10 0 0 {name=l31 sig_type=std_logic lab=c7}
C {lab_pin.sym} 1320 30 0 0 {name=l32 sig_type=std_logic lab=vss}
T {Step 481.9 fF, Ct from simulation.\nWidth for Con/Coff 5.4.\nResistors on gate, top\nshortened for settling.\nMIM cut for 1.5 LSB of carry\noverlap at slow_hot, extracted.} 1340 70 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1700 0 0 0 {name=C1
model=cap_cmim
w=7.09u
l=7.09u
m=1
spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 30 0 0 {name=l34 sig_type=std_logic lab=rf}
T {Fixed cap, Metal5 plate on rf as in the bits.\nCut by 130 fF from the schematic budget for the\nrf band and straps. Every bit MIM is enlarged 12 %,\nand those of bits 4 to 7 by 5 to 9 % more, because\nthe drawn switches add about 180 fF of Coff through\ntheir straps and the top-plate sheets under the\nvss plane about 65 fF more (bit bench, extracted\nwith wiring resistance)} 1730 60 0 0 0.18 0.18 {}
