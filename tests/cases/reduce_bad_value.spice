* A resistor with an unreadable value
.subckt bad a b
R1 a b 10xyz
.ends bad
