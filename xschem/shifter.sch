v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 0 0 0 {name=MP1
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {inverse of d for MN5 and the channel line;
hv devices on vdd leak about a hundredth
of sg13_lv when hot, and their slower
edges cost nothing against the banks} 210 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 30 0 1 {name=l0 sig_type=std_logic lab=db}
C {lab_pin.sym} 80 0 0 0 {name=l1 sig_type=std_logic lab=d}
C {lab_pin.sym} 120 -30 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 0 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 120 0 0 {name=MN1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 90 0 1 {name=l4 sig_type=std_logic lab=db}
C {lab_pin.sym} 80 120 0 0 {name=l5 sig_type=std_logic lab=d}
C {lab_pin.sym} 120 150 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 120 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MP2
l=0.4u
w=10u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {taper of about 3} 810 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 30 0 1 {name=l8 sig_type=std_logic lab=cb}
C {lab_pin.sym} 680 0 0 0 {name=l9 sig_type=std_logic lab=db}
C {lab_pin.sym} 720 -30 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 0 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 120 0 0 {name=MN2
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 90 0 1 {name=l12 sig_type=std_logic lab=cb}
C {lab_pin.sym} 680 120 0 0 {name=l13 sig_type=std_logic lab=db}
C {lab_pin.sym} 720 150 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 120 0 1 {name=l15 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 0 0 0 {name=MP3
l=0.4u
w=40u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {channel line driver, near 700 ohm each way
at the slowest corner, which adds 6 times that
to a 25k bank resistor; hv devices on vdd
hardly conduct together, so the stage draws
almost no crowbar current} 1410 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 30 0 1 {name=l16 sig_type=std_logic lab=c}
C {lab_pin.sym} 1280 0 0 0 {name=l17 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1320 -30 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 0 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 120 0 0 {name=MN3
l=0.45u
w=16u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 90 0 1 {name=l20 sig_type=std_logic lab=c}
C {lab_pin.sym} 1280 120 0 0 {name=l21 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1320 150 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 120 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 500 0 0 {name=MP4
l=1u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {long and narrow so the pull-downs win;
the latch still flips at 0.35 of the
pull-down strength at slow_cold} 210 470 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 530 0 1 {name=l24 sig_type=std_logic lab=x}
C {lab_pin.sym} 80 500 0 0 {name=l25 sig_type=std_logic lab=xb}
C {lab_pin.sym} 120 470 0 1 {name=l26 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 120 500 0 1 {name=l27 sig_type=std_logic lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 500 0 0 {name=MP5
l=1u
w=3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {as MP4} 810 470 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 530 0 1 {name=l28 sig_type=std_logic lab=xb}
C {lab_pin.sym} 680 500 0 0 {name=l29 sig_type=std_logic lab=x}
C {lab_pin.sym} 720 470 0 1 {name=l30 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 720 500 0 1 {name=l31 sig_type=std_logic lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 660 0 0 {name=MN4
l=0.45u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {wide because the gate sees only 1.08 V
at ss and -40 C, near the hv threshold} 210 630 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 630 0 1 {name=l32 sig_type=std_logic lab=x}
C {lab_pin.sym} 80 660 0 0 {name=l33 sig_type=std_logic lab=d}
C {lab_pin.sym} 120 690 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 660 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 660 0 0 {name=MN5
l=0.45u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {as MN4} 810 630 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 630 0 1 {name=l36 sig_type=std_logic lab=xb}
C {lab_pin.sym} 680 660 0 0 {name=l37 sig_type=std_logic lab=db}
C {lab_pin.sym} 720 690 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 660 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 660 0 0 {name=MN11
l=8u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {keeps x low while both pull-downs are off,
so the first gate line stage draws no current;
weak, and off whenever a pull-down fights} 2010 630 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 630 0 1 {name=l40 sig_type=std_logic lab=x}
C {lab_pin.sym} 1880 660 0 0 {name=l41 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1920 690 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 660 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 500 0 0 {name=C1
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
T {power-on clear: with vdd absent the pull-downs
are off, and C1 and C2 hold xb up and x down
while vddh ramps, so g comes up high} 1410 470 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 470 0 0 {name=l44 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1300 530 0 0 {name=l45 sig_type=std_logic lab=xb}
C {sg13g2_pr/cap_cmim.sym} 1300 680 0 0 {name=C2
model=cap_cmim
w=5u
l=5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1300 650 0 0 {name=l46 sig_type=std_logic lab=x}
C {lab_pin.sym} 1300 710 0 0 {name=l47 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1000 0 0 {name=MP6
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {small load on the latch} 210 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 1030 0 1 {name=l48 sig_type=std_logic lab=y1}
C {lab_pin.sym} 80 1000 0 0 {name=l49 sig_type=std_logic lab=x}
C {lab_pin.sym} 120 970 0 1 {name=l50 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 120 1000 0 1 {name=l51 sig_type=std_logic lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1120 0 0 {name=MN6
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 1090 0 1 {name=l52 sig_type=std_logic lab=y1}
C {lab_pin.sym} 80 1120 0 0 {name=l53 sig_type=std_logic lab=x}
C {lab_pin.sym} 120 1150 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1120 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1000 0 0 {name=MP7
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {break-before-make: pull_up falls only
once down_off is high, that is once
MN10 is off} 810 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 1030 0 1 {name=l56 sig_type=std_logic lab=pull_up}
C {lab_pin.sym} 680 1000 0 0 {name=l57 sig_type=std_logic lab=y1}
C {lab_pin.sym} 720 970 0 1 {name=l58 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 720 1000 0 1 {name=l59 sig_type=std_logic lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1120 0 0 {name=MP8
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 1150 0 1 {name=l60 sig_type=std_logic lab=pull_up}
C {lab_pin.sym} 680 1120 0 0 {name=l61 sig_type=std_logic lab=down_off}
C {lab_pin.sym} 720 1090 0 1 {name=l62 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 720 1120 0 1 {name=l63 sig_type=std_logic lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1240 0 0 {name=MN7
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {narrow, so MP10 turns on over 0.5 to
1 ns and the line current rises gently} 810 1210 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 1210 0 1 {name=l64 sig_type=std_logic lab=pull_up}
C {lab_pin.sym} 680 1240 0 0 {name=l65 sig_type=std_logic lab=down_off}
C {lab_pin.sym} 720 1270 0 1 {name=l66 sig_type=std_logic lab=pull_up_stack}
C {lab_pin.sym} 720 1240 0 1 {name=l67 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1360 0 0 {name=MN8
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 1330 0 1 {name=l68 sig_type=std_logic lab=pull_up_stack}
C {lab_pin.sym} 680 1360 0 0 {name=l69 sig_type=std_logic lab=y1}
C {lab_pin.sym} 720 1390 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1360 0 1 {name=l71 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1000 0 0 {name=MP9
l=0.4u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {break-before-make: pull_down rises
only once up_on is low, that is once
MP10 is off; narrow, so MN10 turns
on gently} 1410 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 1030 0 1 {name=l72 sig_type=std_logic lab=pull_down_stack}
C {lab_pin.sym} 1280 1000 0 0 {name=l73 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1320 970 0 1 {name=l74 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1320 1000 0 1 {name=l75 sig_type=std_logic lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1120 0 0 {name=MP12
l=0.4u
w=1.5u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 1150 0 1 {name=l76 sig_type=std_logic lab=pull_down}
C {lab_pin.sym} 1280 1120 0 0 {name=l77 sig_type=std_logic lab=up_on}
C {lab_pin.sym} 1320 1090 0 1 {name=l78 sig_type=std_logic lab=pull_down_stack}
C {lab_pin.sym} 1320 1120 0 1 {name=l79 sig_type=std_logic lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1240 0 0 {name=MN9
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 1210 0 1 {name=l80 sig_type=std_logic lab=pull_down}
C {lab_pin.sym} 1280 1240 0 0 {name=l81 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1320 1270 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1240 0 1 {name=l83 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1360 0 0 {name=MN12
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 1330 0 1 {name=l84 sig_type=std_logic lab=pull_down}
C {lab_pin.sym} 1280 1360 0 0 {name=l85 sig_type=std_logic lab=up_on}
C {lab_pin.sym} 1320 1390 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1360 0 1 {name=l87 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 1000 0 0 {name=MP13
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {up_on falls only once pull_up is
near vddh: strong pull-up, weak
long pull-down} 2010 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 1030 0 1 {name=l88 sig_type=std_logic lab=up_on}
C {lab_pin.sym} 1880 1000 0 0 {name=l89 sig_type=std_logic lab=pull_up}
C {lab_pin.sym} 1920 970 0 1 {name=l90 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1920 1000 0 1 {name=l91 sig_type=std_logic lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1120 0 0 {name=MN13
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 1090 0 1 {name=l92 sig_type=std_logic lab=up_on}
C {lab_pin.sym} 1880 1120 0 0 {name=l93 sig_type=std_logic lab=pull_up}
C {lab_pin.sym} 1920 1150 0 1 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 1120 0 1 {name=l95 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 1300 0 0 {name=MP14
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {down_off rises only once pull_down
is near vss: weak long pull-up,
strong pull-down} 2010 1270 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 1330 0 1 {name=l96 sig_type=std_logic lab=down_off}
C {lab_pin.sym} 1880 1300 0 0 {name=l97 sig_type=std_logic lab=pull_down}
C {lab_pin.sym} 1920 1270 0 1 {name=l98 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1920 1300 0 1 {name=l99 sig_type=std_logic lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1420 0 0 {name=MN14
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 1390 0 1 {name=l100 sig_type=std_logic lab=down_off}
C {lab_pin.sym} 1880 1420 0 0 {name=l101 sig_type=std_logic lab=pull_down}
C {lab_pin.sym} 1920 1450 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 1420 0 1 {name=l103 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 1000 0 0 {name=MP10
l=0.4u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {gate line driver, near 450 ohm up and
400 ohm down at slow_hot, which adds
6 times that to a 20k bank resistor} 2610 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 1030 0 1 {name=l104 sig_type=std_logic lab=g}
C {lab_pin.sym} 2480 1000 0 0 {name=l105 sig_type=std_logic lab=pull_up}
C {lab_pin.sym} 2520 970 0 1 {name=l106 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 2520 1000 0 1 {name=l107 sig_type=std_logic lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 1120 0 0 {name=MN10
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 1090 0 1 {name=l108 sig_type=std_logic lab=g}
C {lab_pin.sym} 2480 1120 0 0 {name=l109 sig_type=std_logic lab=pull_down}
C {lab_pin.sym} 2520 1150 0 1 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 1120 0 1 {name=l111 sig_type=std_logic lab=vss}
C {ipin.sym} -300 0 0 0 {name=p1 lab=d}
C {opin.sym} -300 40 0 0 {name=p2 lab=g}
C {opin.sym} -300 80 0 0 {name=p3 lab=c}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vddh}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vss}
T {Level shifter and line driver} -300 -200 0 0 0.5 0.5 {}
T {Channel line, vdd} 100 -110 0 0 0.3 0.3 {}
T {Latch and power-on clear, vddh} 100 390 0 0 0.3 0.3 {}
T {Gate line, vddh} 100 890 0 0 0.3 0.3 {}
