knitbandgap output noise at code 32
.param code=32
Vsup vsup 0 dc {vdd} ac 1
.include pins.sp
.include fixture.sp
.include ../spice/knit_core.spice
.include ../spice/knitbandgap.spice

* klu breaks .noise, so the sparse solver is forced over any klu option in the header
.options sparse

.control
* the operating point is the end of a start-up from a 10 us supply ramp, because
* source stepping can land this circuit in a wrong or unconverged state
optran 0 0 0 100n 40u 10u
noise v(vref) vsup dec 20 10 10k
setplot noise2
let vn_uvrms = onoise_total * 1e6
print vn_uvrms
.endc
.end
