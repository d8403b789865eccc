* short instance
.subckt lna_core a b
X1 a b npn13g2 nx=10
.ends lna_core
