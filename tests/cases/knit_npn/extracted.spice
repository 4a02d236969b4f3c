* knit_npn, extracted by Magic
.subckt knit_npn VA VQ2 VSS
X0 VQ2 VQ2 VSS VSS npn13g2 nx=1
X1 VA VA VSS VSS npn13g2 nx=1
X2 VSS VSS VSS VSS npn13g2 nx=1
X3 VQ2 VQ2 VSS VSS npn13g2 nx=1 selft=1
X4 VA VA VSS VSS npn13g2
+ nx=1
Cw0 VA VQ2 4.51963e-14
Cw1 VA VSS 1.466e-13
Cw2 VQ2 VSS 8.1985e-13
.ends knit_npn
