* knit_amp: tail, mirror load, second stage and compensation of the core amplifier
.subckt knit_amp VDD VSS DP DN TAIL OUT NB
* tail, twice the bias unit: 1 uA
XMT TAIL NB VSS VSS sg13_lv_nmos w=16u l=2u ng=2

* load mirror in weak to moderate inversion: vsg near 0.4 V keeps the pair saturated at 1.08 V, 0 C
XML1 DN DN VDD VDD sg13_lv_pmos w=48u l=8u ng=4
XML2 DP DN VDD VDD sg13_lv_pmos w=48u l=8u ng=4

* second stage: four load units at 2 uA, so dp sits at the diode's vsg with no systematic offset
XMP2 OUT DP VDD VDD sg13_lv_pmos w=192u l=8u ng=16
XMN2 OUT NB VSS VSS sg13_lv_nmos w=32u l=2u ng=4

* miller capacitor, 8 pF of mim in four plates, with an rppd nulling resistor near 1/gm2
XCC1 OUT CZ cap_cmim w=36.5u l=36.5u
XCC2 OUT CZ cap_cmim w=36.5u l=36.5u
XCC3 OUT CZ cap_cmim w=36.5u l=36.5u
XCC4 OUT CZ cap_cmim w=36.5u l=36.5u
XRZ CZ DP VSS rppd w=1u l=60u

* estimated wiring
XCD DP VSS cparasitic c=20f
XCN DN VSS cparasitic c=20f
XCO OUT VSS cparasitic c=30f
.ends knit_amp
