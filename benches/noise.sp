knitbandgap output noise at code 32
.param code=32 slope=16
Vsup vsup 0 dc {vdd} ac 1
.include pins.sp
.include fixture.sp
.include ../spice/knit_core.spice
.include ../spice/knitbandgap.spice

* klu breaks .noise, so the sparse solver is forced over any klu option in the header
.options sparse

* the small-signal result rests on the mirrors cancelling the supply through VG, so it is
* only as good as the last newton step of the operating point: at tt it moved by 2 dB with
* reltol from 1e-3 to 1e-5 and settled to 0.03 dB from 1e-5 to 1e-6
.options reltol=1e-6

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
