* knit_slope: three 5-bit ladders, segment i of each shorted by its own switch when SLOPEi is high
* written by spice/knit_slope.py; edit that script, not this file
.subckt knit_slope R2A R2B FOOT LAD VSS SLOPE0 SLOPE1 SLOPE2 SLOPE3 SLOPE4
* lsb at the bottom and msb on top, as in knit_trim; code 16 is the untrimmed setting
* r2 unit 797.4 ohm at tt, 0.28% of r2, about 4.4 ppm/C of vref slope a code; 2 um wide for small contacts
* foot unit 247.6 ohm, 0.3104 of the r2 unit, so a code leaves vref at 27 C in place
* switch i is W0/2^i wide, so a closed switch keeps the same share of its segment at every bit
* r2 switches: W0 26.8 um, a closed one keeps 2.9 to 3.1% of its segment at tt;
* an open one passes at most 0.032% of the segment's current at ff, 85 C, 1.32 V (limit 1%)
* r2a ladder, R2A to VSS
* segment 0, 1 unit
XRA0_00 A1 VSS VSS rppd w=2u l=5.9u
XSA0 A1 SLOPE0 VSS VSS sg13_lv_nmos w=26.8u l=0.13u ng=8
* segment 1, 2 units
XRA1_00 A1_1 A1 VSS rppd w=2u l=5.9u
XRA1_01 A2 A1_1 VSS rppd w=2u l=5.9u
XSA1 A2 SLOPE1 A1 VSS sg13_lv_nmos w=13.4u l=0.13u ng=4
* segment 2, 4 units
XRA2_00 A2_1 A2 VSS rppd w=2u l=5.9u
XRA2_01 A2_2 A2_1 VSS rppd w=2u l=5.9u
XRA2_02 A2_3 A2_2 VSS rppd w=2u l=5.9u
XRA2_03 A3 A2_3 VSS rppd w=2u l=5.9u
XSA2 A3 SLOPE2 A2 VSS sg13_lv_nmos w=6.7u l=0.13u ng=2
* segment 3, 8 units
XRA3_00 A3_1 A3 VSS rppd w=2u l=5.9u
XRA3_01 A3_2 A3_1 VSS rppd w=2u l=5.9u
XRA3_02 A3_3 A3_2 VSS rppd w=2u l=5.9u
XRA3_03 A3_4 A3_3 VSS rppd w=2u l=5.9u
XRA3_04 A3_5 A3_4 VSS rppd w=2u l=5.9u
XRA3_05 A3_6 A3_5 VSS rppd w=2u l=5.9u
XRA3_06 A3_7 A3_6 VSS rppd w=2u l=5.9u
XRA3_07 A4 A3_7 VSS rppd w=2u l=5.9u
XSA3 A4 SLOPE3 A3 VSS sg13_lv_nmos w=3.35u l=0.13u ng=1
* segment 4, 16 units
XRA4_00 A4_1 A4 VSS rppd w=2u l=5.9u
XRA4_01 A4_2 A4_1 VSS rppd w=2u l=5.9u
XRA4_02 A4_3 A4_2 VSS rppd w=2u l=5.9u
XRA4_03 A4_4 A4_3 VSS rppd w=2u l=5.9u
XRA4_04 A4_5 A4_4 VSS rppd w=2u l=5.9u
XRA4_05 A4_6 A4_5 VSS rppd w=2u l=5.9u
XRA4_06 A4_7 A4_6 VSS rppd w=2u l=5.9u
XRA4_07 A4_8 A4_7 VSS rppd w=2u l=5.9u
XRA4_08 A4_9 A4_8 VSS rppd w=2u l=5.9u
XRA4_09 A4_10 A4_9 VSS rppd w=2u l=5.9u
XRA4_10 A4_11 A4_10 VSS rppd w=2u l=5.9u
XRA4_11 A4_12 A4_11 VSS rppd w=2u l=5.9u
XRA4_12 A4_13 A4_12 VSS rppd w=2u l=5.9u
XRA4_13 A4_14 A4_13 VSS rppd w=2u l=5.9u
XRA4_14 A4_15 A4_14 VSS rppd w=2u l=5.9u
XRA4_15 R2A A4_15 VSS rppd w=2u l=5.9u
XSA4 R2A SLOPE4 A4 VSS sg13_lv_nmos w=1.675u l=0.13u ng=1
* r2b ladder, R2B to VSS, equal to r2a
* segment 0, 1 unit
XRB0_00 B1 VSS VSS rppd w=2u l=5.9u
XSB0 B1 SLOPE0 VSS VSS sg13_lv_nmos w=26.8u l=0.13u ng=8
* segment 1, 2 units
XRB1_00 B1_1 B1 VSS rppd w=2u l=5.9u
XRB1_01 B2 B1_1 VSS rppd w=2u l=5.9u
XSB1 B2 SLOPE1 B1 VSS sg13_lv_nmos w=13.4u l=0.13u ng=4
* segment 2, 4 units
XRB2_00 B2_1 B2 VSS rppd w=2u l=5.9u
XRB2_01 B2_2 B2_1 VSS rppd w=2u l=5.9u
XRB2_02 B2_3 B2_2 VSS rppd w=2u l=5.9u
XRB2_03 B3 B2_3 VSS rppd w=2u l=5.9u
XSB2 B3 SLOPE2 B2 VSS sg13_lv_nmos w=6.7u l=0.13u ng=2
* segment 3, 8 units
XRB3_00 B3_1 B3 VSS rppd w=2u l=5.9u
XRB3_01 B3_2 B3_1 VSS rppd w=2u l=5.9u
XRB3_02 B3_3 B3_2 VSS rppd w=2u l=5.9u
XRB3_03 B3_4 B3_3 VSS rppd w=2u l=5.9u
XRB3_04 B3_5 B3_4 VSS rppd w=2u l=5.9u
XRB3_05 B3_6 B3_5 VSS rppd w=2u l=5.9u
XRB3_06 B3_7 B3_6 VSS rppd w=2u l=5.9u
XRB3_07 B4 B3_7 VSS rppd w=2u l=5.9u
XSB3 B4 SLOPE3 B3 VSS sg13_lv_nmos w=3.35u l=0.13u ng=1
* segment 4, 16 units
XRB4_00 B4_1 B4 VSS rppd w=2u l=5.9u
XRB4_01 B4_2 B4_1 VSS rppd w=2u l=5.9u
XRB4_02 B4_3 B4_2 VSS rppd w=2u l=5.9u
XRB4_03 B4_4 B4_3 VSS rppd w=2u l=5.9u
XRB4_04 B4_5 B4_4 VSS rppd w=2u l=5.9u
XRB4_05 B4_6 B4_5 VSS rppd w=2u l=5.9u
XRB4_06 B4_7 B4_6 VSS rppd w=2u l=5.9u
XRB4_07 B4_8 B4_7 VSS rppd w=2u l=5.9u
XRB4_08 B4_9 B4_8 VSS rppd w=2u l=5.9u
XRB4_09 B4_10 B4_9 VSS rppd w=2u l=5.9u
XRB4_10 B4_11 B4_10 VSS rppd w=2u l=5.9u
XRB4_11 B4_12 B4_11 VSS rppd w=2u l=5.9u
XRB4_12 B4_13 B4_12 VSS rppd w=2u l=5.9u
XRB4_13 B4_14 B4_13 VSS rppd w=2u l=5.9u
XRB4_14 B4_15 B4_14 VSS rppd w=2u l=5.9u
XRB4_15 R2B B4_15 VSS rppd w=2u l=5.9u
XSB4 R2B SLOPE4 B4 VSS sg13_lv_nmos w=1.675u l=0.13u ng=1
* foot switches: W0 43.2 um, half the first cut's 86.4 um, whose closed switch kept 2.8 to 2.9%
* and open switch passed at most 0.038% of its segment at ff, 85 C, 1.32 V (limit 1%); about
* twice and half of those by scaling, the foot ladder's step row on the leaf holds the steps
* foot ladder, FOOT to LAD, carries the branch current between r3 and knit_trim's top;
* its sources sit up to about 70 mV above VSS on the trim ladder, which costs a little gate drive
* segment 0, 1 unit
XRF0_00 F1 LAD VSS rppd w=4u l=3.55u
XSF0 F1 SLOPE0 LAD VSS sg13_lv_nmos w=43.2u l=0.13u ng=8
* segment 1, 2 units
XRF1_00 F1_1 F1 VSS rppd w=4u l=3.55u
XRF1_01 F2 F1_1 VSS rppd w=4u l=3.55u
XSF1 F2 SLOPE1 F1 VSS sg13_lv_nmos w=21.6u l=0.13u ng=4
* segment 2, 4 units
XRF2_00 F2_1 F2 VSS rppd w=4u l=3.55u
XRF2_01 F2_2 F2_1 VSS rppd w=4u l=3.55u
XRF2_02 F2_3 F2_2 VSS rppd w=4u l=3.55u
XRF2_03 F3 F2_3 VSS rppd w=4u l=3.55u
XSF2 F3 SLOPE2 F2 VSS sg13_lv_nmos w=10.8u l=0.13u ng=2
* segment 3, 8 units
XRF3_00 F3_1 F3 VSS rppd w=4u l=3.55u
XRF3_01 F3_2 F3_1 VSS rppd w=4u l=3.55u
XRF3_02 F3_3 F3_2 VSS rppd w=4u l=3.55u
XRF3_03 F3_4 F3_3 VSS rppd w=4u l=3.55u
XRF3_04 F3_5 F3_4 VSS rppd w=4u l=3.55u
XRF3_05 F3_6 F3_5 VSS rppd w=4u l=3.55u
XRF3_06 F3_7 F3_6 VSS rppd w=4u l=3.55u
XRF3_07 F4 F3_7 VSS rppd w=4u l=3.55u
XSF3 F4 SLOPE3 F3 VSS sg13_lv_nmos w=5.4u l=0.13u ng=1
* segment 4, 16 units
XRF4_00 F4_1 F4 VSS rppd w=4u l=3.55u
XRF4_01 F4_2 F4_1 VSS rppd w=4u l=3.55u
XRF4_02 F4_3 F4_2 VSS rppd w=4u l=3.55u
XRF4_03 F4_4 F4_3 VSS rppd w=4u l=3.55u
XRF4_04 F4_5 F4_4 VSS rppd w=4u l=3.55u
XRF4_05 F4_6 F4_5 VSS rppd w=4u l=3.55u
XRF4_06 F4_7 F4_6 VSS rppd w=4u l=3.55u
XRF4_07 F4_8 F4_7 VSS rppd w=4u l=3.55u
XRF4_08 F4_9 F4_8 VSS rppd w=4u l=3.55u
XRF4_09 F4_10 F4_9 VSS rppd w=4u l=3.55u
XRF4_10 F4_11 F4_10 VSS rppd w=4u l=3.55u
XRF4_11 F4_12 F4_11 VSS rppd w=4u l=3.55u
XRF4_12 F4_13 F4_12 VSS rppd w=4u l=3.55u
XRF4_13 F4_14 F4_13 VSS rppd w=4u l=3.55u
XRF4_14 F4_15 F4_14 VSS rppd w=4u l=3.55u
XRF4_15 FOOT F4_15 VSS rppd w=4u l=3.55u
XSF4 FOOT SLOPE4 F4 VSS sg13_lv_nmos w=2.7u l=0.13u ng=1
.ends knit_slope
