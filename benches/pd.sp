knitbandgap power-down: supply current held down, then the wake from a release, code 32
.param code=32 slope=16
Vsup vsup 0 PWL(0 0 10u {vdd})
.include pins.sp
.include fixture.sp
.include ../spice/knit_core.spice
.include ../spice/knitbandgap.spice

* PD asserted through the supply ramp and released at 60 us with a 1 ns edge
.option method=gear reltol=1e-4

.control
set num_threads=1
* PD asserted through the supply ramp and released at 60 us with a 1 ns edge
alterparam pd_level=1
alterparam pd_rise=1u
alterparam pd_fall=60u
reset
let release_time = 60u
let window_start = 39u
let stop = 140u
save vref i(vsup) pd vsup
tran 100n $&stop uic

let n = length(time)
let index = vector(n)

* power-down current: trapezoidal mean over the window before the release
let step = time[1,n-1] - time[0,n-2]
let current = -(i(vsup)[1,n-1] + i(vsup)[0,n-2]) / 2
let inside = (time[0,n-2] ge window_start) and (time[1,n-1] le release_time - 1u)
let idd_pd_na = mean(current * step * inside) / mean(step * inside) * 1e9
let held = (time ge window_start) and (time le release_time - 1u)
let vref_pd_mv = vecmax(abs(vref) * held) * 1000
let pd_held = vecmin(v(pd) + 10 * (1 - held))

* wake: last crossing into the 1% band after the release, interpolated
let vref_wake_mv = vref[n-1] * 1000
let band = 0.01 * abs(vref[n-1])
let deviation = abs(vref - vref[n-1])
let outside = deviation gt band
let k = vecmax(outside * index)
let settle = time[k] + (time[k+1] - time[k]) * (deviation[k] - band) / (deviation[k] - deviation[k+1])
let wake_us = max(settle - release_time, 0) * 1e6

* a part that never woke, or a PD that did not hold, counts as never settled
let right = (vref_wake_mv ge 580) and (vref_wake_mv le 620) and (pd_held ge 0.9 * v(vsup)[n-1])
if right eq 0
  echo the run ended in the wrong state
  let wake_us = (stop - release_time) * 1e6
end
print idd_pd_na vref_pd_mv wake_us vref_wake_mv
.endc
.end
