* a second twig, which makes the name ambiguous
.subckt twig P Q VSS
XR0 P Q VSS rppd w=1u l=16u
.ends twig
