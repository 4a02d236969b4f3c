* ports of the synthetic macro that tests/test_lef.py draws
.subckt knitbandgap VDD VSS VREF
+ TRIM0 PD
.ends knitbandgap
