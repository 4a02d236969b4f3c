* knit_core: mirrors, diodes and resistors of the banba core
.subckt knit_core VDD VSS VG VA VB VQ2 VREF LAD PDB
XMIR VDD VG VA VB VREF PDB knit_mirror
XNPN VA VQ2 VSS knit_npn
XRES VA VB VQ2 VREF LAD VSS knit_res
.ends knit_core
