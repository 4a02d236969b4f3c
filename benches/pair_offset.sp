knit_pair input offset at the amplifier's operating point
* 0.5 uA tail, gates at 0.55 V, drains held at 0.8 V as by the load mirror
Vcm cm 0 dc 0.55
Vinp inp cm dc 0
Vinn cm inn dc 0
Vdp dp 0 dc 0.8
Vdn dn 0 dc 0.8
Itail tail 0 dc 0.5u
Xdut inp inn dp dn tail 0 knit_pair

.control
set num_threads=1
save i(vdp) i(vdn) v(tail)

* drain currents at zero input
op
let idp_ua = -i(vdp) * 1e6
let idn_ua = -i(vdn) * 1e6
let tail_v = v(tail)
print idp_ua idn_ua tail_v
let difference = i(vdn) - i(vdp)
set difference_zero = $&difference

* gm from 1 mV across the gates
alter vinp dc = 0.5m
alter vinn dc = 0.5m
op
let gm = (i(vdn) - i(vdp) - $difference_zero) / 1m
set gm = $&gm
let half_step = -$difference_zero / $gm / 2
set half_step = $&half_step

* the gate difference that equalises the currents, after one linear step
alter vinp dc = $half_step
alter vinn dc = $half_step
op
let residual_pa = (i(vdn) - i(vdp)) * 1e12
let offset_mv = (2 * $half_step - residual_pa * 1e-12 / $gm) * 1000
let gm_us = $gm * 1e6
print gm_us residual_pa offset_mv
.endc
.end
