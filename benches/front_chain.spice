* Front chain at the locked VDD of the corner: ctrl, replica, div, ls, scclk and comp, VP held
.include benches/domain.spice
.param iload=100u
.include benches/locked.spice

* SUPPLIES AND PINS
* The shifter and scclk have their own VEX sources, so their currents can be read apart.
Vvex vex 0 {vdd}
Vvexl vexl 0 {vdd}
Vvexs vexs 0 {vdd}
Vvdd vdd0 0 {vl}
Rvdd vdd0 vdd 10
Xdecap vdd 0 decap2n
Ven en_src 0 {vdd}
Ren en_src en 1k
Veco eco_src 0 {eco*vdd}
Reco eco_src eco 1k
Cen en 0 0.2p    ; pin and wire estimate
Ceco eco 0 0.2p    ; pin and wire estimate

* CHAIN
Xctrl vex vdd 0 en eco en_i enb_i eco_i ecob_i en_l ctrl
Xreplica vdd 0 en_l rclk rclkb replica
Xdiv vdd 0 en_l rclk rclkb dclk dclkb div
Xls vexl vdd 0 dclk dclkb en_i dclk_hv ls
Xsc vexs 0 dclk_hv en_i phi1 phi2 scclk
Xc vex 0 phi1 phi2 en_i enb_i eco_i ecob_i vp comp
Vp vp0 0 {vhold}
Rp vp0 vp 10k

* WIRES BETWEEN BLOCKS, as in the top level
Cwen_i en_i 0 20f
Cwenb_i enb_i 0 20f
Cweco_i eco_i 0 10f
Cwecob_i ecob_i 0 10f
Cwen_l en_l 0 10f
Cwrclk rclk 0 10f
Cwrclkb rclkb 0 10f
Cwdclk dclk 0 10f
Cwdclkb dclkb 0 10f
Cwdclk_hv dclk_hv 0 10f
Cwphi1 phi1 0 10f
Cwphi2 phi2 0 10f
Cwvp vp 0 10f

* EN is high from the start, with the ring released from one side and the SC diode node at its locked
* level: from EN low the comparator's vt and nd take about 8 us to settle.
.ic v(xreplica.n1)=0 v(xc.nd)={vnd}

.options method=gear reltol=1e-4
.save v(vdd) v(rclk) v(dclk) v(dclk_hv) v(phi1) v(phi2) i(vp) i(vvexl) i(vvexs) i(vvex)
.tran 1n {tfront} 0 5n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage time
wrdata front.txt v(vdd) v(rclk) v(dclk) v(dclk_hv) v(phi1) v(phi2) i(vp) i(vvexl) i(vvexs) i(vvex)
.endc
