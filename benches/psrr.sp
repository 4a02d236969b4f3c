knitbandgap supply rejection and output resistance at code 32
.param code=32 slope=16
Vsup vsup 0 dc {vdd} ac 1
Iout 0 vref dc 0 ac 0
.include pins.sp
.include fixture.sp
.include ../spice/knit_core.spice
.include ../spice/knitbandgap.spice

* the small-signal result rests on the mirrors cancelling the supply through VG, so it is
* only as good as the last newton step of the operating point: at tt it moved by 2 dB with
* reltol from 1e-3 to 1e-5 and settled to 0.03 dB from 1e-5 to 1e-6
.options reltol=1e-6

.control
* the operating point is the end of a start-up from a 10 us supply ramp, because
* source stepping can land this circuit in a wrong or unconverged state
optran 0 0 0 100n 40u 10u
save vdd vref

* supply to vref
ac dec 20 10 1meg
let psrr_db = db(v(vdd)/v(vref))
meas ac psrr_1k_db find psrr_db at=1k

* 1 A into vref, supply quiet
alter vsup acmag=0
alter iout acmag=1
ac dec 20 1 1k
let zout = mag(v(vref))
meas ac rout_ohm find zout at=10
let rout_kohm = rout_ohm / 1000
print rout_kohm
.endc
.end
