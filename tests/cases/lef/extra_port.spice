* TRIM1 is a port here but has no pin in the synthetic macro
.subckt knitbandgap VDD VSS VREF TRIM0 TRIM1 PD
.ends knitbandgap
