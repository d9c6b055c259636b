drv and conv on the 2 nF domain at 100 uA, clocked at 1 MHz and then at 10 MHz
.param iload=100u
.param cbottom=0.38p  ; conv's bottom-plate estimate
.param t1=20u t2=25u f1m=1e6 f10m=10e6

.include benches/domain.spice

* SUPPLIES
* drv has its own VEX source so that its gate-drive current can be read alone.
Vvex vex 0 {vdd}
Vdrv vexd 0 {vdd}

* CLOCK, 3 ns edges, twenty cycles at 1 MHz then 10 MHz
V1m ck1 0 pulse(0 {vdd} 0 3n 3n 497n 1u 20)
V10m ck ck1 pulse(0 {vdd} {t1} 3n 3n 47n 100n)
Rclk ck vclk 1k
Cwvclk vclk 0 20f  ; as in savro

* ENABLE
Ven ens 0 pwl(0 0 0.5u 0 0.505u {vdd})
Ren ens en_i 1k
Cwen_i en_i 0 20f

* DRIVER, CONVERTER AND DOMAIN
Xdrv vexd 0 vclk en_i g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 drv
Xconv vex vc 0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 conv
Vout vc vdd 0
Xdecap vdd 0 decap2n
Bload vdd 0 I={iload}*min(max(v(vdd)/0.1,0),1)

* PRECHARGE
* VDD is brought near its 1 MHz level before enable, because at 1 MHz the rail settles with
* a time constant near 7 us.
Ipre 0 vdd pwl(0 0 50n 0 60n 1.9m 440n 1.9m 450n 0)

* WIRES BETWEEN BLOCKS, AS IN SAVRO
Cwg1 g1 0 40f
Cwg2 g2 0 40f
Cwg3 g3 0 40f
Cwg4 g4 0 40f
Cwg5 g5 0 40f
Cwg6 g6 0 40f
Cwg7 g7 0 40f
Cwg8 g8 0 40f
Cwg9 g9 0 40f
Cwg10 g10 0 40f
Cwg11 g11 0 40f
Cwg12 g12 0 40f
Cwg13 g13 0 40f
Cwg14 g14 0 40f

.ic v(vdd)=0
.options method=gear reltol=1e-4
.save v(vdd) v(vclk) i(Vvex) i(Vdrv) i(Vout) v(xconv.b1) v(xconv.b2) v(xconv.b3) v(xconv.b4)
+ v(xconv.t1) v(xconv.t2) v(xconv.t3) v(xconv.t4) v(xconv.t5)
+ @n.xconv.xm1.nsg13_hv_pmos[cjd] @n.xconv.xm2.nsg13_hv_pmos[cjd] @n.xconv.xm2.nsg13_hv_pmos[cjs]
+ @n.xconv.xm3.nsg13_hv_nmos[cjd] @n.xconv.xm3.nsg13_hv_nmos[cjs] @n.xconv.xm4.nsg13_hv_nmos[cjd]
+ @n.xconv.xm4.nsg13_hv_nmos[cjs] @n.xconv.xm5.nsg13_hv_nmos[cjd] @n.xconv.xm5.nsg13_hv_nmos[cjs]
+ @n.xconv.xm6.nsg13_hv_nmos[cjd] @n.xconv.xm7.nsg13_hv_nmos[cjd] @n.xconv.xm8.nsg13_hv_nmos[cjd]
+ @n.xconv.xm9.nsg13_hv_nmos[cjd] @n.xconv.xm10.nsg13_hv_nmos[cjd] @n.xconv.xm11.nsg13_hv_nmos[cjd]
+ @n.xconv.xm12.nsg13_hv_nmos[cjd] @n.xconv.xm13.nsg13_hv_nmos[cjd] @n.xconv.xm14.nsg13_hv_nmos[cjd]
+ v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(g7) v(g8) v(g9) v(g10) v(g11) v(g12) v(g13) v(g14)
.tran 1n {t2} 0 10n

