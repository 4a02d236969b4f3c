* knit_bias: ptat current reference for the amplifier and the start-up
.subckt knit_bias VDD VSS NB SU PD PDB
* weak-inversion pair 1:8, n vt ln8 = 73 mV across rb sets 0.5 uA
XMB1 NB NB VSS VSS sg13_lv_nmos w=8u l=2u
XMB2 PC NB RS VSS sg13_lv_nmos w=64u l=2u ng=8
XRB1 RS RB1 VSS rppd w=1u l=70u
XRB2 RB1 RB2 VSS rppd w=1u l=70u
XRB3 RB2 RB3 VSS rppd w=1u l=70u
XRB4 RB3 RB4 VSS rppd w=1u l=70u
XRB5 RB4 RB5 VSS rppd w=1u l=70u
XRB6 RB5 RB6 VSS rppd w=1u l=70u
XRB7 RB6 RB7 VSS rppd w=1u l=70u
XRB8 RB7 VSS VSS rppd w=1u l=70u

* pmos mirror, long l for supply rejection of the bias
XMPA PB PB VDD VDD sg13_lv_pmos w=8u l=4u
XMPB NB PB VDD VDD sg13_lv_pmos w=8u l=4u

* own start-up: a weak always-on leaker holds SU high while the bias is dead
* four long pmos in series keep the leaker at 48 to 88 nA over the corners and supplies
* the leaker's power-down cut: far stronger than the 0.15/20 um string it heads, so it adds no drop
XML0 SU0 PD VDD VDD sg13_lv_pmos w=0.5u l=1u
XML1 SU1 VSS SU0 VDD sg13_lv_pmos w=0.15u l=20u
XML2 SU2 VSS SU1 VDD sg13_lv_pmos w=0.15u l=20u
XML3 SU3 VSS SU2 VDD sg13_lv_pmos w=0.15u l=20u
XML4 SU VSS SU3 VDD sg13_lv_pmos w=0.15u l=20u
* half a bias unit wide against the leaker: a running bias holds SU at 4 to 8 mV
XMS SU NB VSS VSS sg13_lv_nmos w=8u l=2u
* kick: short and strong, so a high SU drags PB down at once and the mirror starts
XMK PC SU VSS VSS sg13_lv_nmos w=1u l=1u

* power-down inverter, minimum sizes: it drives only gates, and PD comes through 1 kohm
XMIP PDB PD VDD VDD sg13_lv_pmos w=1u l=0.5u
XMIN PDB PD VSS VSS sg13_lv_nmos w=0.5u l=0.5u

* power-down: PB to VDD, NB and SU to VSS, leaker cut at its top (XML0); XMB2 and the
* kick would leak with the whole supply across them, so a series device cuts both
XMPU PB PDB VDD VDD sg13_lv_pmos w=1u l=0.5u
* XMC at 1/1 um drops a few mV at 0.5 uA; at 2/1 um this stack leaked 21 nA at ff, 85 C in power-down,
* and with 1/1 um the whole leaf leaks 12 nA there
XMC PB PDB PC VSS sg13_lv_nmos w=1u l=1u
XMND NB PD VSS VSS sg13_lv_nmos w=1u l=0.5u
XMSD SU PD VSS VSS sg13_lv_nmos w=0.5u l=0.5u
.ends knit_bias
