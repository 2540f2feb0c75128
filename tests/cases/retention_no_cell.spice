.subckt other_cell A B
r1 A B 1k
.ends
