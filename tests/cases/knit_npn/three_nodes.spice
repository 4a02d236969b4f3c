* knit_npn, extracted by Magic
.subckt knit_npn VA VQ2 VSS
X0 VQ2 VQ2 VSS npn13g2 nx=1
Cw0 VA VQ2 4.51963e-14
.ends knit_npn
