SAVRO scclk: 20 ns clock edges, phase non-overlap and the disabled state

* SUPPLY AND ENABLE
Vvex vex 0 {vdd}
Ven en0 0 pwl(0 0 0.5u 0 0.51u {vdd} 8u {vdd} 8.01u 0)
Venb enb0 0 pwl(0 {vdd} 0.5u {vdd} 0.51u 0 8u 0 8.01u {vdd})
Ren en0 en_i 1k
Renb enb0 enb_i 1k
Reco 0 eco_i 1k
Recob vex ecob_i 1k
Cwen_i en_i 0 20f
Cwenb_i enb_i 0 20f
Cweco_i eco_i 0 10f
Cwecob_i ecob_i 0 10f

* CLOCK, 4 MHz with 20 ns edges
Vck ck0 0 pulse(0 {vdd} 1u 20n 20n 105n 250n)
Rck ck0 dclk_hv 1k
Cwdclk_hv dclk_hv 0 10f

* SCCLK AND ITS LOAD
Vvexs vexs 0 {vdd}
Xsc vexs 0 dclk_hv en_i phi1 phi2 scclk
Xc vex 0 phi1 phi2 en_i enb_i eco_i ecob_i vp comp
Cwphi1 phi1 0 10f
Cwphi2 phi2 0 10f
Vp vp0 0 1.5
Rp vp0 vp 10k

.options method=gear reltol=1e-4
.save v(dclk_hv) v(phi1) v(phi2)
.tran 1n 10u 0 10n

* NON-OVERLAP, from one phase below 10% to the other above 10%
.meas tran tf1 when v(phi1)={0.1*vdd} fall=1 td=5u
.meas tran tf2 when v(phi2)={0.1*vdd} fall=1 td=5u
.meas tran tr1a when v(phi1)={0.1*vdd} rise=1 td=5u
.meas tran tr1b when v(phi1)={0.1*vdd} rise=2 td=5u
.meas tran tr2a when v(phi2)={0.1*vdd} rise=1 td=5u
.meas tran tr2b when v(phi2)={0.1*vdd} rise=2 td=5u
.meas tran no12 param='(tr2a > tf1 ? tr2a : tr2b) - tf1'
.meas tran no21 param='(tr1a > tf2 ? tr1a : tr1b) - tf2'
.meas tran nonoverlap_ns param='1e9*min(no12, no21)'

* EDGES
.meas tran r1 trig v(phi1) val={0.1*vdd} rise=1 td=5u targ v(phi1) val={0.9*vdd} rise=1 td=5u
.meas tran f1 trig v(phi1) val={0.9*vdd} fall=1 td=5u targ v(phi1) val={0.1*vdd} fall=1 td=5u
.meas tran phi1_rise_ns param='1e9*r1'
.meas tran phi1_fall_ns param='1e9*f1'

* DISABLED
.meas tran phi1_off max v(phi1) from=8.5u to=10u
.meas tran phi2_off max v(phi2) from=8.5u to=10u
.meas tran phi_off_mv param='1e3*max(phi1_off, phi2_off)'
.meas tran ivex avg i(vvexs) from=2u to=7u
.meas tran ivex_ua param='-1e6*ivex'

.control
set num_threads=1
.endc
.end
