SAVRO front chain: ctrl, replica, ls, scclk and comp with VDD held at 0.334 V, economy

.include benches/domain.spice

* SUPPLIES AND PINS
* The shifter and scclk have their own VEX sources, so their currents can be read apart.
Vvex vex 0 {vdd}
Vvexl vexl 0 {vdd}
Vvexs vexs 0 {vdd}
Vvdd vdd0 0 0.334
Rvdd vdd0 vdd 10
Xdecap vdd 0 decap2n
Ven en_src 0 pwl(0 0 1u 0 1.005u {vdd})
Ren en_src en 1k
Veco eco_src 0 {vdd}
Reco eco_src eco 1k
Cen en 0 0.2p    ; pin and wire estimate
Ceco eco 0 0.2p    ; pin and wire estimate

* CHAIN
Xctrl vex vdd 0 en eco en_i enb_i eco_i ecob_i en_l ctrl
Xreplica vdd 0 en_l rclk rclkb replica
Xls vexl vdd 0 rclk rclkb en_i rclk_hv ls
Xsc vexs 0 rclk_hv en_i phi1 phi2 scclk
Xc vex 0 phi1 phi2 en_i enb_i eco_i ecob_i vp comp
Vp vp0 0 1.5
Rp vp0 vp 10k

* WIRES BETWEEN BLOCKS, as in the top level
Cwen_i en_i 0 20f
Cwenb_i enb_i 0 20f
Cweco_i eco_i 0 10f
Cwecob_i ecob_i 0 10f
Cwen_l en_l 0 10f
Cwrclk rclk 0 10f
Cwrclkb rclkb 0 10f
Cwrclk_hv rclk_hv 0 10f
Cwphi1 phi1 0 10f
Cwphi2 phi2 0 10f
Cwvp vp 0 10f

.options method=gear reltol=1e-4
.save v(rclk) v(rclk_hv) v(phi1) v(phi2) v(en_i) i(vvexl) i(vvexs) i(vvex)
.tran 1n 10u 0 10n

* REPLICA RATE, over 10 cycles late in the run
.meas tran tc1 when v(rclk)=0.167 rise=1 td=6u
.meas tran tc2 when v(rclk)=0.167 rise=11 td=6u
.meas tran f_mhz param='10e-6/(tc2-tc1)'

* SHIFTER OUTPUT EDGES
.meas tran r1 trig v(rclk_hv) val={0.1*vdd} rise=1 td=6u targ v(rclk_hv) val={0.9*vdd} rise=1 td=6u
.meas tran f1 trig v(rclk_hv) val={0.9*vdd} fall=1 td=6u targ v(rclk_hv) val={0.1*vdd} fall=1 td=6u
.meas tran rclk_hv_rise_ns param='1e9*r1'
.meas tran rclk_hv_fall_ns param='1e9*f1'
.meas tran ta when v(rclk)=0.167 rise=1 td=6u
.meas tran tb1 when v(rclk_hv)={vdd/2} rise=1 td=6u
.meas tran tb2 when v(rclk_hv)={vdd/2} rise=2 td=6u
.meas tran ls_delay_ns param='1e9*((tb1 > ta ? tb1 : tb2) - ta)'

* PHASE NON-OVERLAP, from one phase below 10% to the other above 10%
.meas tran tf1 when v(phi1)={0.1*vdd} fall=1 td=6u
.meas tran tf2 when v(phi2)={0.1*vdd} fall=1 td=6u
.meas tran tr1a when v(phi1)={0.1*vdd} rise=1 td=6u
.meas tran tr1b when v(phi1)={0.1*vdd} rise=2 td=6u
.meas tran tr2a when v(phi2)={0.1*vdd} rise=1 td=6u
.meas tran tr2b when v(phi2)={0.1*vdd} rise=2 td=6u
.meas tran no12 param='(tr2a > tf1 ? tr2a : tr2b) - tf1'
.meas tran no21 param='(tr1a > tf2 ? tr1a : tr1b) - tf2'
.meas tran nonoverlap_ns param='1e9*min(no12, no21)'

* VEX CURRENTS, over the last 4 us
.meas tran il avg i(vvexl) from=6u to=10u
.meas tran is avg i(vvexs) from=6u to=10u
.meas tran ls_ua param='-1e6*il'
.meas tran scclk_ua param='-1e6*is'

.control
set num_threads=1
.endc
.end
