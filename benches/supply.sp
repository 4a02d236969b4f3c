knitbandgap settled supply current at code 32
.param code=32 slope=16
Vsup vsup 0 {vdd}
.include pins.sp
.include fixture.sp
.include ../spice/knit_core.spice
.include ../spice/knitbandgap.spice

.option method=gear reltol=1e-4

.control
* the operating point is the end of a start-up from a 10 us supply ramp, because
* source stepping can land this circuit in a wrong or unconverged state
optran 0 0 0 100n 40u 10u
let window_start = 200u
save vref i(vsup)
tran 100n 300u

* trapezoidal mean of the supply current over the window
let n = length(time)
let step = time[1,n-1] - time[0,n-2]
let current = -(i(vsup)[1,n-1] + i(vsup)[0,n-2]) / 2
let inside = time[0,n-2] ge window_start
let idd_ua = mean(current * step * inside) / mean(step * inside) * 1e6

* a wrong or unsettled state could pass the limit, so it prints no figure
let vref_mv = vref[n-1] * 1000
let drift_mv = vecmax(abs(vref - vref[n-1]) * (time ge window_start)) * 1000
print vref_mv drift_mv
if (vref_mv ge 580) and (vref_mv le 620) and (drift_mv le 0.01 * vref_mv)
  print idd_ua
else
  echo vref not settled inside 580 to 620 mV, no supply current figure
end
.endc
.end
