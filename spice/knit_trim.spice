* knit_trim: segment i holds 2^i units and is shorted by switch i when TRIMi is high
* written by spice/knit_trim.py; edit that script, not this file
.subckt knit_trim LAD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
* unit near 221 ohm at tt and 27 C, 4 um wide so its contacts stay within 8% of it
* 3.135 um long, so the largest step stays under 0.8 mV where a closed switch keeps least (ff, 1.32 V, 0 C)
* switch i is W0/2^i wide, so every shorted segment keeps 3% of itself and the steps stay equal
* lsb at VSS and msb on top: a switch that loses gate drive shortens a carry step
* segment 0, 1 units
XR0_00 S1 VSS VSS rppd w=4u l=3.135u
XS0 S1 TRIM0 VSS VSS sg13_lv_nmos w=96u l=0.13u ng=8
* segment 1, 2 units
XR1_00 S1_1 S1 VSS rppd w=4u l=3.135u
XR1_01 S2 S1_1 VSS rppd w=4u l=3.135u
XS1 S2 TRIM1 S1 VSS sg13_lv_nmos w=48u l=0.13u ng=4
* segment 2, 4 units
XR2_00 S2_1 S2 VSS rppd w=4u l=3.135u
XR2_01 S2_2 S2_1 VSS rppd w=4u l=3.135u
XR2_02 S2_3 S2_2 VSS rppd w=4u l=3.135u
XR2_03 S3 S2_3 VSS rppd w=4u l=3.135u
XS2 S3 TRIM2 S2 VSS sg13_lv_nmos w=24u l=0.13u ng=2
* segment 3, 8 units
XR3_00 S3_1 S3 VSS rppd w=4u l=3.135u
XR3_01 S3_2 S3_1 VSS rppd w=4u l=3.135u
XR3_02 S3_3 S3_2 VSS rppd w=4u l=3.135u
XR3_03 S3_4 S3_3 VSS rppd w=4u l=3.135u
XR3_04 S3_5 S3_4 VSS rppd w=4u l=3.135u
XR3_05 S3_6 S3_5 VSS rppd w=4u l=3.135u
XR3_06 S3_7 S3_6 VSS rppd w=4u l=3.135u
XR3_07 S4 S3_7 VSS rppd w=4u l=3.135u
XS3 S4 TRIM3 S3 VSS sg13_lv_nmos w=12u l=0.13u ng=1
* segment 4, 16 units
XR4_00 S4_1 S4 VSS rppd w=4u l=3.135u
XR4_01 S4_2 S4_1 VSS rppd w=4u l=3.135u
XR4_02 S4_3 S4_2 VSS rppd w=4u l=3.135u
XR4_03 S4_4 S4_3 VSS rppd w=4u l=3.135u
XR4_04 S4_5 S4_4 VSS rppd w=4u l=3.135u
XR4_05 S4_6 S4_5 VSS rppd w=4u l=3.135u
XR4_06 S4_7 S4_6 VSS rppd w=4u l=3.135u
XR4_07 S4_8 S4_7 VSS rppd w=4u l=3.135u
XR4_08 S4_9 S4_8 VSS rppd w=4u l=3.135u
XR4_09 S4_10 S4_9 VSS rppd w=4u l=3.135u
XR4_10 S4_11 S4_10 VSS rppd w=4u l=3.135u
XR4_11 S4_12 S4_11 VSS rppd w=4u l=3.135u
XR4_12 S4_13 S4_12 VSS rppd w=4u l=3.135u
XR4_13 S4_14 S4_13 VSS rppd w=4u l=3.135u
XR4_14 S4_15 S4_14 VSS rppd w=4u l=3.135u
XR4_15 S5 S4_15 VSS rppd w=4u l=3.135u
XS4 S5 TRIM4 S4 VSS sg13_lv_nmos w=6u l=0.13u ng=1
* segment 5, 32 units
XR5_00 S5_1 S5 VSS rppd w=4u l=3.135u
XR5_01 S5_2 S5_1 VSS rppd w=4u l=3.135u
XR5_02 S5_3 S5_2 VSS rppd w=4u l=3.135u
XR5_03 S5_4 S5_3 VSS rppd w=4u l=3.135u
XR5_04 S5_5 S5_4 VSS rppd w=4u l=3.135u
XR5_05 S5_6 S5_5 VSS rppd w=4u l=3.135u
XR5_06 S5_7 S5_6 VSS rppd w=4u l=3.135u
XR5_07 S5_8 S5_7 VSS rppd w=4u l=3.135u
XR5_08 S5_9 S5_8 VSS rppd w=4u l=3.135u
XR5_09 S5_10 S5_9 VSS rppd w=4u l=3.135u
XR5_10 S5_11 S5_10 VSS rppd w=4u l=3.135u
XR5_11 S5_12 S5_11 VSS rppd w=4u l=3.135u
XR5_12 S5_13 S5_12 VSS rppd w=4u l=3.135u
XR5_13 S5_14 S5_13 VSS rppd w=4u l=3.135u
XR5_14 S5_15 S5_14 VSS rppd w=4u l=3.135u
XR5_15 S5_16 S5_15 VSS rppd w=4u l=3.135u
XR5_16 S5_17 S5_16 VSS rppd w=4u l=3.135u
XR5_17 S5_18 S5_17 VSS rppd w=4u l=3.135u
XR5_18 S5_19 S5_18 VSS rppd w=4u l=3.135u
XR5_19 S5_20 S5_19 VSS rppd w=4u l=3.135u
XR5_20 S5_21 S5_20 VSS rppd w=4u l=3.135u
XR5_21 S5_22 S5_21 VSS rppd w=4u l=3.135u
XR5_22 S5_23 S5_22 VSS rppd w=4u l=3.135u
XR5_23 S5_24 S5_23 VSS rppd w=4u l=3.135u
XR5_24 S5_25 S5_24 VSS rppd w=4u l=3.135u
XR5_25 S5_26 S5_25 VSS rppd w=4u l=3.135u
XR5_26 S5_27 S5_26 VSS rppd w=4u l=3.135u
XR5_27 S5_28 S5_27 VSS rppd w=4u l=3.135u
XR5_28 S5_29 S5_28 VSS rppd w=4u l=3.135u
XR5_29 S5_30 S5_29 VSS rppd w=4u l=3.135u
XR5_30 S5_31 S5_30 VSS rppd w=4u l=3.135u
XR5_31 FX S5_31 VSS rppd w=4u l=3.135u
XS5 FX TRIM5 S5 VSS sg13_lv_nmos w=3u l=0.13u ng=1
* 5 fixed units centre code 32 on 600 mV
XRF_00 F_1 FX VSS rppd w=4u l=3.135u
XRF_01 F_2 F_1 VSS rppd w=4u l=3.135u
XRF_02 F_3 F_2 VSS rppd w=4u l=3.135u
XRF_03 F_4 F_3 VSS rppd w=4u l=3.135u
XRF_04 LAD F_4 VSS rppd w=4u l=3.135u
.ends knit_trim
