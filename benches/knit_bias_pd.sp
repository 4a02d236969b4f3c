knit_bias supply current and NB in power-down
* supply through 10 ohm, PD at VDD through 1 kohm from its own source, asserted through the ramp
Vsup vsup 0 PWL(0 0 10u {vdd})
Rsup vsup vdd 10
Vpd tpd 0 PWL(0 0 10u {vdd})
Rpd tpd pd 1k
Xdut vdd 0 nb su pd pdb knit_bias

.option method=gear reltol=1e-4

.control
set num_threads=1
save i(vsup) vsup nb pd
tran 100n 60u

* means and extremes over the last 20 us
let n = length(time)
let window_start = 40u
let step = time[1,n-1] - time[0,n-2]
let inside = time[0,n-2] ge window_start
let supply = -(i(vsup)[1,n-1] + i(vsup)[0,n-2]) / 2
let held = time ge window_start
let pd_supply_na = mean(supply * step * inside) / mean(step * inside) * 1e9
let pd_nb_mv = vecmax(abs(v(nb)) * held) * 1000
let pd_low = vecmin(v(pd) + 10 * (1 - held))

* a PD that did not reach VDD leaves the figures unjudged
if pd_low ge 0.99 * v(vsup)[n-1]
  print pd_supply_na pd_nb_mv
else
  echo PD did not hold at VDD, no power-down figures
end
.endc
.end
