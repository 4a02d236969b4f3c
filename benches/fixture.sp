* trim pins at VDD level through 1 kohm, supply through 10 ohm, 5 pF on VREF
Rsup vsup vdd 10
Vvss vss 0 0

* code decoder: bit i of v(code) on pin TRIMi
Vcode code 0 {code}
Bt0 t0 0 v = v(vsup) * (floor(v(code) + 0.5) - 2*floor(v(code)/2 + 0.25))
Bt1 t1 0 v = v(vsup) * (floor(v(code)/2 + 0.25) - 2*floor(v(code)/4 + 0.125))
Bt2 t2 0 v = v(vsup) * (floor(v(code)/4 + 0.125) - 2*floor(v(code)/8 + 0.0625))
Bt3 t3 0 v = v(vsup) * (floor(v(code)/8 + 0.0625) - 2*floor(v(code)/16 + 0.03125))
Bt4 t4 0 v = v(vsup) * (floor(v(code)/16 + 0.03125) - 2*floor(v(code)/32 + 0.015625))
Bt5 t5 0 v = v(vsup) * (floor(v(code)/32 + 0.015625) - 2*floor(v(code)/64 + 0.0078125))
Rt0 t0 trim0 1k
Rt1 t1 trim1 1k
Rt2 t2 trim2 1k
Rt3 t3 trim3 1k
Rt4 t4 trim4 1k
Rt5 t5 trim5 1k

Cload vref vss 5p
XDUT vdd vss vref trim0 trim1 trim2 trim3 trim4 trim5 knitbandgap
