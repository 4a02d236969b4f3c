* four 2 x 32 um rppd units in series
.subckt units A B VSS
XR0 A n1 VSS rppd w=2u l=32u
XR1 n1 n2 VSS rppd w=2u l=32u
XR2 n2 n3 VSS rppd
+ w=2e-6 l=32e-6
XR3 n3 B VSS rppd w=2000n l=32000n
.ends units
