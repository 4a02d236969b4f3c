# model parameters derived from the block simulations at tt by python -m knitbandgap.model
# (model bench on the schematic), kept as a test input for the compiled model against its equations
[parameters]
foot_ladder_fixed = 0.0
g0 = 0.012469509592790593
g_exp = 1.3753101536468868
g_exp2 = 0.3576501857606749
g_tc1 = -0.0013252624556145953
g_tcx = -0.0013402330132705198
iamp0 = 7.489200915942882e-06
iamp_t1 = 2.6068741373458306e-08
iamp_v1 = 5.020964075694447e-06
ipd0 = 5.520268282589912e-09
ipd_t1 = 0.03387343751044234
ipd_v1 = 1.3335713383179078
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
r1 = 33361.64747400395
r2_ladder_fixed = 0.0
r2a = 271059.36288257287
r2b = 271058.2742389688
r3 = 150126.36519004748
r_tc1 = 0.00016045689544253697
r_tc2 = 3.990661146790546e-07
rho0 = 0.02752648639296719
rho1 = 0.027820686780217783
rho2 = 0.02780487810238411
rho3 = 0.027834114700724954
rho4 = 0.02916299019134573
rho5 = 0.031060090694954964
rho_foot_0 = 0.028142887847499725
rho_foot_1 = 0.028419475302052646
rho_foot_2 = 0.028422070575414623
rho_foot_3 = 0.028483947544947607
rho_foot_4 = 0.028724545651802855
rho_foot_tc1 = 0.0017404417831152763
rho_foot_v1 = -1.0691664523621602
rho_foot_v2 = 1.341462024748427
rho_r2_0 = 0.029022872532143636
rho_r2_1 = 0.02922535730266363
rho_r2_2 = 0.02931949356388616
rho_r2_3 = 0.029545472722774854
rho_r2_4 = 0.03162008992254987
rho_r2_tc1 = 0.0016079377253550575
rho_r2_v1 = -1.1390525783890937
rho_r2_v2 = 1.3814884311670754
rho_tc1 = 0.0017745034086851241
rho_v1 = -1.086307541520574
rho_v2 = 1.3683724427917499
ru = 221.63713897679327
ru_foot = 247.55915440210507
ru_foot_tc1 = 9.051189277645876e-05
ru_foot_tc2 = 3.5896765462383633e-07
ru_r2 = 797.4242387206816
ru_r2_tc1 = 0.00012064579995906521
ru_r2_tc2 = 3.738030693962711e-07
ru_tc1 = 8.139283531618132e-05
ru_tc2 = 3.613595385023425e-07
tnom = 300.15
vnom = 1.2
vos0 = 0.00012896145056152432
vos_t1 = 5.238404707709955e-07
vos_t2 = 5.95925282764989e-10
vos_tv = 4.5981392451852163e-07
vos_v1 = 0.00021133705511018302
vos_v2 = -0.0004450219328695771
vsd0 = 0.6
