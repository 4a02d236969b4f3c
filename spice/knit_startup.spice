* knit_startup: lifts VA until Q2 carries its PTAT current
.subckt knit_startup VDD VSS VA VB VQ2 NB SU PDB
* detector on R1: VB - VQ2 is vt ln8 (47 to 61 mV) in the running core and near zero with
* both diodes off, where VA = VB at any current and the amplifier sees no input
* MB is twice MA, so the detector flips at n vt ln2 (about 24 mV); both sides are ptat
XMA XA VB S VSS sg13_lv_nmos w=4u l=4u
XMB Y VQ2 S VSS sg13_lv_nmos w=8u l=4u
XPA XA XA VDD VDD sg13_lv_pmos w=2u l=4u
XPB Y XA VDD VDD sg13_lv_pmos w=2u l=4u
* tail, a quarter bias unit: 51 nA at slow_cold to 150 nA at fast_hot
XMT S NB VSS VSS sg13_lv_nmos w=2u l=2u
* a weak sink keeps Y low when the core is at zero and the pair has no gate drive
XMP Y NB VSS VSS sg13_lv_nmos w=0.5u l=8u
* with the bias still dead the detector has no tail, so SU pulls Y low instead
XMD Y SU VSS VSS sg13_lv_nmos w=0.5u l=2u

* two inverters restore Y to full rails, so the kick is off to its leakage once the core runs
XMIP1 Z Y VDD VDD sg13_lv_pmos w=0.5u l=2u
XMIN1 Z Y VSS VSS sg13_lv_nmos w=0.5u l=2u
XMIP2 W Z VDD VDD sg13_lv_pmos w=0.5u l=2u
XMIN2 W Z VSS VSS sg13_lv_nmos w=0.5u l=2u

* kick: 3 to 5 uA into VA lifts it into the pair's input range above VB, so the amplifier
* itself raises the core current at its own slew rate until the detector lets go
XMK VA W VDD VDD sg13_lv_pmos w=0.5u l=4u

* power-down: Y high holds the kick's gate at VDD and both inverters at the rails; after a
* release the kick fires again from SU while the bias is dead, then from the detector
XMYU Y PDB VDD VDD sg13_lv_pmos w=0.5u l=0.5u
.ends knit_startup
