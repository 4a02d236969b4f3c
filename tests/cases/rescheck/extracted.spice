* units, written in the form of an extraction by Magic
.subckt units A B VSS
X0 A n1 VSS rppd l=32u w=2u
X1 VSS VSS VSS rppd l=32u w=2u
X2 n1 n2 VSS rppd l=31u w=2u
X3 n2 n3 VSS rppd l=33u w=2u
X4 n3 B VSS rppd l=32u w=2u
Cw0 A VSS 1.84256e-15
Cw1 n1 n2 5.548e-17
Rfloat0 body0 0 1e15
Rtie0 VSS VSS 1m
.ends units
