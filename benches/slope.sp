knitbandgap slope trim over all 32 slope codes at 0, 27 and 85 C, trim code 32
Vsup vsup 0 {vdd}
.include fixture.sp
* PD low, through the fixture's 1 kohm
Vpd tpd 0 0
.include ../spice/knit_core.spice
.include ../spice/knitbandgap.spice

* trim code 32 on the trim pins
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 {vdd}

* a binary counter on the slope pins: code k is held from k hold to (k + 1) hold
.param hold=10u edge=100n
Vs0 s0 0 PULSE(0 {vdd} {1*hold} {edge} {edge} {1*hold-edge} {2*hold})
Vs1 s1 0 PULSE(0 {vdd} {2*hold} {edge} {edge} {2*hold-edge} {4*hold})
Vs2 s2 0 PULSE(0 {vdd} {4*hold} {edge} {edge} {4*hold-edge} {8*hold})
Vs3 s3 0 PULSE(0 {vdd} {8*hold} {edge} {edge} {8*hold-edge} {16*hold})
Vs4 s4 0 PULSE(0 {vdd} {16*hold} {edge} {edge} {16*hold-edge} {32*hold})

.control
* each temperature starts from its own start-up at code 0 and steps the code in time, as
* the trim sweep does. a slope code moves the core's current, which the loop must settle
* within the hold: at tt, 20 us a code gave the same slopes as 10 us to 0.003 ppm/C
optran 0 0 0 100n 30u 10u
let vmv = vector(96) * 0
let codes = vector(96) * 0
let t = 0
foreach celsius 0 27 85
  option temp=$celsius
  save vref vsup s0 s1 s2 s3 s4
  tran 100n 320u
  let word = (v(s0) + 2*v(s1) + 4*v(s2) + 8*v(s3) + 16*v(s4)) / v(vsup)
  let k = 0
  while k lt 32
    let at = (k + 1) * 10u - 50n
    * a failed meas keeps the old value, so both are cleared first and checked below
    let vend = -1
    let bits = -1
    meas tran vend find v(vref) at=$&at
    meas tran bits find word at=$&at
    let vmv[t*32 + k] = vend * 1000
    let codes[t*32 + k] = bits
    let k = k + 1
  end
  let t = t + 1
end

* every code must have been read at every temperature, and the pins must have counted
if vecmin(vmv) le 0
  echo Error: a code of the sweep was not measured
  quit 1
end
let miscounted = vecmax(abs(codes - vector(96) + 32*floor(vector(96)/32)))
if miscounted gt 1e-6
  echo Error: the slope pins did not hold the codes 0 to 31
  quit 1
end

* box slope from 0 to 85 C against vref at 27 C, in ppm/C
let cold = vmv[0,31]
let room = vmv[32,63]
let hot = vmv[64,95]
let slope = (hot - cold) / (room * 85) * 1e6
let untrimmed = slope[16]

* a higher code shortens r2, which steepens the ctat term, so the slope falls as the code rises
let steps = slope[0,30] - slope[1,31]
let slope_step_min_ppm = vecmin(steps)
let slope_step_max_ppm = vecmax(steps)
let slope_span_up_ppm = vecmax(slope) - untrimmed
let slope_span_down_ppm = untrimmed - vecmin(slope)
let room_shift_mv = vecmax(abs(room - room[16]))
let slope_untrimmed_ppm = untrimmed
let vref_room_untrimmed_mv = room[16]
print slope_step_min_ppm slope_step_max_ppm slope_span_up_ppm slope_span_down_ppm room_shift_mv slope_untrimmed_ppm vref_room_untrimmed_mv
.endc
.end
