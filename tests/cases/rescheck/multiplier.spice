* a twig with a multiplier, which rescheck does not apply
.subckt tree A B VSS
XR0 A n1 VSS rppd w=2u l=32u
XT1 n1 B VSS twig m=2
.ends tree
