SAVRO relock: locked in economy at 100 uA, then switched to the fast range
.include blocks/savro.spice
.include benches/domain.spice
.include benches/reference.spice
.include benches/pins.spice
.param iload=100u eco=1 tswitch=2u
.include benches/locked.spice

Ven en_src 0 {vdd}
Veco eco_src 0 pwl(0 {vdd} {tswitch} {vdd} {tswitch+5n} 0)
Bload load 0 I={iload}*min(max(v(load)/0.1,0),1)
.ic v(vdd)={vlock} v(xdut.vp)={vplock} v(xdut.xcomp.z)={vplock}
.ic v(xdut.xvco.n1)={vdd} v(xdut.xreplica.n1)=0 v(xdut.xcomp.nd)={vnd}

* The slow and fast corners stop at 8 us. The model gives them a crossover near 25 kHz (slow) and 20 to
* 40 deg of margin (fast), so neither relocks within a run that CI can afford; typical relocks in about 11 us.
.param tstop={vdd > 3.0 && vdd < 3.2 ? 20u : 8u}
.tran 1n {tstop} 0 5n
.save v(vdd) v(eco) v(xdut.rclk) v(xdut.vclk) v(xdut.vp) i(vvex) i(vload) v(rref) i(vrref) v(cref) i(vcref)
* The run stops once VDD is 100 mV above the fast range's lock, where the replica races at about eight
* times f_ref and costs several times the CPU of a locked loop. Its figures then come from what ran.
.csparam vrace={vlock_fast+0.1}
.control
set wr_singlescale
set wr_vecnames
stop when v(vdd) > $&vrace
run
rusage time
wrdata relock.txt v(vdd) v(eco) v(xdut.rclk) v(xdut.vclk) v(xdut.vp) i(vvex) i(vload) v(rref) i(vrref) v(cref) i(vcref)
.endc
.end
