* knit_npn, extracted by Magic
.subckt knit_npn VA VQ2 VSS
X0 VQ2 VQ2 VSS VSS npn13g2 nx=1
X1 VA VA VSS VSS npn13g2 nx=1
