SAVRO economy held long: 200 us after a change from the fast range, or 150 us after a wake in economy
.include blocks/savro.spice
.include benches/domain.spice
.include benches/reference.spice
.param iload=100u change=1 tswitch=50u eco=0    ; eco only for the table in locked.spice

* SUPPLY AND PINS
* As benches/pins.spice, with the cell's VEX through 1 Ohm of battery and wiring.
Vvex vex_src 0 {vdd}
Rvex vex_src vex 1
Ren en_src en 1k
Reco eco_src eco 1k
Cen en 0 0.2p    ; pin and wire estimate
Ceco eco 0 0.2p    ; pin and wire estimate
Xdut vex vdd 0 en eco savro
Xdecap vdd 0 decap2n
Vload vdd load 0

* CASE
* The rail starts discharged and EN rises at 1 us. With change = 1 ECO is low, the fast range locks and
* ECO rises at 50 us; with change = 0 ECO is high from the start (a wake in economy). Economy can sit in
* more than one state for a hundred microseconds, so the run goes on 200 us after the change, or 150 us
* in all after a wake, and is judged over its last 20 us. Too long for CI: `make eco_change` runs the
* four cases at typical.
Ven en_src 0 pwl(0 0 1u 0 1.002u {vdd})
Veco eco_src 0 pwl(0 {(1-change)*vdd} {tswitch} {(1-change)*vdd} {tswitch+2n} {vdd})
Bload load 0 I={iload}*min(max(v(load)/0.1,0),1)
.ic v(vdd)=0

.tran 1n {change > 0.5 ? tswitch+200u : 150u} 0 1n
.save v(vdd) v(eco) v(xdut.rclk) v(xdut.dclk) v(xdut.phi1) v(xdut.vclk) v(xdut.vp) i(vvex) i(vload)
.save v(rref) i(vrref) v(cref) i(vcref)
* A run stops once VDD is 150 mV above the fast range's lock, where the replica races.
.include benches/locked.spice
.csparam vrace={vlock_fast+0.15}
.control
set wr_singlescale
set wr_vecnames
stop when v(vdd) > $&vrace
run
rusage time
wrdata eco_change.txt v(vdd) v(eco) v(xdut.rclk) v(xdut.dclk) v(xdut.phi1) v(xdut.vclk) v(xdut.vp) i(vvex) i(vload) v(rref) i(vrref) v(cref) i(vcref)
.endc
.end
