* Series, parallel and star resistors between three ports, with a floating piece
.subckt network a b vss
R1 a n1 10
R2 n1 n2 20
R3 n2 b 30
R4 b n2 30
R5 a star 90
R6 b star 90
R7 vss star 90
Rfloat0 piece 0 1e15
C1 n1 vss 1e-18
C2 piece a 1f
C3 piece vss 2f
C4 a vss 50f
X1 a g vss vss sg13_hv_nmos ad=2p pd=10u as=1p ps=5u w=5u l=0.45u
X2 vss g a vss sg13_hv_nmos ad=1p pd=5u as=2p ps=10u w=5u l=0.45u
.ends network
