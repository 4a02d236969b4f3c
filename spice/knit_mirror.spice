* knit_mirror: the three core current sources
.subckt knit_mirror VDD VG VA VB VREF PDB
* 3.5 uA each, 392 um2; w/l = 2 trades mismatch (a lower gm/id than at w/l = 4) against headroom:
* at w/l = 1 the supply rejection at fast_hot and 1.08 V fell to 42.8 dB, here it is 48.9 dB
XM1 VA VG VDD VDD sg13_lv_pmos w=28u l=14u ng=2
XM2 VB VG VDD VDD sg13_lv_pmos w=28u l=14u ng=2
XM3 VREF VG VDD VDD sg13_lv_pmos w=28u l=14u ng=2

* power-down: VG to VDD turns M1 to M3 off; the second stage's sink is cut in knit_amp
XMPD VG PDB VDD VDD sg13_lv_pmos w=2u l=1u
.ends knit_mirror