* MEASUREMENTS AT 1 MHZ
.meas tran vdd_1m avg v(vdd) from=15u to=20u
.meas tran vdd_1m_a find v(vdd) at=15u
.meas tran vdd_1m_b find v(vdd) at=20u
.meas tran idrv_1m avg i(Vdrv) from=15u to=20u
.meas tran ivex_1m avg i(Vvex) from=15u to=20u
.meas tran iout_1m avg i(Vout) from=15u to=20u
.meas tran swing_b1_1m pp v(xconv.b1) from=15u to=20u
.meas tran swing_b2_1m pp v(xconv.b2) from=15u to=20u
.meas tran swing_b3_1m pp v(xconv.b3) from=15u to=20u
.meas tran swing_b4_1m pp v(xconv.b4) from=15u to=20u
.meas tran swing_t1_1m pp v(xconv.t1) from=15u to=20u
.meas tran swing_t2_1m pp v(xconv.t2) from=15u to=20u
.meas tran swing_t3_1m pp v(xconv.t3) from=15u to=20u
.meas tran swing_t4_1m pp v(xconv.t4) from=15u to=20u
.meas tran swing_t5_1m pp v(xconv.t5) from=15u to=20u
.meas tran cjd_m1_1m avg @n.xconv.xm1.nsg13_hv_pmos[cjd] from=15u to=20u
.meas tran cjd_m2_1m avg @n.xconv.xm2.nsg13_hv_pmos[cjd] from=15u to=20u
.meas tran cjs_m2_1m avg @n.xconv.xm2.nsg13_hv_pmos[cjs] from=15u to=20u
.meas tran cjd_m3_1m avg @n.xconv.xm3.nsg13_hv_nmos[cjd] from=15u to=20u
.meas tran cjs_m3_1m avg @n.xconv.xm3.nsg13_hv_nmos[cjs] from=15u to=20u
.meas tran cjd_m4_1m avg @n.xconv.xm4.nsg13_hv_nmos[cjd] from=15u to=20u
.meas tran cjs_m4_1m avg @n.xconv.xm4.nsg13_hv_nmos[cjs] from=15u to=20u
.meas tran cjd_m5_1m avg @n.xconv.xm5.nsg13_hv_nmos[cjd] from=15u to=20u
.meas tran cjs_m5_1m avg @n.xconv.xm5.nsg13_hv_nmos[cjs] from=15u to=20u
.meas tran cjd_m6_1m avg @n.xconv.xm6.nsg13_hv_nmos[cjd] from=15u to=20u
.meas tran cjd_m7_1m avg @n.xconv.xm7.nsg13_hv_nmos[cjd] from=15u to=20u
.meas tran cjd_m8_1m avg @n.xconv.xm8.nsg13_hv_nmos[cjd] from=15u to=20u
.meas tran cjd_m9_1m avg @n.xconv.xm9.nsg13_hv_nmos[cjd] from=15u to=20u
.meas tran cjd_m10_1m avg @n.xconv.xm10.nsg13_hv_nmos[cjd] from=15u to=20u
.meas tran cjd_m11_1m avg @n.xconv.xm11.nsg13_hv_nmos[cjd] from=15u to=20u
.meas tran cjd_m12_1m avg @n.xconv.xm12.nsg13_hv_nmos[cjd] from=15u to=20u
.meas tran cjd_m13_1m avg @n.xconv.xm13.nsg13_hv_nmos[cjd] from=15u to=20u
.meas tran cjd_m14_1m avg @n.xconv.xm14.nsg13_hv_nmos[cjd] from=15u to=20u

