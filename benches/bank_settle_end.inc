* Settling bench on the end bank
* ngspice checks every instance before it drops the other branch of the
* deck's .if, so the bank not under test is an empty stand-in.
.param settle_on_mid = 0
.subckt bank_mid rf g0 g1 g2 g3 g4 g5 g6 g7 c0 c1 c2 c3 c4 c5 c6 c7 vss
.ends bank_mid
