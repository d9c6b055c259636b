VCO start-up: first vclk edge after enable, steady period and VEX current while disabled

Ven ens 0 pwl(0 0 1u 0 1.005u {vdd})
Ren ens en_i 1k

* HELD VP
* One VCO per value, fed through 100 kohm like the comparator's output.
Vvpa vpsa 0 1.75
Rvpa vpsa vpa 100k
Vvpb vpsb 0 1.85
Rvpb vpsb vpb 100k
Vvpc vpsc 0 1.95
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

.options method=gear reltol=1e-4
.save v(en_i) v(vclka) v(vclkb) v(vclkc) i(Vvexa) i(Vvexb) i(Vvexc)
.tran 1n 16u 0 5n

* FIRST EDGE AFTER ENABLE
.meas tran ta trig v(en_i) val='vdd/2' rise=1 targ v(vclka) val='vdd/2' rise=1
.meas tran tb trig v(en_i) val='vdd/2' rise=1 targ v(vclkb) val='vdd/2' rise=1
.meas tran tc trig v(en_i) val='vdd/2' rise=1 targ v(vclkc) val='vdd/2' rise=1
.meas tran first_ns_a param='ta*1e9'
.meas tran first_ns_b param='tb*1e9'
.meas tran first_ns_c param='tc*1e9'

* FIRST CYCLE
* Shorter than the steady period means the start-up ran fast.
.meas tran ca trig v(vclka) val='vdd/2' rise=1 targ v(vclka) val='vdd/2' rise=2
.meas tran cb trig v(vclkb) val='vdd/2' rise=1 targ v(vclkb) val='vdd/2' rise=2
.meas tran cc trig v(vclkc) val='vdd/2' rise=1 targ v(vclkc) val='vdd/2' rise=2
.meas tran cycle1_ns_a param='ca*1e9'
.meas tran cycle1_ns_b param='cb*1e9'
.meas tran cycle1_ns_c param='cc*1e9'

* STEADY PERIOD, from 8 us
.meas tran pa trig v(vclka) val='vdd/2' td=8u rise=1 targ v(vclka) val='vdd/2' td=8u rise=4
.meas tran pb trig v(vclkb) val='vdd/2' td=8u rise=1 targ v(vclkb) val='vdd/2' td=8u rise=3
.meas tran pc trig v(vclkc) val='vdd/2' td=8u rise=1 targ v(vclkc) val='vdd/2' td=8u rise=2
.meas tran period_ns_a param='pa/3*1e9'
.meas tran period_ns_b param='pb/2*1e9'
.meas tran period_ns_c param='pc*1e9'

* VEX CURRENT WITH EN_I LOW, all three VCOs
.meas tran iva avg i(Vvexa) from=0 to=0.8u
.meas tran ivb avg i(Vvexb) from=0 to=0.8u
.meas tran ivc avg i(Vvexc) from=0 to=0.8u
.meas tran ivex_off_na param='-(iva+ivb+ivc)*1e9'
.end