* Dead time runs from the last gate of one phase through half VEX to the first gate of the
* other, and edges from 10 to 90 %, each searched from 20 ns before its vclk edge.
.meas tran off21_g6_1m when v(g6)={vdd/2} fall=1 td={18u-20n}
.meas tran off21_g7_1m when v(g7)={vdd/2} fall=1 td={18u-20n}
.meas tran off21_g8_1m when v(g8)={vdd/2} fall=1 td={18u-20n}
.meas tran off21_g9_1m when v(g9)={vdd/2} fall=1 td={18u-20n}
.meas tran off21_g10_1m when v(g10)={vdd/2} fall=1 td={18u-20n}
.meas tran off21_g11_1m when v(g11)={vdd/2} fall=1 td={18u-20n}
.meas tran off21_g12_1m when v(g12)={vdd/2} fall=1 td={18u-20n}
.meas tran off21_g13_1m when v(g13)={vdd/2} fall=1 td={18u-20n}
.meas tran off21_g14_1m when v(g14)={vdd/2} fall=1 td={18u-20n}
.meas tran on21_g1_1m when v(g1)={vdd/2} fall=1 td={18u-20n}
.meas tran on21_g2_1m when v(g2)={vdd/2} fall=1 td={18u-20n}
.meas tran on21_g3_1m when v(g3)={vdd/2} rise=1 td={18u-20n}
.meas tran on21_g4_1m when v(g4)={vdd/2} rise=1 td={18u-20n}
.meas tran on21_g5_1m when v(g5)={vdd/2} rise=1 td={18u-20n}
.meas tran off12_g1_1m when v(g1)={vdd/2} rise=1 td={18.5u-20n}
.meas tran off12_g2_1m when v(g2)={vdd/2} rise=1 td={18.5u-20n}
.meas tran off12_g3_1m when v(g3)={vdd/2} fall=1 td={18.5u-20n}
.meas tran off12_g4_1m when v(g4)={vdd/2} fall=1 td={18.5u-20n}
.meas tran off12_g5_1m when v(g5)={vdd/2} fall=1 td={18.5u-20n}
.meas tran on12_g6_1m when v(g6)={vdd/2} rise=1 td={18.5u-20n}
.meas tran on12_g7_1m when v(g7)={vdd/2} rise=1 td={18.5u-20n}
.meas tran on12_g8_1m when v(g8)={vdd/2} rise=1 td={18.5u-20n}
.meas tran on12_g9_1m when v(g9)={vdd/2} rise=1 td={18.5u-20n}
.meas tran on12_g10_1m when v(g10)={vdd/2} rise=1 td={18.5u-20n}
.meas tran on12_g11_1m when v(g11)={vdd/2} rise=1 td={18.5u-20n}
.meas tran on12_g12_1m when v(g12)={vdd/2} rise=1 td={18.5u-20n}
.meas tran on12_g13_1m when v(g13)={vdd/2} rise=1 td={18.5u-20n}
.meas tran on12_g14_1m when v(g14)={vdd/2} rise=1 td={18.5u-20n}
.meas tran edge21_g6_1m trig v(g6) val={0.9*vdd} fall=1 td={18u-20n} targ v(g6) val={0.1*vdd} fall=1 td={18u-20n}
.meas tran edge21_g7_1m trig v(g7) val={0.9*vdd} fall=1 td={18u-20n} targ v(g7) val={0.1*vdd} fall=1 td={18u-20n}
.meas tran edge21_g8_1m trig v(g8) val={0.9*vdd} fall=1 td={18u-20n} targ v(g8) val={0.1*vdd} fall=1 td={18u-20n}
.meas tran edge21_g9_1m trig v(g9) val={0.9*vdd} fall=1 td={18u-20n} targ v(g9) val={0.1*vdd} fall=1 td={18u-20n}
.meas tran edge21_g10_1m trig v(g10) val={0.9*vdd} fall=1 td={18u-20n} targ v(g10) val={0.1*vdd} fall=1 td={18u-20n}
.meas tran edge21_g11_1m trig v(g11) val={0.9*vdd} fall=1 td={18u-20n} targ v(g11) val={0.1*vdd} fall=1 td={18u-20n}
.meas tran edge21_g12_1m trig v(g12) val={0.9*vdd} fall=1 td={18u-20n} targ v(g12) val={0.1*vdd} fall=1 td={18u-20n}
.meas tran edge21_g13_1m trig v(g13) val={0.9*vdd} fall=1 td={18u-20n} targ v(g13) val={0.1*vdd} fall=1 td={18u-20n}
.meas tran edge21_g14_1m trig v(g14) val={0.9*vdd} fall=1 td={18u-20n} targ v(g14) val={0.1*vdd} fall=1 td={18u-20n}
.meas tran edge21_g1_1m trig v(g1) val={0.9*vdd} fall=1 td={18u-20n} targ v(g1) val={0.1*vdd} fall=1 td={18u-20n}
.meas tran edge21_g2_1m trig v(g2) val={0.9*vdd} fall=1 td={18u-20n} targ v(g2) val={0.1*vdd} fall=1 td={18u-20n}
.meas tran edge21_g3_1m trig v(g3) val={0.1*vdd} rise=1 td={18u-20n} targ v(g3) val={0.9*vdd} rise=1 td={18u-20n}
.meas tran edge21_g4_1m trig v(g4) val={0.1*vdd} rise=1 td={18u-20n} targ v(g4) val={0.9*vdd} rise=1 td={18u-20n}
.meas tran edge21_g5_1m trig v(g5) val={0.1*vdd} rise=1 td={18u-20n} targ v(g5) val={0.9*vdd} rise=1 td={18u-20n}
.meas tran edge12_g1_1m trig v(g1) val={0.1*vdd} rise=1 td={18.5u-20n} targ v(g1) val={0.9*vdd} rise=1 td={18.5u-20n}
.meas tran edge12_g2_1m trig v(g2) val={0.1*vdd} rise=1 td={18.5u-20n} targ v(g2) val={0.9*vdd} rise=1 td={18.5u-20n}
.meas tran edge12_g3_1m trig v(g3) val={0.9*vdd} fall=1 td={18.5u-20n} targ v(g3) val={0.1*vdd} fall=1 td={18.5u-20n}
.meas tran edge12_g4_1m trig v(g4) val={0.9*vdd} fall=1 td={18.5u-20n} targ v(g4) val={0.1*vdd} fall=1 td={18.5u-20n}
.meas tran edge12_g5_1m trig v(g5) val={0.9*vdd} fall=1 td={18.5u-20n} targ v(g5) val={0.1*vdd} fall=1 td={18.5u-20n}
.meas tran edge12_g6_1m trig v(g6) val={0.1*vdd} rise=1 td={18.5u-20n} targ v(g6) val={0.9*vdd} rise=1 td={18.5u-20n}
.meas tran edge12_g7_1m trig v(g7) val={0.1*vdd} rise=1 td={18.5u-20n} targ v(g7) val={0.9*vdd} rise=1 td={18.5u-20n}
.meas tran edge12_g8_1m trig v(g8) val={0.1*vdd} rise=1 td={18.5u-20n} targ v(g8) val={0.9*vdd} rise=1 td={18.5u-20n}
.meas tran edge12_g9_1m trig v(g9) val={0.1*vdd} rise=1 td={18.5u-20n} targ v(g9) val={0.9*vdd} rise=1 td={18.5u-20n}
.meas tran edge12_g10_1m trig v(g10) val={0.1*vdd} rise=1 td={18.5u-20n} targ v(g10) val={0.9*vdd} rise=1 td={18.5u-20n}
.meas tran edge12_g11_1m trig v(g11) val={0.1*vdd} rise=1 td={18.5u-20n} targ v(g11) val={0.9*vdd} rise=1 td={18.5u-20n}
.meas tran edge12_g12_1m trig v(g12) val={0.1*vdd} rise=1 td={18.5u-20n} targ v(g12) val={0.9*vdd} rise=1 td={18.5u-20n}
.meas tran edge12_g13_1m trig v(g13) val={0.1*vdd} rise=1 td={18.5u-20n} targ v(g13) val={0.9*vdd} rise=1 td={18.5u-20n}
.meas tran edge12_g14_1m trig v(g14) val={0.1*vdd} rise=1 td={18.5u-20n} targ v(g14) val={0.9*vdd} rise=1 td={18.5u-20n}

