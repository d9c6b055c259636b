SAVRO powerup: the cell comes up with EN strapped high, fast range, 100 uA, from a discharged rail
.include blocks/savro.spice
.include benches/domain.spice
.include benches/reference.spice
.param eco=0 iload=100u
.include benches/locked.spice

* CELL AND PINS
* VEX rises from 0 in 1 us. EN is tied to the cell and ECO to ground, each through 1 kOhm.
Vvex vex_src 0 pwl(0 0 1u {vdd})
Rvex vex_src vex 1
Ren vex en 1k
Reco eco 0 1k
Cen en 0 0.2p    ; pin and wire estimate
Ceco eco 0 0.2p    ; pin and wire estimate

Xdut vex vdd 0 en eco savro
Xdecap vdd 0 decap2n
Vload vdd load 0
Bload load 0 I={iload}*min(max(v(load)/0.1,0),1)
.ic v(vdd)=0

* RUN LENGTH
* At typical the loop still rings 40 us after the cell comes up, so the run is 48 us and its figure
* comes from the last 8 us. The slow and fast wakes do not settle yet, so those runs are cut at 12 us.
* A design run sets tlong for a longer run at any corner.
.param tlong=0
.param tstop={tlong > 0 ? tlong : (vdd > 3.0 && vdd < 3.2 ? 48u : 12u)}
.tran 1n {tstop} 0 5n
.save v(vdd) v(xdut.rclk) v(xdut.vclk) v(xdut.vp) i(vvex) i(vload) v(rref) i(vrref) v(cref) i(vcref)

* A run stops once VDD is 150 mV above lock, as regulate's wakes do. vrace goes into the waveform file,
* so the post script can tell a race stop from the end of the run.
.csparam vrace={vlock+0.15}
.control
set wr_singlescale
set wr_vecnames
stop when v(vdd) > $&vrace
run
rusage time
let race_level = 0*v(vdd) + $&vrace
wrdata powerup.txt v(vdd) v(xdut.rclk) v(xdut.vclk) v(xdut.vp) i(vvex) i(vload) v(rref) i(vrref) v(cref) i(vcref) race_level
.endc
.end
