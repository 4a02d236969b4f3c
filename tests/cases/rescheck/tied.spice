* a leaf whose unit is shorted only by the parent's wiring
.subckt tied A VSS
XL0 A n1 VSS leaf
XL1 VSS VSS VSS leaf
.ends tied