.meas tran vdd_1m_mv param='1e3*vdd_1m'
.meas tran drift_1m_mv param='1e3*(vdd_1m_b - vdd_1m_a)'
.meas tran dead21_1m_ns param='1e9*(min(min(min(min(on21_g1_1m, on21_g2_1m), on21_g3_1m), on21_g4_1m), on21_g5_1m) - max(max(max(max(max(max(max(max(off21_g6_1m, off21_g7_1m), off21_g8_1m), off21_g9_1m), off21_g10_1m), off21_g11_1m), off21_g12_1m), off21_g13_1m), off21_g14_1m))'
.meas tran dead12_1m_ns param='1e9*(min(min(min(min(min(min(min(min(on12_g6_1m, on12_g7_1m), on12_g8_1m), on12_g9_1m), on12_g10_1m), on12_g11_1m), on12_g12_1m), on12_g13_1m), on12_g14_1m) - max(max(max(max(off12_g1_1m, off12_g2_1m), off12_g3_1m), off12_g4_1m), off12_g5_1m))'
.meas tran edge_1m_ns param='1e9*max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(edge21_g6_1m, edge21_g7_1m), edge21_g8_1m), edge21_g9_1m), edge21_g10_1m), edge21_g11_1m), edge21_g12_1m), edge21_g13_1m), edge21_g14_1m), edge21_g1_1m), edge21_g2_1m), edge21_g3_1m), edge21_g4_1m), edge21_g5_1m), edge12_g1_1m), edge12_g2_1m), edge12_g3_1m), edge12_g4_1m), edge12_g5_1m), edge12_g6_1m), edge12_g7_1m), edge12_g8_1m), edge12_g9_1m), edge12_g10_1m), edge12_g11_1m), edge12_g12_1m), edge12_g13_1m), edge12_g14_1m)'
.meas tran idrv_1m_ua param='-1e6*idrv_1m'
* Plate and junction losses are f*C*dV^2 on each swinging node, with the kit's junction
* capacitance averaged over the window.
.meas tran pconv_1m_uw param='-1e6*vdd*ivex_1m'
.meas tran pout_1m_uw param='1e6*vdd_1m*iout_1m'
.meas tran pdrv_1m_uw param='-1e6*vdd*idrv_1m'
.meas tran pbottom_1m_uw param='1e6*f1m*cbottom*(swing_b1_1m*swing_b1_1m + swing_b2_1m*swing_b2_1m + swing_b3_1m*swing_b3_1m + swing_b4_1m*swing_b4_1m)'
.meas tran pjunction_1m_uw param='1e6*f1m*(cjd_m1_1m*swing_t1_1m*swing_t1_1m + cjd_m2_1m*swing_t2_1m*swing_t2_1m + cjs_m2_1m*swing_b1_1m*swing_b1_1m + cjd_m3_1m*swing_b2_1m*swing_b2_1m + cjs_m3_1m*swing_t3_1m*swing_t3_1m + cjd_m4_1m*swing_b3_1m*swing_b3_1m + cjs_m4_1m*swing_t4_1m*swing_t4_1m + cjd_m5_1m*swing_b4_1m*swing_b4_1m + cjs_m5_1m*swing_t5_1m*swing_t5_1m + cjd_m6_1m*swing_t1_1m*swing_t1_1m + cjd_m7_1m*swing_t2_1m*swing_t2_1m + cjd_m8_1m*swing_t3_1m*swing_t3_1m + cjd_m9_1m*swing_t4_1m*swing_t4_1m + cjd_m10_1m*swing_t5_1m*swing_t5_1m + cjd_m11_1m*swing_b1_1m*swing_b1_1m + cjd_m12_1m*swing_b2_1m*swing_b2_1m + cjd_m13_1m*swing_b3_1m*swing_b3_1m + cjd_m14_1m*swing_b4_1m*swing_b4_1m)'

