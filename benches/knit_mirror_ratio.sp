knit_mirror current ratios at 3.5 uA
* drains held where the core holds them, PDB at VDD
Vsup vdd 0 dc {vdd}
Vsg vdd vg dc 0.5
Vva va 0 dc 0.58
Vvb vb 0 dc 0.58
Vvref vref 0 dc 0.6
Rpdb vdd pdb 1k
Xdut vdd vg va vb vref pdb knit_mirror

.control
set num_threads=1
save i(vva) i(vvb) i(vvref)

* gate drive at which M1 carries 3.5 uA
dc vsg 0.2 0.9 1m
* a failed meas keeps the old value, so it is cleared first and checked
let vsg_at = -1
meas dc vsg_at when i(vva)=3.5u
if vsg_at le 0
  echo Error: M1 does not reach 3.5 uA over the sweep
  quit 1
end
set vsg_at = $&vsg_at
let vsg_mv = vsg_at * 1000
set vsg_mv = $&vsg_mv

* gm/id of M1 from 1 mV about that point
let step = $vsg_at + 0.5m
alter vsg dc = $&step
op
set upper = $&i(vva)
let step = $vsg_at - 0.5m
alter vsg dc = $&step
op
let gm_id = ($upper - i(vva)) / 1m / 3.5u
set gm_id = $&gm_id

alter vsg dc = $vsg_at
op
let vsg_mv = $vsg_mv
let gm_id = $gm_id
let m1_ua = i(vva) * 1e6
let ratio_m2_pct = 100 * (i(vvb) / i(vva) - 1)
let ratio_m3_pct = 100 * (i(vvref) / i(vva) - 1)
print vsg_mv gm_id m1_ua ratio_m2_pct ratio_m3_pct
.endc
.end
