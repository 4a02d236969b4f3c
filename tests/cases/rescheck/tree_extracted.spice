* tree, flat, written in the form of an extraction by Magic
.subckt tree A B VSS
X0 A n1 VSS rppd l=32u w=2u
X1 n1 m1 VSS rppd l=16u w=1u
X2 m1 n2 VSS rppd l=3.15u w=4u
X3 VSS VSS VSS rppd l=3.15u w=4u
X4 n2 m2 VSS rppd l=16u w=1u
X5 m2 B VSS rppd l=3.15u w=4u
X6 VSS VSS VSS rppd l=3.15u w=4u
Cw0 A VSS 1.2e-15
.ends tree
