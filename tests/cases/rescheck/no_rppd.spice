* a cell with no rppd
.subckt units A B VSS
XC0 A VSS cparasitic c=10f
.ends units
