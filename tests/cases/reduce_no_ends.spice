* A subcircuit cut short
.subckt cut a b
R1 a b 10
