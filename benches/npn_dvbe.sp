knit_npn diode voltage difference at the core's PTAT branch current
Vsup vdd 0 {vdd}
* 1.62 uA into each diode, the core's PTAT share at 27 C
Ia vdd va dc 1.62u
Iq2 vdd vq2 dc 1.62u
Xdut va vq2 0 knit_npn

.control
save va vq2
op
let vbe1_mv = v(va) * 1000
let vbe2_mv = v(vq2) * 1000
let dvbe_mv = (v(va) - v(vq2)) * 1000
print vbe1_mv vbe2_mv dvbe_mv
.endc
.end
