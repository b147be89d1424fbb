* Phase vernier top
.subckt vernier rf_in rf_out b0 b1 b2 b3 b4 b5 b6 b7 vdd vddh vss

* Level shifters and drivers, one per bank bit
xshift0 b0 g0 c0 vdd vddh vss shifter
xshift1 b1 g1 c1 vdd vddh vss shifter
xshift2 b2 g2 c2 vdd vddh vss shifter
xshift3 b3 g3 c3 vdd vddh vss shifter
xshift4 b4 g4 c4 vdd vddh vss shifter
xshift5 b5 g5 c5 vdd vddh vss shifter
xshift6 b6 g6 c6 vdd vddh vss shifter
xshift7 b7 g7 c7 vdd vddh vss shifter

* Line: end bank, coil, middle bank, coil, end bank
xend_in rf_in g0 g1 g2 g3 g4 g5 g6 g7 c0 c1 c2 c3 c4 c5 c6 c7 vss bank_end
xcoil_in rf_in mid vss coil
xmid mid g0 g1 g2 g3 g4 g5 g6 g7 c0 c1 c2 c3 c4 c5 c6 c7 vss bank_mid
xcoil_out mid rf_out vss coil
xend_out rf_out g0 g1 g2 g3 g4 g5 g6 g7 c0 c1 c2 c3 c4 c5 c6 c7 vss bank_end

* Estimated top-level routing from the shifters to the three banks,
* 1.2 mm of line a bit; the banks' own wiring comes from their extraction
cwire_g0 g0 vss 120f
cwire_g1 g1 vss 120f
cwire_g2 g2 vss 120f
cwire_g3 g3 vss 120f
cwire_g4 g4 vss 120f
cwire_g5 g5 vss 120f
cwire_g6 g6 vss 120f
cwire_g7 g7 vss 120f
cwire_c0 c0 vss 120f
cwire_c1 c1 vss 120f
cwire_c2 c2 vss 120f
cwire_c3 c3 vss 120f
cwire_c4 c4 vss 120f
cwire_c5 c5 vss 120f
cwire_c6 c6 vss 120f
cwire_c7 c7 vss 120f
.ends vernier
