* a cell with two ports, for the label check
.subckt top A B
R1 A B 1k
.ends top
