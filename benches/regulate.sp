SAVRO regulate: lock at one range and load, waking from a discharged rail at 100 uA
.include blocks/savro.spice
.include benches/domain.spice
.include benches/reference.spice
.include benches/pins.spice
.include benches/locked.spice

Veco eco_src 0 {eco*vdd}
Bload load 0 I={iload}*min(max(v(load)/0.1,0),1)

* WAKE OR NEAR LOCK
* Only the 100 uA runs wake from a discharged rail. The others start locked from the corner's table with
* EN high, so the figures come from a short window once the loop has settled. Economy rings for longer
* than the fast range after either start, so its wake is longer. At the slow and fast corners the wake
* is cut at 8 us, because the loop does not yet settle there after a wake (the soft start is not built)
* and a racing replica costs several times the CPU of a locked one. For the same reason the 200 uA runs
* at slow and fast stop at 10 us: the model gives them 20 to 40 deg of margin at fast and a crossover
* near 25 kHz at slow, so neither settles within a run that CI can afford. The no-load runs there have
* no operating point to settle to (no light-load mode) and stop at 6 us. ngspice reads every .param
* before it takes a branch, so the run length is chosen by expression.
.param wake={iload > 50u && iload < 150u ? 1 : 0}
.param typical={vdd > 3.0 && vdd < 3.2 ? 1 : 0}
.param tstop={wake > 0.5 ? (typical > 0.5 ? (eco > 0.5 ? 60u : 40u) : 8u) : (iload > 0 ? (typical > 0.5 ? 16u : 10u) : (typical > 0.5 ? 10u : 6u))}
.if (wake > 0.5)
Ven en_src 0 pwl(0 0 1u 0 1.005u {vdd})
.ic v(vdd)=0
.else
Ven en_src 0 {vdd}
.ic v(vdd)={vlock} v(xdut.vp)={vplock} v(xdut.xcomp.z)={vplock}
.ic v(xdut.xvco.n1)={vdd} v(xdut.xreplica.n1)=0 v(xdut.xcomp.nd)={vnd}
.endif

.tran 1n {tstop} 0 5n
.save v(vdd) v(xdut.rclk) v(xdut.vclk) v(xdut.vp) i(vvex) i(vload) v(rref) i(vrref) v(cref) i(vcref)
* A run stops once VDD is well above lock, where the replica races and costs several times the CPU of a
* locked loop: 60 mV (about three times f_ref) for a run started near lock, 150 mV for a wake, whose
* start-up overshoot reaches 110 mV at typical. Its figures then come from what ran.
.csparam vrace={vlock+(wake > 0.5 ? 0.15 : 0.06)}
.control
set wr_singlescale
set wr_vecnames
stop when v(vdd) > $&vrace
run
rusage time
wrdata regulate.txt v(vdd) v(xdut.rclk) v(xdut.vclk) v(xdut.vp) i(vvex) i(vload) v(rref) i(vrref) v(cref) i(vcref)
.endc
.end
