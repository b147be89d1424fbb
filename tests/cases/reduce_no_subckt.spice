* Elements with no subcircuit
R1 a b 10
C1 a b 1f
