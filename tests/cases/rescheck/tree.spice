* tree: one 2 x 32 um unit of its own and two twigs in series
.subckt tree A B VSS
XR0 A n1 VSS rppd w=2u l=32u
XT1 n1 n2 VSS twig
XT2 n2 B VSS twig
XM0 B A VSS VSS sg13_lv_nmos w=1u l=1u
.ends tree
