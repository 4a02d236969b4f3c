knit_amp load mirror share of the input offset
* nb from a diode-connected 8/2 um nmos fed 0.5 uA, pdb at vdd; the pair is replaced by a sink of
* half the tail current on each drain, and dp is held at the voltage of dn
Vdd vdd 0 {vdd}
Ibias vdd nb dc 0.5u
Xbias nb nb 0 0 sg13_lv_nmos w=8u l=2u
Rpdb vdd pdb 1k
Vtail tail 0 dc 0.41
Fdn dn 0 vtail -0.5
Fdp dp 0 vtail -0.5
Edp held 0 dn 0 1
Vsense held dp dc 0
Vout out 0 dc 0.75
Xdut vdd 0 dp dn tail out nb pdb knit_amp

.control
set num_threads=1
save i(vsense) i(vtail) v(dn)

* xml2 less xml1, with both drains at one voltage
op
let tail_ua = -i(vtail) * 1e6
let dn_v = v(dn)
let difference_na = -i(vsense) * 1e9
set tail_ua = $&tail_ua
set dn_v = $&dn_v
set difference_na = $&difference_na

* gm of the load from a 1% step of the diode's current
alter fdn gain = -0.505
op
let gm_load_us = 0.005 * $tail_ua / ($dn_v - v(dn))

* the pair in weak inversion at 0.25 uA a side: n = 1.26 from its own bench, vt at 27 C
let gm1_us = 0.25 / (1.26 * 25.86e-3)
let ratio = gm_load_us / gm1_us
let tail_ua = $tail_ua
let dn_v = $dn_v
let difference_na = $difference_na
print tail_ua dn_v difference_na gm_load_us gm1_us ratio
if (tail_ua ge 0.3) and (tail_ua le 0.8) and (dn_v gt 0.5) and (dn_v lt 1.1) and (gm_load_us gt 0)
  let load_offset_mv = difference_na / gm1_us
  print load_offset_mv
else
  echo operating point out of range, no offset figure
end
.endc
.end
