* knit_mirror: the three core current sources
.subckt knit_mirror VDD VG VA VB VREF
* 3.5 uA each, 400 um2; w/l = 1 puts gm/id at 6.3, so a vth mismatch moves little current
* long l keeps gds low for supply rejection, and VG still sits 0.4 V above VSS at slow_cold, 1.08 V
XM1 VA VG VDD VDD sg13_lv_pmos w=20u l=20u ng=2
XM2 VB VG VDD VDD sg13_lv_pmos w=20u l=20u ng=2
XM3 VREF VG VDD VDD sg13_lv_pmos w=20u l=20u ng=2
* estimated wiring
XCG VG VDD cparasitic c=80f
.ends knit_mirror
