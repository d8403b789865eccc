* real resistor
.subckt lna_core a b
R1 a b 50
.ends lna_core
