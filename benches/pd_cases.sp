knitbandgap power-down mode changes: released after the ramp, a short pulse, a late release at 1.08 V
.param code=32 slope=16
.param low=0
Vsup vsup 0 PWL(0 0 10u {vdd + low * (1.08 - vdd)})
.include pins.sp
.include fixture.sp
.include ../spice/knit_core.spice
.include ../spice/knitbandgap.spice

.option method=gear reltol=1e-4

.control
set num_threads=1

foreach run 1 2 3

  if $run eq 1
    echo PD asserted through the supply ramp, released 20 us after it
    alterparam low=0
    alterparam pd_level=1
    alterparam pd_rise=1u
    alterparam pd_fall=30u
    reset
    let origin = 30u
    let stop = 130u
  end
  if $run eq 2
    echo a 200 ns PD pulse once the part runs
    alterparam low=0
    alterparam pd_level=0
    alterparam pd_rise=60u
    alterparam pd_fall=60.2u
    reset
    let origin = 60.2u
    let stop = 160u
  end
  if $run eq 3
    echo PD held for 1 ms at 1.08 V, then released
    alterparam low=1
    alterparam pd_level=1
    alterparam pd_rise=1u
    alterparam pd_fall=1m
    reset
    let origin = 1m
    let stop = 1.1m
  end
  save vref vsup
  * at most 0.5 us a step: with 1 us the extracted macro with its slope ladders stopped in
  * an npn unit 4.6 us into the ramp at slow_cold, with PD held
  tran 100n $&stop 0 0.5u uic

  let n = length(time)
  let index = vector(n)
  let vref_final_mv = vref[n-1] * 1000
  let band = 0.01 * abs(vref[n-1])
  let deviation = abs(vref - vref[n-1])
  let outside = deviation gt band
  let k = vecmax(outside * index)
  let settle = time[k] + (time[k+1] - time[k]) * (deviation[k] - band) / (deviation[k] - deviation[k+1])
  let recover_us = max(settle - origin, 0) * 1e6

  * a part that stayed down counts as never recovered
  if (vref_final_mv lt 580) or (vref_final_mv gt 620)
    echo the run ended in the wrong state
    let recover_us = (stop - origin) * 1e6
  end
  if $run eq 1
    let ramp_release_us = recover_us
    let ramp_release_vref_mv = vref_final_mv
    print ramp_release_us ramp_release_vref_mv
  end
  if $run eq 2
    let pulse_us = recover_us
    let pulse_vref_mv = vref_final_mv
    print pulse_us pulse_vref_mv
  end
  if $run eq 3
    let low_supply_release_us = recover_us
    let low_supply_release_vref_mv = vref_final_mv
    let supply_v = vsup[n-1]
    print low_supply_release_us low_supply_release_vref_mv supply_v
  end
end
.endc
.end
