* Phase vernier top
.subckt vernier rf_in rf_out b0 b1 b2 b3 b4 b5 b6 b7 vdd vddh vss

* Level shifters and drivers, one per bank bit. Each shifter's turn-on edge
* reaches its gate line through a rise resistor (rhigh, w 0.5 um, 1360 ohm a
* square at typ) that slows the switches' gates through threshold towards
* the slope of a turn-off edge; the turn-off edge does not pass through it.
* The resistor is sized against the switch width that the line drives in
* the three banks (two stacked devices a bit): 3.26 kohm for bit 7's
* 3,244 um, 6.53 kohm for bit 6's 1,616 um, 13.1 kohm for bit 5's 800 um,
* 23.9 kohm for bit 4's 413 um and 49 kohm for bit 3's 198 um, about
* 10.5 kohm x mm each. Bits 0 to 2 (94 um and less) stop at 18 um of rhigh:
* they carry 7 of the 255 steps' weight.
xshift0 b0 g0 c0 vdd vddh vss gr0 shifter
xshift1 b1 g1 c1 vdd vddh vss gr1 shifter
xshift2 b2 g2 c2 vdd vddh vss gr2 shifter
xshift3 b3 g3 c3 vdd vddh vss gr3 shifter
xshift4 b4 g4 c4 vdd vddh vss gr4 shifter
xshift5 b5 g5 c5 vdd vddh vss gr5 shifter
xshift6 b6 g6 c6 vdd vddh vss gr6 shifter
xshift7 b7 g7 c7 vdd vddh vss gr7 shifter

xrise0 gr0 g0 vss rhigh w=0.5e-6 l=18u m=1 b=0
xrise1 gr1 g1 vss rhigh w=0.5e-6 l=18u m=1 b=0
xrise2 gr2 g2 vss rhigh w=0.5e-6 l=18u m=1 b=0
xrise3 gr3 g3 vss rhigh w=0.5e-6 l=18u m=1 b=0
xrise4 gr4 g4 vss rhigh w=0.5e-6 l=8.8u m=1 b=0
xrise5 gr5 g5 vss rhigh w=0.5e-6 l=4.8u m=1 b=0
xrise6 gr6 g6 vss rhigh w=0.5e-6 l=2.4u m=1 b=0
xrise7 gr7 g7 vss rhigh w=0.5e-6 l=2.4u m=2 b=0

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
