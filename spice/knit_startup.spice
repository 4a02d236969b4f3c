* knit_startup: holds the amplifier's first stage high while the core runs below a third of its current
.subckt knit_startup VDD VSS VG DP NB SU
* copy of the core at one eighth: 0.44 uA when the core runs
XMC Y VG VDD VDD sg13_lv_pmos w=5u l=10u
* against a quarter bias unit, 0.12 uA at slow_cold and 0.25 uA at fast_hot, so the copy
* wins above 1 to 2 uA a branch and the state with both diodes off (under 0.6 uA) is kicked
XMR Y NB VSS VSS sg13_lv_nmos w=2u l=2u
* with the bias still dead both copies are zero, so SU pulls Y low instead
XMD Y SU VSS VSS sg13_lv_nmos w=1u l=1u

* two inverters restore Y to full rails, so the kick is off to its leakage once the core runs
XMIP1 Z Y VDD VDD sg13_lv_pmos w=0.5u l=2u
XMIN1 Z Y VSS VSS sg13_lv_nmos w=0.5u l=2u
XMIP2 W Z VDD VDD sg13_lv_pmos w=0.5u l=2u
XMIN2 W Z VSS VSS sg13_lv_nmos w=0.5u l=2u

* kick: DP held at VDD turns the second stage off, and its sink pulls VG down
* kicking DP instead of VG winds the miller capacitor towards more current, so the
* release overshoots upwards and never back into the state with both diodes off
XMK DP W VDD VDD sg13_lv_pmos w=1u l=1u

* estimated wiring
XCY Y VSS cparasitic c=5f
XCZ Z VSS cparasitic c=2f
XCW W VSS cparasitic c=2f
.ends knit_startup
