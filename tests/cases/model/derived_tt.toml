# model parameters derived from the block simulations at tt by python -m knitbandgap.model
# (sign-off bench model), kept as a test input for the compiled model against its equations
[parameters]
g0 = 0.012470345430933711
g_exp = 1.3752538300421207
g_exp2 = 0.35662803920247993
g_tc1 = -0.0013256931044425269
g_tcx = -0.0013414974077416708
iamp0 = 7.645116254499204e-06
iamp_t1 = 2.7707288568952484e-08
iamp_v1 = 5.141610506250007e-06
ipd0 = 5.492455423228446e-09
ipd_t1 = 0.03395484734390868
ipd_v1 = 1.3261885287143802
iref = 1.6e-06
ladder_fixed = 5.0
mirror_ratio = 1.0
q1_eta = 4.529879721757983
q1_n0 = 1.0234612444286735
q1_n1 = 0.05191711300796234
q1_vbe0 = 0.5753018855398357
q1_vg0 = 0.9751692833314908
q2_eta = 4.761957661535061
q2_n0 = 1.02420724898765
q2_n1 = 0.054683229125477
q2_vbe0 = 0.5202375479703849
q2_vg0 = 0.9719699191160326
r1 = 33361.69229981329
r2a = 283567.96977226745
r2b = 283566.2643409145
r3 = 154296.17683989045
r_tc1 = 0.000160380074638914
r_tc2 = 4.003948577038948e-07
rho0 = 0.02705230062860051
rho1 = 0.027364800642727397
rho2 = 0.027340451915052737
rho3 = 0.02735704630716548
rho4 = 0.02861518735259632
rho5 = 0.03041887586803775
rho_tc1 = 0.0018046001973428538
rho_v1 = -1.0424819918783452
rho_v2 = 1.3121785556173864
ru = 221.63699179430571
ru_tc1 = 8.131033310432112e-05
ru_tc2 = 3.582120041648122e-07
tnom = 300.15
vnom = 1.2
vos0 = 0.00014144387761585596
vos_t1 = 6.477668865536491e-07
vos_t2 = 1.099160335268452e-09
vos_tv = 3.196339664522101e-07
vos_v1 = 0.000199945644863834
vos_v2 = -0.00043467569444275415
vsd0 = 0.6
