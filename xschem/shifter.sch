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
T {inverse of d for MN5;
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
C {lab_pin.sym} 680 0 0 0 {name=l9 sig_type=std_logic lab=gb}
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
C {lab_pin.sym} 680 120 0 0 {name=l13 sig_type=std_logic lab=gb}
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
T {y1 high while the bit is on; small load on the latch} 210 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 120 1030 0 1 {name=l201 sig_type=std_logic lab=y1}
C {lab_pin.sym} 80 1000 0 0 {name=l202 sig_type=std_logic lab=x}
C {lab_pin.sym} 120 970 0 1 {name=l203 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 120 1000 0 1 {name=l204 sig_type=std_logic lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1120 0 0 {name=MN6
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 1090 0 1 {name=l205 sig_type=std_logic lab=y1}
C {lab_pin.sym} 80 1120 0 0 {name=l206 sig_type=std_logic lab=x}
C {lab_pin.sym} 120 1150 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1120 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1000 0 0 {name=MP16
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {z, the inverse of y1, drives the replica} 810 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 1030 0 1 {name=l209 sig_type=std_logic lab=z}
C {lab_pin.sym} 680 1000 0 0 {name=l210 sig_type=std_logic lab=y1}
C {lab_pin.sym} 720 970 0 1 {name=l211 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 720 1000 0 1 {name=l212 sig_type=std_logic lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1120 0 0 {name=MN16
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 1090 0 1 {name=l213 sig_type=std_logic lab=z}
C {lab_pin.sym} 680 1120 0 0 {name=l214 sig_type=std_logic lab=y1}
C {lab_pin.sym} 720 1150 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1120 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1300 1000 0 0 {name=Rrep
w=0.5e-6
l=8u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1}
T {Replica of a bank gate falling from vddh: rhigh
into the hv gate of Mrep, as the
bank's gate resistors feed the switches' gates.
The length sets when the turn-on edge starts:
when rep passes below an hv threshold} 1410 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 970 0 0 {name=l217 sig_type=std_logic lab=z}
C {lab_pin.sym} 1300 1030 0 0 {name=l218 sig_type=std_logic lab=rep}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1240 0 0 {name=Mrep
l=3.4u
w=10u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {MOS capacitor, about 170 fF: the same gate
capacitance against voltage as the switches} 1410 1210 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 1210 0 1 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 1240 0 0 {name=l220 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1320 1270 0 1 {name=l221 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1240 0 1 {name=l222 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1120 0 0 {name=MN14
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {hv threshold detector, the switches' own device:
holds on_ok low until rep falls below threshold} 2010 1090 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 1090 0 1 {name=l223 sig_type=std_logic lab=on_ok}
C {lab_pin.sym} 1880 1120 0 0 {name=l224 sig_type=std_logic lab=rep}
C {lab_pin.sym} 1920 1150 0 1 {name=l225 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 1120 0 1 {name=l226 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 1000 0 0 {name=MP14
l=2u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {weak, so on_ok rises only once MN14 is off;
off while the bit is off, so no static current} 2010 970 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 1030 0 1 {name=l227 sig_type=std_logic lab=on_ok}
C {lab_pin.sym} 1880 1000 0 0 {name=l228 sig_type=std_logic lab=z}
C {lab_pin.sym} 1920 970 0 1 {name=l229 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1920 1000 0 1 {name=l230 sig_type=std_logic lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1400 0 0 {name=MP7
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {pull_up = nand(y1, on_ok): low only after
the replica delay; high at once on turn-off} 810 1370 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 1430 0 1 {name=l231 sig_type=std_logic lab=pull_up}
C {lab_pin.sym} 680 1400 0 0 {name=l232 sig_type=std_logic lab=y1}
C {lab_pin.sym} 720 1370 0 1 {name=l233 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 720 1400 0 1 {name=l234 sig_type=std_logic lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1520 0 0 {name=MP8
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 1550 0 1 {name=l235 sig_type=std_logic lab=pull_up}
C {lab_pin.sym} 680 1520 0 0 {name=l236 sig_type=std_logic lab=on_ok}
C {lab_pin.sym} 720 1490 0 1 {name=l237 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 720 1520 0 1 {name=l238 sig_type=std_logic lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1640 0 0 {name=MN7
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 1610 0 1 {name=l239 sig_type=std_logic lab=pull_up}
C {lab_pin.sym} 680 1640 0 0 {name=l240 sig_type=std_logic lab=on_ok}
C {lab_pin.sym} 720 1670 0 1 {name=l241 sig_type=std_logic lab=pull_up_stack}
C {lab_pin.sym} 720 1640 0 1 {name=l242 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1760 0 0 {name=MN8
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 1730 0 1 {name=l243 sig_type=std_logic lab=pull_up_stack}
C {lab_pin.sym} 680 1760 0 0 {name=l244 sig_type=std_logic lab=y1}
C {lab_pin.sym} 720 1790 0 1 {name=l245 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1760 0 1 {name=l246 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1400 0 0 {name=MP10
l=0.4u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {turn-on driver into gr: the rise resistor outside
the cell, sized for each bit's gate load, sets
the slow turn-on edge and limits the current
while MP10 and MN10 overlap, so no dead time} 1410 1370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 1430 0 1 {name=l247 sig_type=std_logic lab=gr}
C {lab_pin.sym} 1280 1400 0 0 {name=l248 sig_type=std_logic lab=pull_up}
C {lab_pin.sym} 1320 1370 0 1 {name=l249 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1320 1400 0 1 {name=l250 sig_type=std_logic lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1520 0 0 {name=MN10
l=0.45u
w=6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {turn-off driver, on the same gate: g is driven
at every moment, so nothing floats to be kicked} 1410 1490 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 1490 0 1 {name=l251 sig_type=std_logic lab=g}
C {lab_pin.sym} 1280 1520 0 0 {name=l252 sig_type=std_logic lab=pull_up}
C {lab_pin.sym} 1320 1550 0 1 {name=l253 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 1520 0 1 {name=l254 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 1400 0 0 {name=MP15
l=0.4u
w=16u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {hold: once g is high, ties it to vddh
through about 200 ohm, so it follows
vddh instead of lagging behind the rise resistor} 2010 1370 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 1430 0 1 {name=l255 sig_type=std_logic lab=g}
C {lab_pin.sym} 1880 1400 0 0 {name=l256 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 1920 1370 0 1 {name=l257 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1920 1400 0 1 {name=l258 sig_type=std_logic lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 1640 0 0 {name=MP17
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {hold_n = nand(y1, g high), its g input skewed
(MN18 weak, MP18 strong) so that it trips
near 0.7 of vddh, after the switches are on.
MP17 weak: at turn-off hold_n rises over a few ns,
so MP15 lets go only while MN10 already pulls g
down, and its gate edge cannot lift g above vddh
(with a 1 um MP17 it did, by 18 to 21 mV)} 2010 1610 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 1670 0 1 {name=l259 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 1880 1640 0 0 {name=l260 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1920 1610 0 1 {name=l261 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1920 1640 0 1 {name=l262 sig_type=std_logic lab=vddh}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 1760 0 0 {name=MP18
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1920 1790 0 1 {name=l263 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 1880 1760 0 0 {name=l264 sig_type=std_logic lab=g}
C {lab_pin.sym} 1920 1730 0 1 {name=l265 sig_type=std_logic lab=vddh}
C {lab_pin.sym} 1920 1760 0 1 {name=l266 sig_type=std_logic lab=vddh}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1880 0 0 {name=MN17
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 1850 0 1 {name=l267 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 1880 1880 0 0 {name=l268 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1920 1910 0 1 {name=l269 sig_type=std_logic lab=hold_stack}
C {lab_pin.sym} 1920 1880 0 1 {name=l270 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 2000 0 0 {name=MN18
l=1u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 1970 0 1 {name=l271 sig_type=std_logic lab=hold_stack}
C {lab_pin.sym} 1880 2000 0 0 {name=l272 sig_type=std_logic lab=g}
C {lab_pin.sym} 1920 2030 0 1 {name=l273 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 2000 0 1 {name=l274 sig_type=std_logic lab=vss}
C {ipin.sym} -300 0 0 0 {name=p1 lab=d}
C {opin.sym} -300 40 0 0 {name=p2 lab=g}
C {opin.sym} -300 80 0 0 {name=p3 lab=c}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vddh}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vss}
C {opin.sym} -300 240 0 0 {name=p7 lab=gr}
T {Level shifter and line driver} -300 -200 0 0 0.5 0.5 {}
T {Channel line, vdd} 100 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 0 0 0 {name=MP19
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {c follows g, not d: at turn-off c rises only
once g is low, so its edge cannot kick a
high g line; at turn-on c falls as g starts up.
An hv inverter on vdd takes the vddh swing of g} 2010 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 30 0 1 {name=l275 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1880 0 0 0 {name=l276 sig_type=std_logic lab=g}
C {lab_pin.sym} 1920 -30 0 1 {name=l277 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 0 0 1 {name=l278 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 120 0 0 {name=MN19
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 90 0 1 {name=l279 sig_type=std_logic lab=gb}
C {lab_pin.sym} 1880 120 0 0 {name=l280 sig_type=std_logic lab=g}
C {lab_pin.sym} 1920 150 0 1 {name=l281 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 120 0 1 {name=l282 sig_type=std_logic lab=vss}
T {Latch and power-on clear, vddh} 100 390 0 0 0.3 0.3 {}
T {Gate line, vddh} 100 890 0 0 0.3 0.3 {}
