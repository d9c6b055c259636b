* HELD VP
* One VCO per value, fed through 100 kohm like the comparator's output.
Vvpa vpsa 0 {vhold_a}
Rvpa vpsa vpa 100k
Vvpb vpsb 0 {vhold_b}
Rvpb vpsb vpb 100k
Vvpc vpsc 0 {vhold_c}
Rvpc vpsc vpc 100k

* VCOS
* Each VCO has its own VEX source, so its current is read apart from the load's.
Vvexa vexa 0 {vdd}
Vvexb vexb 0 {vdd}
Vvexc vexc 0 {vdd}
Vload vexl 0 {vdd}
Xa vexa 0 vpa en_i vclka vco
Xb vexb 0 vpb en_i vclkb vco
Xc vexc 0 vpc en_i vclkc vco

* DRV INPUT COPIES
XMPla ina vclka vexl vexl sg13_hv_pmos w=0.6u l=0.45u ng=1
XMNla ina vclka 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
XMPlb inb vclkb vexl vexl sg13_hv_pmos w=0.6u l=0.45u ng=1
XMNlb inb vclkb 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
XMPlc inc vclkc vexl vexl sg13_hv_pmos w=0.6u l=0.45u ng=1
XMNlc inc vclkc 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
Cwa vclka 0 20f
Cwb vclkb 0 20f
Cwc vclkc 0 20f
Cia ina 0 2f
Cib inb 0 2f
Cic inc 0 2f
