knit_bias bias current and supply current after a start-up from a 10 us supply ramp
* supply through 10 ohm, PD tied to VSS through 1 kohm
Vsup vsup 0 PWL(0 0 10u {vdd})
Rsup vsup vdd 10
Rpd pd 0 1k
Xdut vdd 0 nb su pd pdb knit_bias

* a copy of XMB1 with its drain held at V(NB) carries the bias current
Ecopy copy 0 nb 0 1
Vcopy copy drain dc 0
Xcopy drain nb 0 0 sg13_lv_nmos w=8u l=2u

.option method=gear reltol=1e-4

.control
set num_threads=1
save i(vsup) i(vcopy) nb su
tran 100n 120u

* means over the last 20 us, and the drift of the copy's current across them
let n = length(time)
let window_start = 100u
let step = time[1,n-1] - time[0,n-2]
let inside = time[0,n-2] ge window_start
let copy = (i(vcopy)[1,n-1] + i(vcopy)[0,n-2]) / 2
let supply = -(i(vsup)[1,n-1] + i(vsup)[0,n-2]) / 2
let mean_bias = mean(copy * step * inside) / mean(step * inside)
let bias_drift_pct = vecmax(abs(i(vcopy) - mean_bias) * (time ge window_start)) / mean_bias * 100
let nb_mv = v(nb)[n-1] * 1000
let su_mv = v(su)[n-1] * 1000
print nb_mv su_mv bias_drift_pct

* a bias left in its zero state or still moving prints no figure
if (mean_bias gt 0.05u) and (bias_drift_pct lt 0.5)
  let bias_ua = mean_bias * 1e6
  let supply_ua = mean(supply * step * inside) / mean(step * inside) * 1e6
  print bias_ua supply_ua
else
  echo the bias did not settle, no current figure
end
.endc
.end
