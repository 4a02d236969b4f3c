* knitbandgap: trimmed 600 mV bandgap reference
.subckt knitbandgap VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 SLOPE0 SLOPE1 SLOPE2 SLOPE3 SLOPE4 PD
XCORE VDD VSS VG VA VB VQ2 VREF FOOT PDB R2A R2B knit_core
XPAIR VB VA DP DN TAIL VSS knit_pair
XAMP VDD VSS DP DN TAIL VG NB PDB knit_amp
XBIAS VDD VSS NB SU PD PDB knit_bias
XSTART VDD VSS VA VB VQ2 NB SU PDB knit_startup
XTRIM LAD VSS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 knit_trim
XSLOPE R2A R2B FOOT LAD VSS SLOPE0 SLOPE1 SLOPE2 SLOPE3 SLOPE4 knit_slope
.ends knitbandgap
