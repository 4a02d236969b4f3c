knitbandgap core loop gain by double injection at VG, 5 pF on VREF
.param code=32 slope=16
Vsup vsup 0 {vdd}
.include ../spice/knit_core.spice

* supply, trim pins and load as in fixture.sp
Rsup vsup VDD 10
Vvss VSS 0 0
.include pins.sp
Rt0 t0 TRIM0 1k
Rt1 t1 TRIM1 1k
Rt2 t2 TRIM2 1k
Rt3 t3 TRIM3 1k
Rt4 t4 TRIM4 1k
Rt5 t5 TRIM5 1k
Rs0 s0 SLOPE0 1k
Rs1 s1 SLOPE1 1k
Rs2 s2 SLOPE2 1k
Rs3 s3 SLOPE3 1k
Rs4 s4 SLOPE4 1k
Rpd tpd PD 1k
Cload VREF VSS 5p

* knitbandgap with the amplifier output cut from VG
XCORE VDD VSS VG VA VB VQ2 VREF FOOT PDB R2A R2B knit_core
XPAIR VB VA DP DN TAIL VSS knit_pair
XAMP VDD VSS DP DN TAIL VGO NB PDB knit_amp
XBIAS VDD VSS NB SU PD PDB knit_bias
XSTART VDD VSS VA VB VQ2 NB SU PDB knit_startup
XTRIM LAD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 knit_trim
XSLOPE R2A R2B FOOT LAD VSS SLOPE0 SLOPE1 SLOPE2 SLOPE3 SLOPE4 knit_slope

* injection, v(vg) = v(vgo) + v(vinj)
Vinj VG VGO dc 0 ac 0
Iinj 0 VG dc 0 ac 0

* the small-signal result rests on the mirrors cancelling the supply through VG, so it is
* only as good as the last newton step of the operating point: at tt it moved by 2 dB with
* reltol from 1e-3 to 1e-5 and settled to 0.03 dB from 1e-5 to 1e-6
.options reltol=1e-6

.control
* the operating point is the end of a start-up from a 10 us supply ramp, because
* source stepping can land this circuit in a wrong or unconverged state
optran 0 0 0 100n 40u 10u
save vg vgo vinj#branch

* voltage injection
alter vinj acmag=1
ac dec 20 1 100meg
set voltage_plot = $curplot
let tv = -v(vgo) / v(vg)

* current injection into vg
alter vinj acmag=0
alter iinj acmag=1
ac dec 20 1 100meg
let ti = i(vinj) / (1 - i(vinj))
let tv = {$voltage_plot}.tv
let loop = (tv*ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi

* a loop gain that is negative at 1 Hz would start cph at 180 and fake a margin
if real(loop[0]) <= 0
  echo Error: loop gain is not positive at 1 Hz, the feedback at VG is not negative
  quit 1
end

meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_ugf_deg find loop_deg at=ugf_hz
meas ac loop_gain_1k_db find loop_db at=1k
let pm_deg = 180 + phase_ugf_deg
let ugf_khz = ugf_hz / 1000
print pm_deg ugf_khz

* no phase crossover inside the sweep leaves the gain margin undefined
if minimum(loop_deg) < -180
  meas ac f180_hz when loop_deg=-180 cross=1
  meas ac loop_f180_db find loop_db at=f180_hz
  let gain_margin_db = -loop_f180_db
  print gain_margin_db
else
  echo gain margin undefined, phase stays above -180 deg up to 100 MHz
end
.endc
.end
