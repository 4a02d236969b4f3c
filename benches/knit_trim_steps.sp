knit_trim ladder steps over all 64 codes, the leaf alone
* the core's branch current into LAD; the trim pins at VDD level through 1 kohm, as in fixture.sp
Vsup vsup 0 {vdd}
Ilad 0 lad dc 3.5u

Rt0 t0 trim0 1k
Rt1 t1 trim1 1k
Rt2 t2 trim2 1k
Rt3 t3 trim3 1k
Rt4 t4 trim4 1k
Rt5 t5 trim5 1k
Xdut lad 0 trim0 trim1 trim2 trim3 trim4 trim5 knit_trim

* a binary counter on the trim pins: code k is held from k hold to (k + 1) hold
.param hold=1u edge=10n
Vt0 t0 0 PULSE(0 {vdd} {1*hold} {edge} {edge} {1*hold-edge} {2*hold})
Vt1 t1 0 PULSE(0 {vdd} {2*hold} {edge} {edge} {2*hold-edge} {4*hold})
Vt2 t2 0 PULSE(0 {vdd} {4*hold} {edge} {edge} {4*hold-edge} {8*hold})
Vt3 t3 0 PULSE(0 {vdd} {8*hold} {edge} {edge} {8*hold-edge} {16*hold})
Vt4 t4 0 PULSE(0 {vdd} {16*hold} {edge} {edge} {16*hold-edge} {32*hold})
Vt5 t5 0 PULSE(0 {vdd} {32*hold} {edge} {edge} {32*hold-edge} {64*hold})

.control
set num_threads=1
save lad vsup t0 t1 t2 t3 t4 t5
tran 10n 64u
let word = (v(t0) + 2*v(t1) + 4*v(t2) + 8*v(t3) + 16*v(t4) + 32*v(t5)) / v(vsup)

* v(lad) at the end of each code's hold, with every pin settled at its bit
let vmv = vector(64) * 0
let pins = vector(64) * 0
let k = 0
while k lt 64
  let at = (k + 1) * 1u - 20n
  * a failed meas keeps the old value, so both are cleared first and checked below
  let vend = -1
  let bits = -1
  meas tran vend find v(lad) at=$&at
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
let codes_read = length(vmv)

* v(lad), and so vref, falls as the code rises, so steps are taken downwards
let steps = vmv[0,62] - vmv[1,63]
let step_max_mv = vecmax(steps)
let step_min_mv = vecmin(steps)
let step_mean_mv = mean(steps)
let step_ratio = step_max_mv / step_mean_mv
let span_mv = vmv[0] - vmv[63]
let lad_code0_mv = vmv[0]
print codes_read step_ratio step_max_mv step_min_mv step_mean_mv span_mv lad_code0_mv
.endc
.end
