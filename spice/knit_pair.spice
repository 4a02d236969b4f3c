* knit_pair: nmos input pair of the core amplifier
.subckt knit_pair INP INN DP DN TAIL VSS
* 900 um2 each: its offset reaches vref with a gain of about 6.5
* w/l = 4 keeps both in weak inversion at 0.24 to 0.48 uA each, so vgs stays low at 0 C
XMP DP INP TAIL VSS sg13_lv_nmos w=60u l=15u ng=4
XMN DN INN TAIL VSS sg13_lv_nmos w=60u l=15u ng=4
.ends knit_pair
