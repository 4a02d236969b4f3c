knitbandgap output noise at code 32
.param code=32
Vsup vsup 0 dc {vdd} ac 1
.include fixture.sp
.include ../spice/knit_core.spice
.include ../spice/knitbandgap.spice

* klu breaks .noise, so the sparse solver is forced over any klu option in the header
.options sparse

.control
noise v(vref) vsup dec 20 10 10k
setplot noise2
let vn_uvrms = onoise_total * 1e6
print vn_uvrms
.endc
.end
