* Two bit nets, each with its capacitor(s) to the port rf and a resistor to vss
.subckt plates rf vss
R1 xbit0_top xbit0_top__l1xt3 2
R2 xbit0_top__l1xt3 xbit0_top__l1xt4 3
R3 xbit0_top vss 100
X9 xbit0_top__l1xt4 rf cap_cmim l=5u w=5u
R4 xbit1_top xbit1_top__l2xt1 1
R5 xbit1_top__l2xt1 xbit1_top__l2xt7 1
R6 xbit1_top vss 50
X10 xbit1_top__l2xt1 rf cap_cmim l=8u w=8u
X2 xbit1_top__l2xt7 rf cap_cmim l=8u w=8u
X4 vss__l3xt1 rf cap_cmim l=4u w=4u
R7 vss__l3xt1 vss 1
.ends plates
