* ring and knot instance each other
.subckt tree A B VSS
XR0 A n1 VSS rppd w=2u l=32u
XG n1 B VSS ring
.ends tree

.subckt ring P Q VSS
XK P Q VSS knot
.ends ring

.subckt knot P Q VSS
XR0 P m VSS rppd w=2u l=32u
XG m Q VSS ring
.ends knot
