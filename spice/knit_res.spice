* knit_res: R1, R2a, R2b and R3 of the core, one 4.17 kohm rppd unit throughout
* written by spice/knit_res.py; edit that script, not this file
.subckt knit_res VA VB VQ2 VREF LAD VSS R2A R2B
* r1, 8 units: vt ln8 across it sets the ptat part, about 1.6 uA
XR1_00 VB r1_1 VSS rppd w=2u l=32u
XR1_01 r1_1 r1_2 VSS rppd w=2u l=32u
XR1_02 r1_2 r1_3 VSS rppd w=2u l=32u
XR1_03 r1_3 r1_4 VSS rppd w=2u l=32u
XR1_04 r1_4 r1_5 VSS rppd w=2u l=32u
XR1_05 r1_5 r1_6 VSS rppd w=2u l=32u
XR1_06 r1_6 r1_7 VSS rppd w=2u l=32u
XR1_07 r1_7 VQ2 VSS rppd w=2u l=32u
* r2a and r2b, 65 units each over a slope ladder: r2/r1 balances the kit's vbe slope at 34 nA a unit
* a ladder at slope code 16 (about 12.32 kohm) stands in for three units (12.51 kohm)
XR2A_00 VA r2a_1 VSS rppd w=2u l=32u
XR2A_01 r2a_1 r2a_2 VSS rppd w=2u l=32u
XR2A_02 r2a_2 r2a_3 VSS rppd w=2u l=32u
XR2A_03 r2a_3 r2a_4 VSS rppd w=2u l=32u
XR2A_04 r2a_4 r2a_5 VSS rppd w=2u l=32u
XR2A_05 r2a_5 r2a_6 VSS rppd w=2u l=32u
XR2A_06 r2a_6 r2a_7 VSS rppd w=2u l=32u
XR2A_07 r2a_7 r2a_8 VSS rppd w=2u l=32u
XR2A_08 r2a_8 r2a_9 VSS rppd w=2u l=32u
XR2A_09 r2a_9 r2a_10 VSS rppd w=2u l=32u
XR2A_10 r2a_10 r2a_11 VSS rppd w=2u l=32u
XR2A_11 r2a_11 r2a_12 VSS rppd w=2u l=32u
XR2A_12 r2a_12 r2a_13 VSS rppd w=2u l=32u
XR2A_13 r2a_13 r2a_14 VSS rppd w=2u l=32u
XR2A_14 r2a_14 r2a_15 VSS rppd w=2u l=32u
XR2A_15 r2a_15 r2a_16 VSS rppd w=2u l=32u
XR2A_16 r2a_16 r2a_17 VSS rppd w=2u l=32u
XR2A_17 r2a_17 r2a_18 VSS rppd w=2u l=32u
XR2A_18 r2a_18 r2a_19 VSS rppd w=2u l=32u
XR2A_19 r2a_19 r2a_20 VSS rppd w=2u l=32u
XR2A_20 r2a_20 r2a_21 VSS rppd w=2u l=32u
XR2A_21 r2a_21 r2a_22 VSS rppd w=2u l=32u
XR2A_22 r2a_22 r2a_23 VSS rppd w=2u l=32u
XR2A_23 r2a_23 r2a_24 VSS rppd w=2u l=32u
XR2A_24 r2a_24 r2a_25 VSS rppd w=2u l=32u
XR2A_25 r2a_25 r2a_26 VSS rppd w=2u l=32u
XR2A_26 r2a_26 r2a_27 VSS rppd w=2u l=32u
XR2A_27 r2a_27 r2a_28 VSS rppd w=2u l=32u
XR2A_28 r2a_28 r2a_29 VSS rppd w=2u l=32u
XR2A_29 r2a_29 r2a_30 VSS rppd w=2u l=32u
XR2A_30 r2a_30 r2a_31 VSS rppd w=2u l=32u
XR2A_31 r2a_31 r2a_32 VSS rppd w=2u l=32u
XR2A_32 r2a_32 r2a_33 VSS rppd w=2u l=32u
XR2A_33 r2a_33 r2a_34 VSS rppd w=2u l=32u
XR2A_34 r2a_34 r2a_35 VSS rppd w=2u l=32u
XR2A_35 r2a_35 r2a_36 VSS rppd w=2u l=32u
XR2A_36 r2a_36 r2a_37 VSS rppd w=2u l=32u
XR2A_37 r2a_37 r2a_38 VSS rppd w=2u l=32u
XR2A_38 r2a_38 r2a_39 VSS rppd w=2u l=32u
XR2A_39 r2a_39 r2a_40 VSS rppd w=2u l=32u
XR2A_40 r2a_40 r2a_41 VSS rppd w=2u l=32u
XR2A_41 r2a_41 r2a_42 VSS rppd w=2u l=32u
XR2A_42 r2a_42 r2a_43 VSS rppd w=2u l=32u
XR2A_43 r2a_43 r2a_44 VSS rppd w=2u l=32u
XR2A_44 r2a_44 r2a_45 VSS rppd w=2u l=32u
XR2A_45 r2a_45 r2a_46 VSS rppd w=2u l=32u
XR2A_46 r2a_46 r2a_47 VSS rppd w=2u l=32u
XR2A_47 r2a_47 r2a_48 VSS rppd w=2u l=32u
XR2A_48 r2a_48 r2a_49 VSS rppd w=2u l=32u
XR2A_49 r2a_49 r2a_50 VSS rppd w=2u l=32u
XR2A_50 r2a_50 r2a_51 VSS rppd w=2u l=32u
XR2A_51 r2a_51 r2a_52 VSS rppd w=2u l=32u
XR2A_52 r2a_52 r2a_53 VSS rppd w=2u l=32u
XR2A_53 r2a_53 r2a_54 VSS rppd w=2u l=32u
XR2A_54 r2a_54 r2a_55 VSS rppd w=2u l=32u
XR2A_55 r2a_55 r2a_56 VSS rppd w=2u l=32u
XR2A_56 r2a_56 r2a_57 VSS rppd w=2u l=32u
XR2A_57 r2a_57 r2a_58 VSS rppd w=2u l=32u
XR2A_58 r2a_58 r2a_59 VSS rppd w=2u l=32u
XR2A_59 r2a_59 r2a_60 VSS rppd w=2u l=32u
XR2A_60 r2a_60 r2a_61 VSS rppd w=2u l=32u
XR2A_61 r2a_61 r2a_62 VSS rppd w=2u l=32u
XR2A_62 r2a_62 r2a_63 VSS rppd w=2u l=32u
XR2A_63 r2a_63 r2a_64 VSS rppd w=2u l=32u
XR2A_64 r2a_64 R2A VSS rppd w=2u l=32u
XR2B_00 VB r2b_1 VSS rppd w=2u l=32u
XR2B_01 r2b_1 r2b_2 VSS rppd w=2u l=32u
XR2B_02 r2b_2 r2b_3 VSS rppd w=2u l=32u
XR2B_03 r2b_3 r2b_4 VSS rppd w=2u l=32u
XR2B_04 r2b_4 r2b_5 VSS rppd w=2u l=32u
XR2B_05 r2b_5 r2b_6 VSS rppd w=2u l=32u
XR2B_06 r2b_6 r2b_7 VSS rppd w=2u l=32u
XR2B_07 r2b_7 r2b_8 VSS rppd w=2u l=32u
XR2B_08 r2b_8 r2b_9 VSS rppd w=2u l=32u
XR2B_09 r2b_9 r2b_10 VSS rppd w=2u l=32u
XR2B_10 r2b_10 r2b_11 VSS rppd w=2u l=32u
XR2B_11 r2b_11 r2b_12 VSS rppd w=2u l=32u
XR2B_12 r2b_12 r2b_13 VSS rppd w=2u l=32u
XR2B_13 r2b_13 r2b_14 VSS rppd w=2u l=32u
XR2B_14 r2b_14 r2b_15 VSS rppd w=2u l=32u
XR2B_15 r2b_15 r2b_16 VSS rppd w=2u l=32u
XR2B_16 r2b_16 r2b_17 VSS rppd w=2u l=32u
XR2B_17 r2b_17 r2b_18 VSS rppd w=2u l=32u
XR2B_18 r2b_18 r2b_19 VSS rppd w=2u l=32u
XR2B_19 r2b_19 r2b_20 VSS rppd w=2u l=32u
XR2B_20 r2b_20 r2b_21 VSS rppd w=2u l=32u
XR2B_21 r2b_21 r2b_22 VSS rppd w=2u l=32u
XR2B_22 r2b_22 r2b_23 VSS rppd w=2u l=32u
XR2B_23 r2b_23 r2b_24 VSS rppd w=2u l=32u
XR2B_24 r2b_24 r2b_25 VSS rppd w=2u l=32u
XR2B_25 r2b_25 r2b_26 VSS rppd w=2u l=32u
XR2B_26 r2b_26 r2b_27 VSS rppd w=2u l=32u
XR2B_27 r2b_27 r2b_28 VSS rppd w=2u l=32u
XR2B_28 r2b_28 r2b_29 VSS rppd w=2u l=32u
XR2B_29 r2b_29 r2b_30 VSS rppd w=2u l=32u
XR2B_30 r2b_30 r2b_31 VSS rppd w=2u l=32u
XR2B_31 r2b_31 r2b_32 VSS rppd w=2u l=32u
XR2B_32 r2b_32 r2b_33 VSS rppd w=2u l=32u
XR2B_33 r2b_33 r2b_34 VSS rppd w=2u l=32u
XR2B_34 r2b_34 r2b_35 VSS rppd w=2u l=32u
XR2B_35 r2b_35 r2b_36 VSS rppd w=2u l=32u
XR2B_36 r2b_36 r2b_37 VSS rppd w=2u l=32u
XR2B_37 r2b_37 r2b_38 VSS rppd w=2u l=32u
XR2B_38 r2b_38 r2b_39 VSS rppd w=2u l=32u
XR2B_39 r2b_39 r2b_40 VSS rppd w=2u l=32u
XR2B_40 r2b_40 r2b_41 VSS rppd w=2u l=32u
XR2B_41 r2b_41 r2b_42 VSS rppd w=2u l=32u
XR2B_42 r2b_42 r2b_43 VSS rppd w=2u l=32u
XR2B_43 r2b_43 r2b_44 VSS rppd w=2u l=32u
XR2B_44 r2b_44 r2b_45 VSS rppd w=2u l=32u
XR2B_45 r2b_45 r2b_46 VSS rppd w=2u l=32u
XR2B_46 r2b_46 r2b_47 VSS rppd w=2u l=32u
XR2B_47 r2b_47 r2b_48 VSS rppd w=2u l=32u
XR2B_48 r2b_48 r2b_49 VSS rppd w=2u l=32u
XR2B_49 r2b_49 r2b_50 VSS rppd w=2u l=32u
XR2B_50 r2b_50 r2b_51 VSS rppd w=2u l=32u
XR2B_51 r2b_51 r2b_52 VSS rppd w=2u l=32u
XR2B_52 r2b_52 r2b_53 VSS rppd w=2u l=32u
XR2B_53 r2b_53 r2b_54 VSS rppd w=2u l=32u
XR2B_54 r2b_54 r2b_55 VSS rppd w=2u l=32u
XR2B_55 r2b_55 r2b_56 VSS rppd w=2u l=32u
XR2B_56 r2b_56 r2b_57 VSS rppd w=2u l=32u
XR2B_57 r2b_57 r2b_58 VSS rppd w=2u l=32u
XR2B_58 r2b_58 r2b_59 VSS rppd w=2u l=32u
XR2B_59 r2b_59 r2b_60 VSS rppd w=2u l=32u
XR2B_60 r2b_60 r2b_61 VSS rppd w=2u l=32u
XR2B_61 r2b_61 r2b_62 VSS rppd w=2u l=32u
XR2B_62 r2b_62 r2b_63 VSS rppd w=2u l=32u
XR2B_63 r2b_63 r2b_64 VSS rppd w=2u l=32u
XR2B_64 r2b_64 R2B VSS rppd w=2u l=32u
* r3, 36 units above the trim ladder: 600 mV at code 32 with the foot ladder's 3.8 kohm at slope code 16
XR3_00 VREF r3_1 VSS rppd w=2u l=32u
XR3_01 r3_1 r3_2 VSS rppd w=2u l=32u
XR3_02 r3_2 r3_3 VSS rppd w=2u l=32u
XR3_03 r3_3 r3_4 VSS rppd w=2u l=32u
XR3_04 r3_4 r3_5 VSS rppd w=2u l=32u
XR3_05 r3_5 r3_6 VSS rppd w=2u l=32u
XR3_06 r3_6 r3_7 VSS rppd w=2u l=32u
XR3_07 r3_7 r3_8 VSS rppd w=2u l=32u
XR3_08 r3_8 r3_9 VSS rppd w=2u l=32u
XR3_09 r3_9 r3_10 VSS rppd w=2u l=32u
XR3_10 r3_10 r3_11 VSS rppd w=2u l=32u
XR3_11 r3_11 r3_12 VSS rppd w=2u l=32u
XR3_12 r3_12 r3_13 VSS rppd w=2u l=32u
XR3_13 r3_13 r3_14 VSS rppd w=2u l=32u
XR3_14 r3_14 r3_15 VSS rppd w=2u l=32u
XR3_15 r3_15 r3_16 VSS rppd w=2u l=32u
XR3_16 r3_16 r3_17 VSS rppd w=2u l=32u
XR3_17 r3_17 r3_18 VSS rppd w=2u l=32u
XR3_18 r3_18 r3_19 VSS rppd w=2u l=32u
XR3_19 r3_19 r3_20 VSS rppd w=2u l=32u
XR3_20 r3_20 r3_21 VSS rppd w=2u l=32u
XR3_21 r3_21 r3_22 VSS rppd w=2u l=32u
XR3_22 r3_22 r3_23 VSS rppd w=2u l=32u
XR3_23 r3_23 r3_24 VSS rppd w=2u l=32u
XR3_24 r3_24 r3_25 VSS rppd w=2u l=32u
XR3_25 r3_25 r3_26 VSS rppd w=2u l=32u
XR3_26 r3_26 r3_27 VSS rppd w=2u l=32u
XR3_27 r3_27 r3_28 VSS rppd w=2u l=32u
XR3_28 r3_28 r3_29 VSS rppd w=2u l=32u
XR3_29 r3_29 r3_30 VSS rppd w=2u l=32u
XR3_30 r3_30 r3_31 VSS rppd w=2u l=32u
XR3_31 r3_31 r3_32 VSS rppd w=2u l=32u
XR3_32 r3_32 r3_33 VSS rppd w=2u l=32u
XR3_33 r3_33 r3_34 VSS rppd w=2u l=32u
XR3_34 r3_34 r3_35 VSS rppd w=2u l=32u
XR3_35 r3_35 LAD VSS rppd w=2u l=32u
.ends knit_res
