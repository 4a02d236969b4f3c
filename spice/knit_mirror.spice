* knit_mirror: the three core current sources
.subckt knit_mirror VDD VG VA VB VREF
* 3.5 uA each, 400 um2 so that M2 against M1 stays near 0.6 mV at vref
* long l keeps gds low for supply rejection; w/l = 4 leaves 0.44 V of vds at 1.08 V
XM1 VA VG VDD VDD sg13_lv_pmos w=40u l=10u ng=4
XM2 VB VG VDD VDD sg13_lv_pmos w=40u l=10u ng=4
XM3 VREF VG VDD VDD sg13_lv_pmos w=40u l=10u ng=4
* estimated wiring
XCG VG VDD cparasitic c=80f
.ends knit_mirror
