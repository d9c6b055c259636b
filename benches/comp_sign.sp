Comparator sign from f_ref up to 160 MHz

* Clock steps (Hz), each held until its own end time; edges stay near 1 ns at every step
.param f1=17.6e6 f2=20.8e6 f3=32e6 f4=64e6 f5=100e6 f6=160e6
.param t1={130/f1} t2={t1+1.5u} t3={t2+1.5u} t4={t3+1.5u} t5={t4+1.5u} t6={t5+1.5u}
.param k1=18 k2=15 k3=10 k4=5 k5=3.2 k6=2
* measurement windows: the last whole cycles before each step ends
.param n1=17 n2=12 n3=19 n4=38 n5=60 n6=96

* SUPPLIES AND CONTROLS
* VDD moves to 0.66 V before the 64 MHz step.
Vvex vex 0 {vdd}
Vvdd vdd 0 pwl(0 0.4 {t3} 0.4 {t3+50n} 0.66)
Ven en0 0 pwl(0 0 1u 0 1.01u {vdd})
Venb enb0 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
Ren en0 en_i 1k
Renb enb0 enb_i 1k
Reco 0 eco_i 1k
Recob vex ecob_i 1k
Cw3 en_i 0 5f    ; wire estimate
Cw4 enb_i 0 5f    ; wire estimate
Cw5 eco_i 0 5f    ; wire estimate
Cw6 ecob_i 0 5f    ; wire estimate

* REPLICA CLOCK
Bph ph 0 v = f1*min(time,t1) + f2*max(0,min(time,t2)-t1) + f3*max(0,min(time,t3)-t2)
+ + f4*max(0,min(time,t4)-t3) + f5*max(0,min(time,t5)-t4) + f6*max(0,time-t5)
Bk kk 0 v = k1 + (k2-k1)*u(time-t1) + (k3-k2)*u(time-t2) + (k4-k3)*u(time-t3)
+ + (k5-k4)*u(time-t4) + (k6-k5)*u(time-t5)
Bck ck0 0 v = v(vdd)/2*(1+tanh(v(kk)*sin(2*pi*v(ph))))
Bckb ckb0 0 v = v(vdd)/2*(1-tanh(v(kk)*sin(2*pi*v(ph))))
Rck ck0 rclk 1k
Rckb ckb0 rclkb 1k
Cw1 rclk 0 2f    ; wire estimate
Cw2 rclkb 0 2f    ; wire estimate

* CHAIN, P held at mid range
Xls vex vdd 0 rclk rclkb en_i rclk_hv ls
Xsc vex 0 rclk_hv en_i phi1 phi2 scclk
Xc vex 0 phi1 phi2 en_i enb_i eco_i ecob_i vp comp
Vp vp 0 1.5

* REFERENCE COPIES, as in the balance bench
Ert rt 0 xc.vt 0 1
Erb rb0 0 xc.nr 0 1
Vrm rb rb0 0
XQ1 rt q1 0 rppd w=0.5u l=245u b=0
XQ2 q1 q2 0 rppd w=0.5u l=245u b=0
XQ3 q2 q3 0 rppd w=0.5u l=245u b=0
XQ4 q3 q4 0 rppd w=0.5u l=245u b=0
XQ5 q4 q5 0 rppd w=0.5u l=245u b=0
XQ6 q5 q6 0 rppd w=0.5u l=245u b=0
XQ7 q6 q7 0 rppd w=0.5u l=245u b=0
XQ8 q7 q8 0 rppd w=0.5u l=245u b=0
XQ9 q8 q9 0 rppd w=0.5u l=245u b=0
XQ10 q9 rb 0 rppd w=0.5u l=245u b=0
Vcr cr 0 pwl(0 1 0.2u 1 1.2u 2.3)
XQC cr 0 cap_cmim w=5.77u l=5.77u

.options method=gear reltol=1e-4
.save i(vp) i(vrm) i(vcr) v(xc.vt) v(xc.nr) i(vvex)
.tran 0.1n {t6} 0 0.2n

.meas tran i1 avg i(vp) from={t1-n1/f1} to={t1}
.meas tran i2 avg i(vp) from={t2-n2/f2} to={t2}
.meas tran i3 avg i(vp) from={t3-n3/f3} to={t3}
.meas tran i4 avg i(vp) from={t4-n4/f4} to={t4}
.meas tran i5 avg i(vp) from={t5-n5/f5} to={t5}
.meas tran i6 avg i(vp) from={t6-n6/f6} to={t6}
.meas tran dv avg par('v(xc.vt)-v(xc.nr)') from={t1-n1/f1} to={t1}
.meas tran ir avg i(vrm) from={t1-n1/f1} to={t1}
.meas tran icr avg i(vcr) from=0.4u to=1.0u
.meas tran fref_hz param='ir*1.3e6/(-icr*dv)'
.meas tran fref_mhz param='fref_hz/1e6'
* steps at or below 1.05 f_ref do not count
.meas tran lim param='1.05*fref_hz'
.meas tran m1 param='f1 > lim ? i1 : 1'
.meas tran m2 param='f2 > lim ? i2 : 1'
.meas tran min_net_na param='min(min(min(m1,m2),min(i3,i4)),min(i5,i6))*1e9'
.meas tran i17_na param='i1*1e9'
.meas tran i21_na param='i2*1e9'
.meas tran i32_na param='i3*1e9'
.meas tran i64_na param='i4*1e9'
.meas tran i100_na param='i5*1e9'
.meas tran i160_na param='i6*1e9'
.end
