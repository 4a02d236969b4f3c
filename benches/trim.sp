knitbandgap trim ladder over all 64 codes
Vsup vsup 0 {vdd}
.include fixture.sp
* PD low, through the fixture's 1 kohm
Vpd tpd 0 0
.include ../spice/knit_core.spice
.include ../spice/knitbandgap.spice

* a binary counter on the trim pins: code k is held from k hold to (k + 1) hold
.param hold=10u edge=100n
Vt0 t0 0 PULSE(0 {vdd} {1*hold} {edge} {edge} {1*hold-edge} {2*hold})
Vt1 t1 0 PULSE(0 {vdd} {2*hold} {edge} {edge} {2*hold-edge} {4*hold})
Vt2 t2 0 PULSE(0 {vdd} {4*hold} {edge} {edge} {4*hold-edge} {8*hold})
Vt3 t3 0 PULSE(0 {vdd} {8*hold} {edge} {edge} {8*hold-edge} {16*hold})
Vt4 t4 0 PULSE(0 {vdd} {16*hold} {edge} {edge} {16*hold-edge} {32*hold})
Vt5 t5 0 PULSE(0 {vdd} {32*hold} {edge} {edge} {32*hold-edge} {64*hold})

* the slope code, 16 where production reads
.param slope=16
Vs0 s0 0 {vdd*(floor(slope/1) - 2*floor(slope/2))}
Vs1 s1 0 {vdd*(floor(slope/2) - 2*floor(slope/4))}
Vs2 s2 0 {vdd*(floor(slope/4) - 2*floor(slope/8))}
Vs3 s3 0 {vdd*(floor(slope/8) - 2*floor(slope/16))}
Vs4 s4 0 {vdd*(floor(slope/16) - 2*floor(slope/32))}

.control
* the sweep starts from a start-up at code 0 and steps the code in time: a dc sweep needs
* source stepping for its first point, which failed on the extracted core and can land in
* a wrong state that every later point inherits. at tt, 10 us a code gave the same steps,
* to 1 uV, as 64 separate start-ups
optran 0 0 0 100n 30u 10u
save vref vsup t0 t1 t2 t3 t4 t5
tran 100n 640u
let word = (v(t0) + 2*v(t1) + 4*v(t2) + 8*v(t3) + 16*v(t4) + 32*v(t5)) / v(vsup)

* vref at the end of each code's hold, with every pin settled at its bit
let vmv = vector(64) * 0
let pins = vector(64) * 0
let k = 0
while k lt 64
  let at = (k + 1) * 10u - 50n
  * a failed meas keeps the old value, so both are cleared first and checked below
  let vend = -1
  let bits = -1
  meas tran vend find v(vref) at=$&at
  meas tran bits find word at=$&at
  let vmv[k] = vend * 1000
  let pins[k] = bits
  let k = k + 1
end

* every code must have been read, and the pins must have counted from 0 to 63
if vecmin(vmv) le 0
  echo Error: a code of the sweep was not measured
  quit 1
end
let miscounted = vecmax(abs(pins - vector(64)))
if miscounted gt 1e-6
  echo Error: the trim pins did not hold the codes 0 to 63
  quit 1
end

* vref falls as the code rises, so steps are taken downwards
let untrimmed = vmv[32]
let steps = vmv[0,62] - vmv[1,63]
let span_low_mv = untrimmed - vecmin(vmv)
let span_high_mv = vecmax(vmv) - untrimmed
let step_max_mv = vecmax(steps)
let step_min_mv = vecmin(steps)
let step_mean_mv = mean(steps)
let vref_min_mv = vecmin(vmv)
let vref_max_mv = vecmax(vmv)
let vref_untrimmed_mv = untrimmed
print span_low_mv span_high_mv step_max_mv step_min_mv step_mean_mv vref_min_mv vref_max_mv vref_untrimmed_mv
.endc
.end
