SAVRO divided front chain at VEX/5 against the replica's rate, up to the ring's top

* Replica clock steps (Hz), each held until its own end time: near f_ref, then as a racing ring
* runs at VEX/5 at typical and at the fast corner. The first is long enough for vt and nd to settle
* from their locked start, and the comparator's net current is read over the last 0.5 us of each.
.param f1=24e6 f2=480e6 f3=1230e6
.param t1=2.5u t2={t1+1.5u} t3={t2+1.5u}
.param vl={vdd/5}

* SUPPLIES AND CONTROLS
Vvex vex 0 {vdd}
Vvdd vdd 0 {vl}
Ven en0 0 {vdd}
Venb enb0 0 0
Ren en0 en_i 1k
Renb enb0 enb_i 1k
Reco 0 eco_i 1k
Recob vex ecob_i 1k
Renl vdd en_l 1k
Cw3 en_i 0 20f    ; wire estimate
Cw4 enb_i 0 20f    ; wire estimate
Cw5 eco_i 0 10f    ; wire estimate
Cw6 ecob_i 0 10f    ; wire estimate
Cw7 en_l 0 10f    ; wire estimate

* REPLICA CLOCK, edges near a tenth of the period
Bph ph 0 v = 0.25 + f1*min(time,t1) + f2*max(0,min(time,t2)-t1) + f3*max(0,time-t2)
Bck ck0 0 v = v(vdd)/2*(1+tanh(5*sin(2*pi*v(ph))))
Bckb ckb0 0 v = v(vdd)/2*(1-tanh(5*sin(2*pi*v(ph))))
Rck ck0 rclk 200
Rckb ckb0 rclkb 200
Cw1 rclk 0 5f    ; wire estimate
Cw2 rclkb 0 5f    ; wire estimate

* CHAIN, P held low, where a racing loop has left it and the output mirrors keep their headroom at slow
Xdiv vdd 0 en_l rclk rclkb dclk dclkb div
Xls vex vdd 0 dclk dclkb en_i dclk_hv ls
Xsc vex 0 dclk_hv en_i phi1 phi2 scclk
Xc vex 0 phi1 phi2 en_i enb_i eco_i ecob_i vp comp
Vp vp0 0 1.0
Rp vp0 vp 10k
Cwd1 dclk 0 10f    ; wire estimate
Cwd2 dclkb 0 10f    ; wire estimate
Cwd3 dclk_hv 0 10f    ; wire estimate
Cwp1 phi1 0 10f    ; wire estimate
Cwp2 phi2 0 10f    ; wire estimate
Cwvp vp 0 10f    ; wire estimate

.ic v(xc.nd)=0.87
.options method=gear reltol=1e-4
.save v(dclk) v(dclk_hv) v(phi1) v(phi2) i(vp)
.tran 0.1n {t3} 0 0.5n
.meas tran i1 avg i(vp) from={t1-0.5u} to={t1}
.meas tran i2 avg i(vp) from={t2-0.5u} to={t2}
.meas tran i3 avg i(vp) from={t3-0.5u} to={t3}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage time
wrdata chain.txt v(dclk) v(dclk_hv) v(phi1) v(phi2) i(vp)
.endc
.end
