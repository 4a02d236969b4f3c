* a transistor without its length
.subckt cell_three VDD VSS A
XM1 A A VSS VSS sg13_lv_nmos w=8u
.ends cell_three
