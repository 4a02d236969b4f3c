* twig: a 1 x 16 um unit and a leaf, whose second unit is a dummy
.subckt twig P Q VSS
XR0 P m VSS rppd w=1u l=16u
XL m Q VSS leaf
.ends twig

.subckt leaf P Q VSS
XR0 P Q VSS rppd w=4u l=3.15u
XD VSS VSS VSS rppd w=4u l=3.15u
XQ P P VSS VSS npn13G2 Nx=1
XC P VSS cap_cmim w=5u l=5u
.ends leaf
