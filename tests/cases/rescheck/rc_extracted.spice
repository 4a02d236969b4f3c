* units, written in the form of an rc extraction by Magic, postsim=1 where the wires hold the contacts
.subckt units A B VSS
Rw0 A A__a_0_0t0 3.20781
Rw1 n1 n1__a_0_3200t0 2.91734
Rw2 n1__a_0_3200t0 n1__a_400_3200t0 1.10452
X0 A__a_0_0t0 n1 VSS__label2xt0 rppd l=32u w=2u postsim=1
X1 n1__a_400_3200t0 n2 VSS__label2xt1 rppd w=2u l=31u postsim=1
X2 n2 n3__a_800_0t0 VSS__label2xt2 rppd l=33u w=2u
+ postsim=1
X3 n3 B VSS rppd l=32u w=2u
Rw3 n3 n3__a_800_0t0 0.61245
Cw0 A VSS 1.84256e-15
Cw1 n1 n2 5.548e-17
.ends units
