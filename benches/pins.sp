* bit i of the code parameter on pin TRIMi, following the supply
.param bit0 = {floor(code/1) - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
.param bit5 = {floor(code/32) - 2*floor(code/64)}
Et0 t0 0 vsup 0 {bit0}
Et1 t1 0 vsup 0 {bit1}
Et2 t2 0 vsup 0 {bit2}
Et3 t3 0 vsup 0 {bit3}
Et4 t4 0 vsup 0 {bit4}
Et5 t5 0 vsup 0 {bit5}

* bit i of the slope parameter on pin SLOPEi
.param sbit0 = {floor(slope/1) - 2*floor(slope/2)}
.param sbit1 = {floor(slope/2) - 2*floor(slope/4)}
.param sbit2 = {floor(slope/4) - 2*floor(slope/8)}
.param sbit3 = {floor(slope/8) - 2*floor(slope/16)}
.param sbit4 = {floor(slope/16) - 2*floor(slope/32)}
Es0 s0 0 vsup 0 {sbit0}
Es1 s1 0 vsup 0 {sbit1}
Es2 s2 0 vsup 0 {sbit2}
Es3 s3 0 vsup 0 {sbit3}
Es4 s4 0 vsup 0 {sbit4}

* PD follows the supply: pd_level until pd_rise, asserted until pd_fall, then low, with 1 ns edges;
* low throughout unless a bench moves them
.param pd_level=0 pd_rise=1 pd_fall=2
Vpd pd_wave 0 PWL(0 {pd_level} {pd_rise} {pd_level} {pd_rise+1n} 1 {pd_fall} 1 {pd_fall+1n} 0)
Bpd tpd 0 v = v(vsup) * v(pd_wave)
