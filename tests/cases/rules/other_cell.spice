* a netlist of another cell
.subckt elsewhere A B
R1 A B 1k
.ends elsewhere