* MEASUREMENTS AT 10 MHZ
.meas tran vdd_10m avg v(vdd) from=23u to=25u
.meas tran vdd_10m_a find v(vdd) at=23u
.meas tran vdd_10m_b find v(vdd) at=25u
.meas tran idrv_10m avg i(Vdrv) from=23u to=25u
.meas tran ivex_10m avg i(Vvex) from=23u to=25u
.meas tran iout_10m avg i(Vout) from=23u to=25u
.meas tran swing_b1_10m pp v(xconv.b1) from=23u to=25u
.meas tran swing_b2_10m pp v(xconv.b2) from=23u to=25u
.meas tran swing_b3_10m pp v(xconv.b3) from=23u to=25u
.meas tran swing_b4_10m pp v(xconv.b4) from=23u to=25u
.meas tran swing_t1_10m pp v(xconv.t1) from=23u to=25u
.meas tran swing_t2_10m pp v(xconv.t2) from=23u to=25u
.meas tran swing_t3_10m pp v(xconv.t3) from=23u to=25u
.meas tran swing_t4_10m pp v(xconv.t4) from=23u to=25u
.meas tran swing_t5_10m pp v(xconv.t5) from=23u to=25u
.meas tran cjd_m1_10m avg @n.xconv.xm1.nsg13_hv_pmos[cjd] from=23u to=25u
.meas tran cjd_m2_10m avg @n.xconv.xm2.nsg13_hv_pmos[cjd] from=23u to=25u
.meas tran cjs_m2_10m avg @n.xconv.xm2.nsg13_hv_pmos[cjs] from=23u to=25u
.meas tran cjd_m3_10m avg @n.xconv.xm3.nsg13_hv_nmos[cjd] from=23u to=25u
.meas tran cjs_m3_10m avg @n.xconv.xm3.nsg13_hv_nmos[cjs] from=23u to=25u
.meas tran cjd_m4_10m avg @n.xconv.xm4.nsg13_hv_nmos[cjd] from=23u to=25u
.meas tran cjs_m4_10m avg @n.xconv.xm4.nsg13_hv_nmos[cjs] from=23u to=25u
.meas tran cjd_m5_10m avg @n.xconv.xm5.nsg13_hv_nmos[cjd] from=23u to=25u
.meas tran cjs_m5_10m avg @n.xconv.xm5.nsg13_hv_nmos[cjs] from=23u to=25u
.meas tran cjd_m6_10m avg @n.xconv.xm6.nsg13_hv_nmos[cjd] from=23u to=25u
.meas tran cjd_m7_10m avg @n.xconv.xm7.nsg13_hv_nmos[cjd] from=23u to=25u
.meas tran cjd_m8_10m avg @n.xconv.xm8.nsg13_hv_nmos[cjd] from=23u to=25u
.meas tran cjd_m9_10m avg @n.xconv.xm9.nsg13_hv_nmos[cjd] from=23u to=25u
.meas tran cjd_m10_10m avg @n.xconv.xm10.nsg13_hv_nmos[cjd] from=23u to=25u
.meas tran cjd_m11_10m avg @n.xconv.xm11.nsg13_hv_nmos[cjd] from=23u to=25u
.meas tran cjd_m12_10m avg @n.xconv.xm12.nsg13_hv_nmos[cjd] from=23u to=25u
.meas tran cjd_m13_10m avg @n.xconv.xm13.nsg13_hv_nmos[cjd] from=23u to=25u
.meas tran cjd_m14_10m avg @n.xconv.xm14.nsg13_hv_nmos[cjd] from=23u to=25u

