* knit_core: mirrors, diodes and resistors of the banba core
.subckt knit_core VDD VSS VG VA VB VQ2 VREF LAD PDB R2A R2B
XMIR VDD VG VA VB VREF PDB knit_mirror
XNPN VA VQ2 VSS knit_npn
XRES VA VB VQ2 VREF LAD VSS R2A R2B knit_res
.ends knit_core
