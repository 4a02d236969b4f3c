* two 2 x 32 um rppd units and a wire load
.subckt units A B VSS
XR0 A n1 VSS rppd w=2u l=32u
XR1 n1 B VSS rppd w=2u l=32u
XC0 B VSS cparasitic c=10f
.ends units
