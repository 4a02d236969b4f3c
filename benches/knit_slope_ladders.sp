knit_slope ladder steps over all 32 codes, the leaf alone
* the core's currents into the ladders' tops; the slope pins at VDD level through 1 kohm, as in fixture.sp
* LAD on VSS, so the foot ladder is measured without the trim ladder below it
Vsup vsup 0 {vdd}
Ir2a 0 r2a dc 1.9u
Ir2b 0 r2b dc 1.9u
Ifoot 0 foot dc 3.6u

Rs0 s0 slope0 1k
Rs1 s1 slope1 1k
Rs2 s2 slope2 1k
Rs3 s3 slope3 1k
Rs4 s4 slope4 1k
Xdut r2a r2b foot 0 0 slope0 slope1 slope2 slope3 slope4 knit_slope

* a binary counter on the slope pins: code k is held from k hold to (k + 1) hold
.param hold=1u edge=10n
Vs0 s0 0 PULSE(0 {vdd} {1*hold} {edge} {edge} {1*hold-edge} {2*hold})
Vs1 s1 0 PULSE(0 {vdd} {2*hold} {edge} {edge} {2*hold-edge} {4*hold})
Vs2 s2 0 PULSE(0 {vdd} {4*hold} {edge} {edge} {4*hold-edge} {8*hold})
Vs3 s3 0 PULSE(0 {vdd} {8*hold} {edge} {edge} {8*hold-edge} {16*hold})
Vs4 s4 0 PULSE(0 {vdd} {16*hold} {edge} {edge} {16*hold-edge} {32*hold})

.control
set num_threads=1
save r2a r2b foot vsup s0 s1 s2 s3 s4
tran 10n 32u
let word = (v(s0) + 2*v(s1) + 4*v(s2) + 8*v(s3) + 16*v(s4)) / v(vsup)

* the three tops at the end of each code's hold, with every pin settled at its bit
let amv = vector(32) * 0
let bmv = vector(32) * 0
let fmv = vector(32) * 0
let pins = vector(32) * 0
let k = 0
while k lt 32
  let at = (k + 1) * 1u - 20n
  * a failed meas keeps the old value, so each is cleared first and checked below
  let va = -1
  let vb = -1
  let vf = -1
  let bits = -1
  meas tran va find v(r2a) at=$&at
  meas tran vb find v(r2b) at=$&at
  meas tran vf find v(foot) at=$&at
  meas tran bits find word at=$&at
  let amv[k] = va * 1000
  let bmv[k] = vb * 1000
  let fmv[k] = vf * 1000
  let pins[k] = bits
  let k = k + 1
end

* every code must have been read, and the pins must have counted from 0 to 31
if vecmin(amv) le 0 or vecmin(bmv) le 0 or vecmin(fmv) le 0
  echo Error: a code of the sweep was not measured
  quit 1
end
let miscounted = vecmax(abs(pins - vector(32)))
if miscounted gt 1e-6
  echo Error: the slope pins did not hold the codes 0 to 31
  quit 1
end
let codes_read = length(amv)

* r2a against r2b at the same code, as a share of the r2a ladder's voltage
let ladder_mismatch_pct = 100 * vecmax(abs(amv - bmv) / amv)

* every top falls as the code rises, so steps are taken downwards
let asteps = amv[0,30] - amv[1,31]
let bsteps = bmv[0,30] - bmv[1,31]
let fsteps = fmv[0,30] - fmv[1,31]
let step_ratio = vecmax(asteps) / mean(asteps)
let foot_step_ratio = vecmax(fsteps) / mean(fsteps)
let r2a_step_min_mv = vecmin(asteps)
let r2b_step_min_mv = vecmin(bsteps)
let foot_step_min_mv = vecmin(fsteps)
let step_min_mv = r2a_step_min_mv
if r2b_step_min_mv lt step_min_mv
  let step_min_mv = r2b_step_min_mv
end
if foot_step_min_mv lt step_min_mv
  let step_min_mv = foot_step_min_mv
end
let r2a_step_mean_mv = mean(asteps)
let foot_step_mean_mv = mean(fsteps)
let r2a_code0_mv = amv[0]
let r2a_code16_mv = amv[16]
let foot_code0_mv = fmv[0]
let foot_code16_mv = fmv[16]
print codes_read ladder_mismatch_pct step_ratio foot_step_ratio step_min_mv r2a_step_min_mv r2b_step_min_mv foot_step_min_mv
print r2a_step_mean_mv foot_step_mean_mv r2a_code0_mv r2a_code16_mv foot_code0_mv foot_code16_mv
.endc
.end
