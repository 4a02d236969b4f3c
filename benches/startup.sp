knitbandgap start-up from a supply ramp and from a held-off core, code 32
.param code=32 slope=16
.param ramp=0 held=0
Vsup vsup 0 PWL(0 {(1-ramp)*vdd} 10u {vdd})
.include pins.sp
.include fixture.sp
.include ../spice/knit_core.spice
.include ../spice/knitbandgap.spice

* hold nb at vss and vg at vdd until the release at 5 us
* the held run starts from zero too, because its operating point fails at slow_cold, and
* every node but the floating amplifier tail has reached its held value within about 2 us
Vrelease release 0 PWL(0 {1-held} 5u {1-held} 5.02u 1)
Bhold_n drive_n 0 v = v(vsup) * (1 - v(release))
Bhold_p drive_p 0 v = v(vsup) * v(release)
Rhold_n drive_n gate_n 1k
Rhold_p drive_p gate_p 1k
XHOLD_N xdut.nb gate_n vss vss sg13_lv_nmos w=10u l=0.5u
XHOLD_P xdut.vg gate_p vdd vdd sg13_lv_pmos w=20u l=0.5u

* the bias current is read on a copy of the bias unit, since extraction renames the leaf's devices;
* its drain follows NB as the unit's does, so a held NB leaves it without current
XCOPY copy xdut.nb vss vss sg13_lv_nmos w=8u l=2u
Ecopy follow 0 xdut.nb 0 1
Vcopy follow copy 0

* at the default reltol the start-up waveforms moved by up to 40 mV
.option method=gear reltol=1e-4

.control
* the release time must match Vrelease
let release_time = 5u
let held_stop = 85u
let ramp_stop = 150u

foreach run 1 2

  if $run eq 1
    echo core held off until the release
    alterparam ramp=0
    alterparam held=1
    reset
    save vref i(vcopy)
    tran 100n $&held_stop uic
    let origin = release_time
    let stop = held_stop
  else
    echo supply ramp from zero
    alterparam ramp=1
    alterparam held=0
    reset
    save vref i(vcopy)
    tran 100n $&ramp_stop uic
    let origin = 0
    let stop = ramp_stop
  end

  let bias = i(vcopy)
  let n = length(time)
  let index = vector(n)
  let vref_final_mv = vref[n-1] * 1000
  let bias_final_ua = bias[n-1] * 1e6

  * last crossing into the 1% band, interpolated
  foreach signal vref bias
    let wave = $signal
    let band = 0.01 * abs(wave[n-1])
    let deviation = abs(wave - wave[n-1])
    let outside = deviation gt band
    if vecmax(outside) eq 0
      let settle = time[0]
    else
      let k = vecmax(outside * index)
      let settle = time[k] + (time[k+1] - time[k]) * (deviation[k] - band) / (deviation[k] - deviation[k+1])
    end
    let settle_{$signal} = max(settle - origin, 0) * 1e6
  end

  * operating points of this deck fail to converge at some corners, so the end of the held run gives the design bias current
  if $run eq 1
    set bias_design = "$&bias_final_ua"
  end

  * a steady wrong state or a hold that did not hold counts as never settled
  let right = (vref_final_mv ge 580) and (vref_final_mv le 620)
  let right = right and (bias_final_ua ge $bias_design / 2) and (bias_final_ua le $bias_design * 2)
  if $run eq 1
    let holding = (time ge release_time - 1u) and (time lt release_time)
    let right = right and (vecmax(abs(vref) * holding) lt 0.01) and (vecmax(abs(bias) * holding) lt 0.1 * $bias_design * 1e-6)
  end
  if right eq 0
    echo the run ended in the wrong state
    let settle_vref = (stop - origin) * 1e6
    let settle_bias = (stop - origin) * 1e6
  end

  let settle_us = settle_vref
  let bias_settle_us = settle_bias
  print settle_us bias_settle_us vref_final_mv bias_final_ua
end
.endc
.end
