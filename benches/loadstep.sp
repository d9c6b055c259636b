SAVRO loadstep: fast range, locked at 20 uA, then a step to 200 uA
.include blocks/savro.spice
.include benches/domain.spice
.include benches/pins.spice
.param iload=20u eco=0 tstep=4u
.include benches/locked.spice

Ven en_src 0 {vdd}
Veco eco_src 0 0
Vstep step 0 pwl(0 0 {tstep} 0 {tstep+100n} 1)
Bload load 0 I=(20u+180u*v(step))*min(max(v(load)/0.1,0),1)
.ic v(vdd)={vlock} v(xdut.vp)={vplock} v(xdut.xcomp.z)={vplock}
.ic v(xdut.xvco.n1)={vdd} v(xdut.xreplica.n1)=0 v(xdut.xcomp.nd)={vnd}

* The run ends 4 us after the step. Until the droop path is built the rail collapses after the step at
* every corner, and a longer run gives no figure either.
.tran 1n 8u 0 5n
.save v(vdd) v(xdut.rclk) v(xdut.vp) i(vload)
* The run stops once VDD is 100 mV above the fast range's lock, where the replica races at about eight
* times f_ref and costs several times the CPU of a locked loop. Its figures then come from what ran.
.csparam vrace={vlock+0.1}
.control
set wr_singlescale
set wr_vecnames
stop when v(vdd) > $&vrace
run
rusage time
wrdata loadstep.txt v(vdd) v(xdut.rclk) v(xdut.vp) i(vload)
.endc
.end