.meas tran off21_g6_10m when v(g6)={vdd/2} fall=1 td={24u-20n}
.meas tran off21_g7_10m when v(g7)={vdd/2} fall=1 td={24u-20n}
.meas tran off21_g8_10m when v(g8)={vdd/2} fall=1 td={24u-20n}
.meas tran off21_g9_10m when v(g9)={vdd/2} fall=1 td={24u-20n}
.meas tran off21_g10_10m when v(g10)={vdd/2} fall=1 td={24u-20n}
.meas tran off21_g11_10m when v(g11)={vdd/2} fall=1 td={24u-20n}
.meas tran off21_g12_10m when v(g12)={vdd/2} fall=1 td={24u-20n}
.meas tran off21_g13_10m when v(g13)={vdd/2} fall=1 td={24u-20n}
.meas tran off21_g14_10m when v(g14)={vdd/2} fall=1 td={24u-20n}
.meas tran on21_g1_10m when v(g1)={vdd/2} fall=1 td={24u-20n}
.meas tran on21_g2_10m when v(g2)={vdd/2} fall=1 td={24u-20n}
.meas tran on21_g3_10m when v(g3)={vdd/2} rise=1 td={24u-20n}
.meas tran on21_g4_10m when v(g4)={vdd/2} rise=1 td={24u-20n}
.meas tran on21_g5_10m when v(g5)={vdd/2} rise=1 td={24u-20n}
.meas tran off12_g1_10m when v(g1)={vdd/2} rise=1 td={24.05u-20n}
.meas tran off12_g2_10m when v(g2)={vdd/2} rise=1 td={24.05u-20n}
.meas tran off12_g3_10m when v(g3)={vdd/2} fall=1 td={24.05u-20n}
.meas tran off12_g4_10m when v(g4)={vdd/2} fall=1 td={24.05u-20n}
.meas tran off12_g5_10m when v(g5)={vdd/2} fall=1 td={24.05u-20n}
.meas tran on12_g6_10m when v(g6)={vdd/2} rise=1 td={24.05u-20n}
.meas tran on12_g7_10m when v(g7)={vdd/2} rise=1 td={24.05u-20n}
.meas tran on12_g8_10m when v(g8)={vdd/2} rise=1 td={24.05u-20n}
.meas tran on12_g9_10m when v(g9)={vdd/2} rise=1 td={24.05u-20n}
.meas tran on12_g10_10m when v(g10)={vdd/2} rise=1 td={24.05u-20n}
.meas tran on12_g11_10m when v(g11)={vdd/2} rise=1 td={24.05u-20n}
.meas tran on12_g12_10m when v(g12)={vdd/2} rise=1 td={24.05u-20n}
.meas tran on12_g13_10m when v(g13)={vdd/2} rise=1 td={24.05u-20n}
.meas tran on12_g14_10m when v(g14)={vdd/2} rise=1 td={24.05u-20n}
.meas tran edge21_g6_10m trig v(g6) val={0.9*vdd} fall=1 td={24u-20n} targ v(g6) val={0.1*vdd} fall=1 td={24u-20n}
.meas tran edge21_g7_10m trig v(g7) val={0.9*vdd} fall=1 td={24u-20n} targ v(g7) val={0.1*vdd} fall=1 td={24u-20n}
.meas tran edge21_g8_10m trig v(g8) val={0.9*vdd} fall=1 td={24u-20n} targ v(g8) val={0.1*vdd} fall=1 td={24u-20n}
.meas tran edge21_g9_10m trig v(g9) val={0.9*vdd} fall=1 td={24u-20n} targ v(g9) val={0.1*vdd} fall=1 td={24u-20n}
.meas tran edge21_g10_10m trig v(g10) val={0.9*vdd} fall=1 td={24u-20n} targ v(g10) val={0.1*vdd} fall=1 td={24u-20n}
.meas tran edge21_g11_10m trig v(g11) val={0.9*vdd} fall=1 td={24u-20n} targ v(g11) val={0.1*vdd} fall=1 td={24u-20n}
.meas tran edge21_g12_10m trig v(g12) val={0.9*vdd} fall=1 td={24u-20n} targ v(g12) val={0.1*vdd} fall=1 td={24u-20n}
.meas tran edge21_g13_10m trig v(g13) val={0.9*vdd} fall=1 td={24u-20n} targ v(g13) val={0.1*vdd} fall=1 td={24u-20n}
.meas tran edge21_g14_10m trig v(g14) val={0.9*vdd} fall=1 td={24u-20n} targ v(g14) val={0.1*vdd} fall=1 td={24u-20n}
.meas tran edge21_g1_10m trig v(g1) val={0.9*vdd} fall=1 td={24u-20n} targ v(g1) val={0.1*vdd} fall=1 td={24u-20n}
.meas tran edge21_g2_10m trig v(g2) val={0.9*vdd} fall=1 td={24u-20n} targ v(g2) val={0.1*vdd} fall=1 td={24u-20n}
.meas tran edge21_g3_10m trig v(g3) val={0.1*vdd} rise=1 td={24u-20n} targ v(g3) val={0.9*vdd} rise=1 td={24u-20n}
.meas tran edge21_g4_10m trig v(g4) val={0.1*vdd} rise=1 td={24u-20n} targ v(g4) val={0.9*vdd} rise=1 td={24u-20n}
.meas tran edge21_g5_10m trig v(g5) val={0.1*vdd} rise=1 td={24u-20n} targ v(g5) val={0.9*vdd} rise=1 td={24u-20n}
.meas tran edge12_g1_10m trig v(g1) val={0.1*vdd} rise=1 td={24.05u-20n} targ v(g1) val={0.9*vdd} rise=1 td={24.05u-20n}
.meas tran edge12_g2_10m trig v(g2) val={0.1*vdd} rise=1 td={24.05u-20n} targ v(g2) val={0.9*vdd} rise=1 td={24.05u-20n}
.meas tran edge12_g3_10m trig v(g3) val={0.9*vdd} fall=1 td={24.05u-20n} targ v(g3) val={0.1*vdd} fall=1 td={24.05u-20n}
.meas tran edge12_g4_10m trig v(g4) val={0.9*vdd} fall=1 td={24.05u-20n} targ v(g4) val={0.1*vdd} fall=1 td={24.05u-20n}
.meas tran edge12_g5_10m trig v(g5) val={0.9*vdd} fall=1 td={24.05u-20n} targ v(g5) val={0.1*vdd} fall=1 td={24.05u-20n}
.meas tran edge12_g6_10m trig v(g6) val={0.1*vdd} rise=1 td={24.05u-20n} targ v(g6) val={0.9*vdd} rise=1 td={24.05u-20n}
.meas tran edge12_g7_10m trig v(g7) val={0.1*vdd} rise=1 td={24.05u-20n} targ v(g7) val={0.9*vdd} rise=1 td={24.05u-20n}
.meas tran edge12_g8_10m trig v(g8) val={0.1*vdd} rise=1 td={24.05u-20n} targ v(g8) val={0.9*vdd} rise=1 td={24.05u-20n}
.meas tran edge12_g9_10m trig v(g9) val={0.1*vdd} rise=1 td={24.05u-20n} targ v(g9) val={0.9*vdd} rise=1 td={24.05u-20n}
.meas tran edge12_g10_10m trig v(g10) val={0.1*vdd} rise=1 td={24.05u-20n} targ v(g10) val={0.9*vdd} rise=1 td={24.05u-20n}
.meas tran edge12_g11_10m trig v(g11) val={0.1*vdd} rise=1 td={24.05u-20n} targ v(g11) val={0.9*vdd} rise=1 td={24.05u-20n}
.meas tran edge12_g12_10m trig v(g12) val={0.1*vdd} rise=1 td={24.05u-20n} targ v(g12) val={0.9*vdd} rise=1 td={24.05u-20n}
.meas tran edge12_g13_10m trig v(g13) val={0.1*vdd} rise=1 td={24.05u-20n} targ v(g13) val={0.9*vdd} rise=1 td={24.05u-20n}
.meas tran edge12_g14_10m trig v(g14) val={0.1*vdd} rise=1 td={24.05u-20n} targ v(g14) val={0.9*vdd} rise=1 td={24.05u-20n}

