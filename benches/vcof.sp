VCO frequency and current against vp
* written by benches/make_vcof.py

Vvex vex 0 {vdd}
Vdrv vexd 0 {vdd}
Ven ens 0 pulse(0 {vdd} 0.5u 20n 20n 1 2)
Ren ens en_i 10k

* The ring starts parked, with en_i low and vp at the stop end
Vvp vps 0 pwl(0.0u {vdd} 0.9u {vdd} 1.0u {0} 2.9u {0} 3.0u {0.3} 4.9u {0.3} 5.0u {1.8} 12.9u {1.8})
Rvp vps vp 100k

* The vco and drv currents are measured on Vvex and Vdrv
Xvco vex 0 vp en_i vclk vco
Xdrv vexd 0 vclk en_i g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 drv

* drv drives the converter, which feeds the 2 nF domain and a 100 uA load
.include benches/domain.spice
Vconv vexc 0 {vdd}
Xconv vexc vdd 0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 conv
Xdecap vdd 0 decap2n
Bload vdd 0 I=100u*min(max(v(vdd)/0.1,0),1)
.ic v(vdd)=0

.options method=gear reltol=1e-4
.save v(vclk) v(vp) i(Vvex) i(Vdrv)
.tran 2n 13.0u

.meas tran p_0 trig v(vclk) val='vdd/2' td=1.5u rise=1 targ v(vclk) val='vdd/2' td=1.5u rise=11
.meas tran iv_0 avg i(Vvex) from=1.5u to=3.0u
.meas tran id_0 avg i(Vdrv) from=1.5u to=3.0u
.meas tran p_0p3 trig v(vclk) val='vdd/2' td=3.5u rise=1 targ v(vclk) val='vdd/2' td=3.5u rise=11
.meas tran iv_0p3 avg i(Vvex) from=3.5u to=5.0u
.meas tran id_0p3 avg i(Vdrv) from=3.5u to=5.0u
.meas tran p_1p8 trig v(vclk) val='vdd/2' td=7.0u rise=1 targ v(vclk) val='vdd/2' td=7.0u rise=4
.meas tran iv_1p8 avg i(Vvex) from=7.0u to=13.0u
.meas tran id_1p8 avg i(Vdrv) from=7.0u to=13.0u

.meas tran risea_hi when v(vclk)='0.1*vdd' rise=1 td=1.5u
.meas tran riseb_hi when v(vclk)='0.9*vdd' rise=1 td=1.5u
.meas tran risec_hi when v(vclk)='0.9*vdd' rise=2 td=1.5u
.meas tran falla_hi when v(vclk)='0.9*vdd' fall=1 td=1.5u
.meas tran fallb_hi when v(vclk)='0.1*vdd' fall=1 td=1.5u
.meas tran fallc_hi when v(vclk)='0.1*vdd' fall=2 td=1.5u
.meas tran risea_lo when v(vclk)='0.1*vdd' rise=1 td=7.0u
.meas tran riseb_lo when v(vclk)='0.9*vdd' rise=1 td=7.0u
.meas tran risec_lo when v(vclk)='0.9*vdd' rise=2 td=7.0u
.meas tran falla_lo when v(vclk)='0.9*vdd' fall=1 td=7.0u
.meas tran fallb_lo when v(vclk)='0.1*vdd' fall=1 td=7.0u
.meas tran fallc_lo when v(vclk)='0.1*vdd' fall=2 td=7.0u

.meas tran f_vp0_mhz param='10/p_0*1e-6'
.meas tran fmax_mhz param='10/p_0p3*1e-6'
.meas tran f_vp1p8_mhz param='3/p_1p8*1e-6'
.meas tran vclk_rise_hi_ns param='((riseb_hi>risea_hi ? riseb_hi : risec_hi)-risea_hi)*1e9'
.meas tran vclk_fall_hi_ns param='((fallb_hi>falla_hi ? fallb_hi : fallc_hi)-falla_hi)*1e9'
.meas tran vclk_rise_lo_ns param='((riseb_lo>risea_lo ? riseb_lo : risec_lo)-risea_lo)*1e9'
.meas tran vclk_fall_lo_ns param='((fallb_lo>falla_lo ? fallb_lo : fallc_lo)-falla_lo)*1e9'
.meas tran ivex_vp0_ua param='-(iv_0+id_0)*1e6'
.meas tran ivex_vp0p3_ua param='-(iv_0p3+id_0p3)*1e6'
.meas tran ivex_vp1p8_ua param='-(iv_1p8+id_1p8)*1e6'
.meas tran ivco_vp0_ua param='-iv_0*1e6'
.meas tran ivco_vp0p3_ua param='-iv_0p3*1e6'
.meas tran ivco_vp1p8_ua param='-iv_1p8*1e6'
.end
