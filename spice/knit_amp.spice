* knit_amp: tail, mirror load, second stage and compensation of the core amplifier
.subckt knit_amp VDD VSS DP DN TAIL OUT NB PDB
* tail, one bias unit: 0.5 uA at tt keeps gm1 low, so the loop crosses at 112 to 148 kHz
XMT TAIL NB VSS VSS sg13_lv_nmos w=8u l=2u

* load mirror in weak inversion: vsg near 0.4 V keeps the pair saturated at 1.08 V, 0 C
XML1 DN DN VDD VDD sg13_lv_pmos w=48u l=8u ng=4
XML2 DP DN VDD VDD sg13_lv_pmos w=48u l=8u ng=4

* second stage at 4 uA: gm2 over the 12 pF of mirror gates on VG sets the second pole
* w/l is sixteen load units, so DP sits at the diode's vsg with no systematic offset
XMP2 OUT DP VDD VDD sg13_lv_pmos w=192u l=2u ng=16
XMN2 NS NB VSS VSS sg13_lv_nmos w=64u l=2u ng=8
* power-down: with VG pulled to VDD the sink would leak with the whole supply across it,
* so a series device gated by PDB cuts it: 23 nA at ff, 85 C, and about 30 mV at 4 uA in normal operation
XMNS OUT PDB NS VSS sg13_lv_nmos w=2u l=1u

* miller capacitor, 8 pF of mim in four plates
XCC1 OUT CZ cap_cmim w=36.5u l=36.5u
XCC2 OUT CZ cap_cmim w=36.5u l=36.5u
XCC3 OUT CZ cap_cmim w=36.5u l=36.5u
XCC4 OUT CZ cap_cmim w=36.5u l=36.5u
* 31 kohm, about 2.5/gm2: its left-half-plane zero sits near the VG pole
* drawn as four straight 30 um units in series
XRZ1 CZ rz1 VSS rppd w=1u l=30u
XRZ2 rz1 rz2 VSS rppd w=1u l=30u
XRZ3 rz2 rz3 VSS rppd w=1u l=30u
XRZ4 rz3 DP VSS rppd w=1u l=30u
.ends knit_amp
