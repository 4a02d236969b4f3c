* a device of no kit
.subckt tree A B VSS
XR0 A B VSS rppd w=2u l=32u
XM0 B A VSS VSS nokit w=1u l=1u
.ends tree
