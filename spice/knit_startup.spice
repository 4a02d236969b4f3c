* knit_startup: pulls VG low while the core runs below half its current
.subckt knit_startup VDD VSS VG NB SU
* copy of the core at one eighth: 0.44 uA when the core runs
XMC Y VG VDD VDD sg13_lv_pmos w=5u l=10u
* against half a bias unit, 0.25 uA: the copy wins above about half the core current
XMR Y NB VSS VSS sg13_lv_nmos w=4u l=2u
* with the bias still dead both copies are zero, so SU pulls Y low instead
XMD Y SU VSS VSS sg13_lv_nmos w=1u l=1u

* inverter, long l to limit its crossing current
XMIP Z Y VDD VDD sg13_lv_pmos w=0.5u l=2u
XMIN Z Y VSS VSS sg13_lv_nmos w=0.5u l=2u

* kick: sinks several uA from VG, more than the second stage can source
XMK VG Z VSS VSS sg13_lv_nmos w=1u l=1u

* estimated wiring
XCY Y VSS cparasitic c=5f
XCZ Z VSS cparasitic c=5f
.ends knit_startup
