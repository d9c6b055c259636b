* Supply, pins and domain of the loop benches. Each deck adds its Ven and Veco sources and its load.
Vvex vex 0 {vdd}
Ren en_src en 1k
Reco eco_src eco 1k
Cen en 0 0.2p    ; pin and wire estimate
Ceco eco 0 0.2p    ; pin and wire estimate

Xdut vex vdd 0 en eco savro
Xdecap vdd 0 decap2n
Vload vdd load 0
