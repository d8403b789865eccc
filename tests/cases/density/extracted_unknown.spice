* unknown device
.subckt lna_core a b
X1 a b vss diodevdd_2kv
.ends lna_core
