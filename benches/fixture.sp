* trim pins, slope pins and PD at VDD level through 1 kohm, supply through 10 ohm, 5 pF on VREF
Rsup vsup vdd 10
Vvss vss 0 0

Rt0 t0 trim0 1k
Rt1 t1 trim1 1k
Rt2 t2 trim2 1k
Rt3 t3 trim3 1k
Rt4 t4 trim4 1k
Rt5 t5 trim5 1k
Rs0 s0 slope0 1k
Rs1 s1 slope1 1k
Rs2 s2 slope2 1k
Rs3 s3 slope3 1k
Rs4 s4 slope4 1k
Rpd tpd pd 1k

Cload vref vss 5p
XDUT vdd vss vref trim0 trim1 trim2 trim3 trim4 trim5 slope0 slope1 slope2 slope3 slope4 pd knitbandgap
