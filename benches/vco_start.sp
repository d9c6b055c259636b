VCO start-up: first vclk edge after enable, steady period and VEX current while disabled

Ven ens 0 pwl(0 0 1u 0 1.005u {vdd})
Ren ens en_i 1k

.param vhold_a=1.75 vhold_b=1.85 vhold_c=1.95
.include benches/vco_three.spice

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
