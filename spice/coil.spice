* Series coil model
* 3.0 nH with Q 15 at 2.1 GHz and 25 C: r = 2*pi*2.1G*3.0n/15 = 2.64 ohm.
* The winding is aluminium top metal, so its resistance rises with the
* metal's coefficient, taken as 3.5e-3 per K because the kit's documents on
* this machine give no readable figure (bulk aluminium is 3.9e-3 per K).
* Spiral-to-substrate capacitance is lumped at both ends, 20 fF each.
.subckt coil a b vss l=3.0n q=15 fq=2.1G cend=20f tcr=3.5e-3
.model winding r tnom=25 tc1={tcr}
l1 a mid {l}
r1 mid b winding r={2*3.14159265*fq*l/q}
c1 a vss {cend}
c2 b vss {cend}
.ends coil
