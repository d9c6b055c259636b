VCO alone: frequency, vclk edges and VEX current at three held values of vp

Ven ens 0 pwl(0 0 1u 0 1.02u {vdd})
Ren ens en_i 10k

.param vhold_a=0.3 vhold_b={vdd-1.5} vhold_c={vdd-1}
.include benches/vco_three.spice

.options method=gear reltol=1e-4
.save v(vclka) v(vclkb) v(vclkc) v(vpa) v(vpb) v(vpc) i(Vvexa) i(Vvexb) i(Vvexc)
+ @n.xa.xmpb.nsg13_hv_pmos[ids] @n.xb.xmpb.nsg13_hv_pmos[ids] @n.xc.xmpb.nsg13_hv_pmos[ids]
.tran 1n 20u 0 10n

* FREQUENCY
.meas tran pa trig v(vclka) val='vdd/2' td=8u rise=1 targ v(vclka) val='vdd/2' td=8u rise=11
.meas tran pb trig v(vclkb) val='vdd/2' td=8u rise=1 targ v(vclkb) val='vdd/2' td=8u rise=6
.meas tran pc trig v(vclkc) val='vdd/2' td=8u rise=1 targ v(vclkc) val='vdd/2' td=8u rise=3
.meas tran f_a_mhz param='10/pa*1e-6'
.meas tran f_b_mhz param='5/pb*1e-6'
.meas tran f_c_mhz param='2/pc*1e-6'

* VCLK EDGES, 10 TO 90 %
* When the window opens inside an edge, the end crossing is taken from the following edge.
.meas tran r1a when v(vclka)='0.1*vdd' rise=1 td=10u
.meas tran r2a when v(vclka)='0.9*vdd' rise=1 td=10u
.meas tran r3a when v(vclka)='0.9*vdd' rise=2 td=10u
.meas tran f1a when v(vclka)='0.9*vdd' fall=1 td=10u
.meas tran f2a when v(vclka)='0.1*vdd' fall=1 td=10u
.meas tran f3a when v(vclka)='0.1*vdd' fall=2 td=10u
.meas tran r1b when v(vclkb)='0.1*vdd' rise=1 td=10u
.meas tran r2b when v(vclkb)='0.9*vdd' rise=1 td=10u
.meas tran r3b when v(vclkb)='0.9*vdd' rise=2 td=10u
.meas tran f1b when v(vclkb)='0.9*vdd' fall=1 td=10u
.meas tran f2b when v(vclkb)='0.1*vdd' fall=1 td=10u
.meas tran f3b when v(vclkb)='0.1*vdd' fall=2 td=10u
.meas tran r1c when v(vclkc)='0.1*vdd' rise=1 td=10u
.meas tran r2c when v(vclkc)='0.9*vdd' rise=1 td=10u
.meas tran r3c when v(vclkc)='0.9*vdd' rise=2 td=10u
.meas tran f1c when v(vclkc)='0.9*vdd' fall=1 td=10u
.meas tran f2c when v(vclkc)='0.1*vdd' fall=1 td=10u
.meas tran f3c when v(vclkc)='0.1*vdd' fall=2 td=10u
.meas tran rise_a_ns param='((r2a>r1a ? r2a : r3a)-r1a)*1e9'
.meas tran fall_a_ns param='((f2a>f1a ? f2a : f3a)-f1a)*1e9'
.meas tran rise_b_ns param='((r2b>r1b ? r2b : r3b)-r1b)*1e9'
.meas tran fall_b_ns param='((f2b>f1b ? f2b : f3b)-f1b)*1e9'
.meas tran rise_c_ns param='((r2c>r1c ? r2c : r3c)-r1c)*1e9'
.meas tran fall_c_ns param='((f2c>f1c ? f2c : f3c)-f1c)*1e9'

* CURRENTS, averaged from 10 to 20 us
.meas tran iva avg i(Vvexa) from=10u to=20u
.meas tran ivb avg i(Vvexb) from=10u to=20u
.meas tran ivc avg i(Vvexc) from=10u to=20u
.meas tran iba avg @n.xa.xmpb.nsg13_hv_pmos[ids] from=10u to=20u
.meas tran ibb avg @n.xb.xmpb.nsg13_hv_pmos[ids] from=10u to=20u
.meas tran ibc avg @n.xc.xmpb.nsg13_hv_pmos[ids] from=10u to=20u
.meas tran ivco_a_ua param='-iva*1e6'
.meas tran ivco_b_ua param='-ivb*1e6'
.meas tran ivco_c_ua param='-ivc*1e6'
.meas tran ixmpb_a_na param='iba*1e9'
.meas tran ixmpb_b_na param='ibb*1e9'
.meas tran ixmpb_c_na param='ibc*1e9'
.end