.meas tran vdd_10m_mv param='1e3*vdd_10m'
.meas tran drift_10m_mv param='1e3*(vdd_10m_b - vdd_10m_a)'
.meas tran dead21_10m_ns param='1e9*(min(min(min(min(on21_g1_10m, on21_g2_10m), on21_g3_10m), on21_g4_10m), on21_g5_10m) - max(max(max(max(max(max(max(max(off21_g6_10m, off21_g7_10m), off21_g8_10m), off21_g9_10m), off21_g10_10m), off21_g11_10m), off21_g12_10m), off21_g13_10m), off21_g14_10m))'
.meas tran dead12_10m_ns param='1e9*(min(min(min(min(min(min(min(min(on12_g6_10m, on12_g7_10m), on12_g8_10m), on12_g9_10m), on12_g10_10m), on12_g11_10m), on12_g12_10m), on12_g13_10m), on12_g14_10m) - max(max(max(max(off12_g1_10m, off12_g2_10m), off12_g3_10m), off12_g4_10m), off12_g5_10m))'
.meas tran edge_10m_ns param='1e9*max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(edge21_g6_10m, edge21_g7_10m), edge21_g8_10m), edge21_g9_10m), edge21_g10_10m), edge21_g11_10m), edge21_g12_10m), edge21_g13_10m), edge21_g14_10m), edge21_g1_10m), edge21_g2_10m), edge21_g3_10m), edge21_g4_10m), edge21_g5_10m), edge12_g1_10m), edge12_g2_10m), edge12_g3_10m), edge12_g4_10m), edge12_g5_10m), edge12_g6_10m), edge12_g7_10m), edge12_g8_10m), edge12_g9_10m), edge12_g10_10m), edge12_g11_10m), edge12_g12_10m), edge12_g13_10m), edge12_g14_10m)'
.meas tran idrv_10m_ua param='-1e6*idrv_10m'
.meas tran pconv_10m_uw param='-1e6*vdd*ivex_10m'
.meas tran pout_10m_uw param='1e6*vdd_10m*iout_10m'
.meas tran pdrv_10m_uw param='-1e6*vdd*idrv_10m'
.meas tran pbottom_10m_uw param='1e6*f10m*cbottom*(swing_b1_10m*swing_b1_10m + swing_b2_10m*swing_b2_10m + swing_b3_10m*swing_b3_10m + swing_b4_10m*swing_b4_10m)'
.meas tran pjunction_10m_uw param='1e6*f10m*(cjd_m1_10m*swing_t1_10m*swing_t1_10m + cjd_m2_10m*swing_t2_10m*swing_t2_10m + cjs_m2_10m*swing_b1_10m*swing_b1_10m + cjd_m3_10m*swing_b2_10m*swing_b2_10m + cjs_m3_10m*swing_t3_10m*swing_t3_10m + cjd_m4_10m*swing_b3_10m*swing_b3_10m + cjs_m4_10m*swing_t4_10m*swing_t4_10m + cjd_m5_10m*swing_b4_10m*swing_b4_10m + cjs_m5_10m*swing_t5_10m*swing_t5_10m + cjd_m6_10m*swing_t1_10m*swing_t1_10m + cjd_m7_10m*swing_t2_10m*swing_t2_10m + cjd_m8_10m*swing_t3_10m*swing_t3_10m + cjd_m9_10m*swing_t4_10m*swing_t4_10m + cjd_m10_10m*swing_t5_10m*swing_t5_10m + cjd_m11_10m*swing_b1_10m*swing_b1_10m + cjd_m12_10m*swing_b2_10m*swing_b2_10m + cjd_m13_10m*swing_b3_10m*swing_b3_10m + cjd_m14_10m*swing_b4_10m*swing_b4_10m)'

.control
set num_threads=1
.endc
.end
