VCO frequency and current against vp
* written by benches/make_vcof.py

Vvex vex 0 {vdd}
Vdrv vexd 0 {vdd}
Ven ens 0 pulse(0 {vdd} 0.5u 20n 20n 1 2)
Ren ens en_i 10k

* The ring starts parked, with en_i low and vp at the stop end
Vvp vps 0 pwl(0.0u {vdd} 0.9u {vdd} 1.0u {0} 3.9u {0} 4.0u {0.3} 6.9u {0.3} 7.0u {0.6} 9.9u {0.6} 10.0u {0.9} 12.9u {0.9} 13.0u {1.2} 16.9u {1.2} 17.0u {1.5} 21.9u {1.5} 22.0u {1.8} 29.9u {1.8} 30.0u {2.1} 35.9u {2.1} 36.0u {vdd-0.8} 47.9u {vdd-0.8} 48.0u {vdd-0.6} 53.9u {vdd-0.6} 54.0u {vdd} 58.9u {vdd})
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
.tran 2n 59.0u

.meas tran p_0 trig v(vclk) val='vdd/2' td=2.0u rise=1 targ v(vclk) val='vdd/2' td=2.0u rise=11
.meas tran iv_0 avg i(Vvex) from=2.0u to=4.0u
.meas tran id_0 avg i(Vdrv) from=2.0u to=4.0u
.meas tran p_0p3 trig v(vclk) val='vdd/2' td=5.0u rise=1 targ v(vclk) val='vdd/2' td=5.0u rise=11
.meas tran iv_0p3 avg i(Vvex) from=5.0u to=7.0u
.meas tran id_0p3 avg i(Vdrv) from=5.0u to=7.0u
.meas tran p_0p6 trig v(vclk) val='vdd/2' td=8.0u rise=1 targ v(vclk) val='vdd/2' td=8.0u rise=11
.meas tran iv_0p6 avg i(Vvex) from=8.0u to=10.0u
.meas tran id_0p6 avg i(Vdrv) from=8.0u to=10.0u
.meas tran p_0p9 trig v(vclk) val='vdd/2' td=11.0u rise=1 targ v(vclk) val='vdd/2' td=11.0u rise=9
.meas tran iv_0p9 avg i(Vvex) from=11.0u to=13.0u
.meas tran id_0p9 avg i(Vdrv) from=11.0u to=13.0u
.meas tran p_1p2 trig v(vclk) val='vdd/2' td=14.0u rise=1 targ v(vclk) val='vdd/2' td=14.0u rise=6
.meas tran iv_1p2 avg i(Vvex) from=14.0u to=17.0u
.meas tran id_1p2 avg i(Vdrv) from=14.0u to=17.0u
.meas tran p_1p5 trig v(vclk) val='vdd/2' td=18.0u rise=1 targ v(vclk) val='vdd/2' td=18.0u rise=5
.meas tran iv_1p5 avg i(Vvex) from=18.0u to=22.0u
.meas tran id_1p5 avg i(Vdrv) from=18.0u to=22.0u
.meas tran p_1p8 trig v(vclk) val='vdd/2' td=24.0u rise=1 targ v(vclk) val='vdd/2' td=24.0u rise=4
.meas tran iv_1p8 avg i(Vvex) from=24.0u to=30.0u
.meas tran id_1p8 avg i(Vdrv) from=24.0u to=30.0u
.meas tran hi_2p1 max v(vclk) from=32.0u to=36.0u
.meas tran lo_2p1 min v(vclk) from=32.0u to=36.0u
.meas tran iv_2p1 avg i(Vvex) from=32.0u to=36.0u
.meas tran id_2p1 avg i(Vdrv) from=32.0u to=36.0u
.meas tran hi_vexm0p8 max v(vclk) from=39.0u to=48.0u
.meas tran lo_vexm0p8 min v(vclk) from=39.0u to=48.0u
.meas tran iv_vexm0p8 avg i(Vvex) from=39.0u to=48.0u
.meas tran id_vexm0p8 avg i(Vdrv) from=39.0u to=48.0u
.meas tran hi_vexm0p6 max v(vclk) from=50.0u to=54.0u
.meas tran lo_vexm0p6 min v(vclk) from=50.0u to=54.0u
.meas tran iv_vexm0p6 avg i(Vvex) from=50.0u to=54.0u
.meas tran id_vexm0p6 avg i(Vdrv) from=50.0u to=54.0u
.meas tran hi_vex max v(vclk) from=56.0u to=59.0u
.meas tran lo_vex min v(vclk) from=56.0u to=59.0u
.meas tran iv_vex avg i(Vvex) from=56.0u to=59.0u
.meas tran id_vex avg i(Vdrv) from=56.0u to=59.0u

