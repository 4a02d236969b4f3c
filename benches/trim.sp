knitbandgap trim ladder over all 64 codes
.param code=32
Vsup vsup 0 {vdd}
.include fixture.sp

* code decoder: bit i of v(code) on pin TRIMi, following the supply
* the sweep starts at code 0, so source stepping never passes through a code edge
Vcode code 0 {code}
Bt0 t0 0 v = v(vsup) * (floor(v(code) + 0.5) - 2*floor(v(code)/2 + 0.25))
Bt1 t1 0 v = v(vsup) * (floor(v(code)/2 + 0.25) - 2*floor(v(code)/4 + 0.125))
Bt2 t2 0 v = v(vsup) * (floor(v(code)/4 + 0.125) - 2*floor(v(code)/8 + 0.0625))
Bt3 t3 0 v = v(vsup) * (floor(v(code)/8 + 0.0625) - 2*floor(v(code)/16 + 0.03125))
Bt4 t4 0 v = v(vsup) * (floor(v(code)/16 + 0.03125) - 2*floor(v(code)/32 + 0.015625))
Bt5 t5 0 v = v(vsup) * (floor(v(code)/32 + 0.015625) - 2*floor(v(code)/64 + 0.0078125))
.include ../spice/knit_core.spice
.include ../spice/knitbandgap.spice

.control
dc vcode 0 63 1

* the sweep must hold exactly the codes 0 to 63
let codes = v(code)
if length(codes) ne 64
  echo Error: the code sweep holds $&length(codes) points, not 64
  quit 1
end
let misplaced = vecmax(abs(codes - vector(64)))
if misplaced gt 1e-9
  echo Error: the code sweep does not step by one
  quit 1
end

* vref falls as the code rises, so steps are taken downwards
let vmv = v(vref) * 1000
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
