knit_startup detector flip point
* nb from a diode-connected 8/2 um nmos fed 0.5 uA, su low and pdb high through 1 kohm as in a
* running core; vb is swept above vq2 (0.52 V) and va is held at 0.58 V through 10 kohm
Vdd vdd 0 {vdd}
Ibias vdd nb dc 0.5u
Xbias nb nb 0 0 sg13_lv_nmos w=8u l=2u
Rsu su 0 1k
Rpdb vdd pdb 1k
Vq2 q2 0 dc 0.52
Rq2 q2 vq2 10k
Vdiff b q2 dc 0
Rb b vb 10k
Vva held 0 dc 0.58
Rva held va 10k
Xdut vdd 0 va vb vq2 nb su pdb knit_startup

.control
set num_threads=1
save v(xdut.y) v(vdd)

dc vdiff 0 0.1 0.1m
let y_v = v(xdut.y)
let half = v(vdd)[0] / 2
let y_start = y_v[0]
let y_end = y_v[length(y_v) - 1]
print half y_start y_end
set half = $&half

* a failed meas keeps the old value, so it is cleared first and checked
let flip_v = -1
meas dc flip_v when y_v=$half rise=1
if flip_v lt 0
  echo Error: the detector output does not rise through half the supply over the sweep
  quit 1
end
let flip_mv = flip_v * 1000
print flip_mv
.endc
.end