.meas tran risea_hi when v(vclk)='0.1*vdd' rise=1 td=2.0u
.meas tran riseb_hi when v(vclk)='0.9*vdd' rise=1 td=2.0u
.meas tran risec_hi when v(vclk)='0.9*vdd' rise=2 td=2.0u
.meas tran falla_hi when v(vclk)='0.9*vdd' fall=1 td=2.0u
.meas tran fallb_hi when v(vclk)='0.1*vdd' fall=1 td=2.0u
.meas tran fallc_hi when v(vclk)='0.1*vdd' fall=2 td=2.0u
.meas tran risea_lo when v(vclk)='0.1*vdd' rise=1 td=24.0u
.meas tran riseb_lo when v(vclk)='0.9*vdd' rise=1 td=24.0u
.meas tran risec_lo when v(vclk)='0.9*vdd' rise=2 td=24.0u
.meas tran falla_lo when v(vclk)='0.9*vdd' fall=1 td=24.0u
.meas tran fallb_lo when v(vclk)='0.1*vdd' fall=1 td=24.0u
.meas tran fallc_lo when v(vclk)='0.1*vdd' fall=2 td=24.0u

.meas tran f_vp0_mhz param='10/p_0*1e-6'
.meas tran fmax_mhz param='10/p_0p3*1e-6'
.meas tran f_vp0p6_mhz param='10/p_0p6*1e-6'
.meas tran f_vp0p9_mhz param='8/p_0p9*1e-6'
.meas tran f_vp1p2_mhz param='5/p_1p2*1e-6'
.meas tran f_vp1p5_mhz param='4/p_1p5*1e-6'
.meas tran f_vp1p8_mhz param='3/p_1p8*1e-6'
.meas tran vclk_pp_vp2p1_mv param='(hi_2p1-lo_2p1)*1e3'
.meas tran vclk_pp_vpvexm0p8_mv param='(hi_vexm0p8-lo_vexm0p8)*1e3'
.meas tran vclk_pp_vpvexm0p6_mv param='(hi_vexm0p6-lo_vexm0p6)*1e3'
.meas tran vclk_pp_vpvex_mv param='(hi_vex-lo_vex)*1e3'
.meas tran vclk_rise_hi_ns param='((riseb_hi>risea_hi ? riseb_hi : risec_hi)-risea_hi)*1e9'
.meas tran vclk_fall_hi_ns param='((fallb_hi>falla_hi ? fallb_hi : fallc_hi)-falla_hi)*1e9'
.meas tran vclk_rise_lo_ns param='((riseb_lo>risea_lo ? riseb_lo : risec_lo)-risea_lo)*1e9'
.meas tran vclk_fall_lo_ns param='((fallb_lo>falla_lo ? fallb_lo : fallc_lo)-falla_lo)*1e9'
.meas tran ivex_vp0_ua param='-(iv_0+id_0)*1e6'
.meas tran ivex_vp0p3_ua param='-(iv_0p3+id_0p3)*1e6'
.meas tran ivex_vp0p6_ua param='-(iv_0p6+id_0p6)*1e6'
.meas tran ivex_vp0p9_ua param='-(iv_0p9+id_0p9)*1e6'
.meas tran ivex_vp1p2_ua param='-(iv_1p2+id_1p2)*1e6'
.meas tran ivex_vp1p5_ua param='-(iv_1p5+id_1p5)*1e6'
.meas tran ivex_vp1p8_ua param='-(iv_1p8+id_1p8)*1e6'
.meas tran ivex_vp2p1_ua param='-(iv_2p1+id_2p1)*1e6'
.meas tran ivex_vpvexm0p8_ua param='-(iv_vexm0p8+id_vexm0p8)*1e6'
.meas tran ivex_vpvexm0p6_ua param='-(iv_vexm0p6+id_vexm0p6)*1e6'
.meas tran ivex_vpvex_ua param='-(iv_vex+id_vex)*1e6'
.meas tran ivco_vp0_ua param='-iv_0*1e6'
.meas tran ivco_vp0p3_ua param='-iv_0p3*1e6'
.meas tran ivco_vp0p6_ua param='-iv_0p6*1e6'
.meas tran ivco_vp0p9_ua param='-iv_0p9*1e6'
.meas tran ivco_vp1p2_ua param='-iv_1p2*1e6'
.meas tran ivco_vp1p5_ua param='-iv_1p5*1e6'
.meas tran ivco_vp1p8_ua param='-iv_1p8*1e6'
.meas tran ivco_vp2p1_ua param='-iv_2p1*1e6'
.meas tran ivco_vpvexm0p8_ua param='-iv_vexm0p8*1e6'
.meas tran ivco_vpvexm0p6_ua param='-iv_vexm0p6*1e6'
.meas tran ivco_vpvex_ua param='-iv_vex*1e6'
.end
