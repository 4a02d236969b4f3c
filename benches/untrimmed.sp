knitbandgap untrimmed vref at code 32
.param code=32 slope=16
Vsup vsup 0 {vdd}
.include pins.sp
.include fixture.sp
.include ../spice/knit_core.spice
.include ../spice/knitbandgap.spice

.control
* the operating point is the end of a start-up from a 10 us supply ramp, because
* source stepping can land this circuit in a wrong or unconverged state
optran 0 0 0 100n 40u 10u
op
let vref_mv = v(vref) * 1000
print vref_mv
.endc
.end
