* Four fingers along a drain spine of 1 ohm steps from the port
.subckt spine d g s vss
R1 d d__1 1
R2 d__1 d__2 1
R3 d__2 d__3 1
R4 d__3 d__4 1
C1 d__4 vss 1f
X1 d__1 g s vss sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=5u l=0.45u
X2 d__2 g s vss sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=5u l=0.45u
X3 d__3 g s vss sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=5u l=0.45u
X4 d__4 g s vss sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=5u l=0.45u
.ends spine
