* knit_npn, extracted by Magic
.subckt knit_npn VA VQ2 VSS
Cw0 VA VQ2 4.51963e-14
.ends knit_npn
