knitbandgap untrimmed vref at code 32
.param code=32
Vsup vsup 0 {vdd}
.include fixture.sp
.include ../spice/knit_core.spice
.include ../spice/knitbandgap.spice

.control
op
let vref_mv = v(vref) * 1000
print vref_mv
.endc
.end
