SAVRO ls and scclk: VEX current at 4 and 16 MHz

.param vl=0.4 f1=4e6 f2=16e6 t1=4.5u tend=6.5u

* SUPPLIES AND CONTROLS
* The shifter and scclk have their own VEX sources.
Vvex vex 0 {vdd}
Vvexl vexl 0 {vdd}
Vvexs vexs 0 {vdd}
Vvdd vdd 0 {vl}
Ven en0 0 pwl(0 0 0.5u 0 0.51u {vdd})
Venb enb0 0 pwl(0 {vdd} 0.5u {vdd} 0.51u 0)
Ren en0 en_i 1k
Renb enb0 enb_i 1k
Reco 0 eco_i 1k
Recob vex ecob_i 1k
Cwen_i en_i 0 20f
Cwenb_i enb_i 0 20f
Cweco_i eco_i 0 10f
Cwecob_i ecob_i 0 10f

* REPLICA CLOCK, 4 MHz then 16 MHz, about 2 ns edges
Bck ck0 0 v = {vl/2}*(1+tanh(10*sin(2*pi*(f1*min(time,t1) + f2*max(0,time-t1)))))
Bckb ckb0 0 v = {vl/2}*(1-tanh(10*sin(2*pi*(f1*min(time,t1) + f2*max(0,time-t1)))))
Rck ck0 rclk 1k
Rckb ckb0 rclkb 1k
Cwrclk rclk 0 10f
Cwrclkb rclkb 0 10f

* CHAIN, P held at mid range
Xls vexl vdd 0 rclk rclkb en_i rclk_hv ls
Xsc vexs 0 rclk_hv en_i phi1 phi2 scclk
Xc vex 0 phi1 phi2 en_i enb_i eco_i ecob_i vp comp
Vp vp0 0 1.5
Rp vp0 vp 10k
Cwrclk_hv rclk_hv 0 10f
Cwphi1 phi1 0 10f
Cwphi2 phi2 0 10f

.options method=gear reltol=1e-4
.save i(vvexl) i(vvexs) v(rclk_hv) v(phi1) v(phi2)
.tran 1n {tend} 0 2n

* CURRENTS OVER WHOLE CYCLES, 8 at 4 MHz and 16 at 16 MHz
.meas tran il4 avg i(vvexl) from=2.5u to=4.5u
.meas tran is4 avg i(vvexs) from=2.5u to=4.5u
.meas tran il16 avg i(vvexl) from=5.5u to=6.5u
.meas tran is16 avg i(vvexs) from=5.5u to=6.5u
.meas tran ls_4mhz_ua param='-1e6*il4'
.meas tran scclk_4mhz_ua param='-1e6*is4'
.meas tran ls_16mhz_ua param='-1e6*il16'
.meas tran scclk_16mhz_ua param='-1e6*is16'

.control
set num_threads=1
.endc
.end
