* two made-up cells for the netlist reader
.subckt cell_one VDD VSS A B
XM1 A B VDD VDD sg13_lv_pmos w=28u l=14u ng=2
XM2 B B VSS VSS sg13_lv_nmos
+ w=8u l=2u
XR1 A VSS VSS rppd w=2u l=32u
.ends cell_one
.subckt cell_two VDD VSS A
XM3 A A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends cell_two
