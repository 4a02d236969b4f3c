* a line that is no element
.subckt units A B VSS
XR0 A n1 VSS rppd w=2u l=32u
XR1 n1 B VSS rppd w=2u l=32u
include other.spice
.ends units
