* Series coil model
* 3.0 nH with Q 15 at 2.1 GHz: r = 2*pi*2.1G*3.0n/15 = 2.64 ohm.
* Spiral-to-substrate capacitance is lumped at both ends, 20 fF each.
.subckt coil a b vss l=3.0n q=15 fq=2.1G cend=20f
l1 a mid {l}
r1 mid b {2*3.14159265*fq*l/q}
c1 a vss {cend}
c2 b vss {cend}
.ends coil
