SAVRO model: the whole loop at 100 uA, fast range, started at the model's operating point
.include @HEADER@
.include @NETLIST@
.include @ROOT@/blocks/savro.spice
.include @ROOT@/benches/domain.spice
.include @ROOT@/benches/reference.spice
.include @ROOT@/benches/pins.spice
.param eco=0 iload=100u
.include @ROOT@/benches/locked.spice

Veco eco_src 0 0
Ven en_src 0 {vdd}
Bload load 0 I={iload}*min(max(v(load)/0.1,0),1)

* START
* VDD, P and z from the model, the SC diode node from the locked table, one node of each ring set
.ic v(vdd)=@VDD@ v(xdut.vp)=@VP@ v(xdut.xcomp.z)=@VP@
.ic v(xdut.xvco.n1)={vdd} v(xdut.xreplica.n1)=0 v(xdut.xcomp.nd)={vnd}

.tran 1n @TSTOP@ 0 5n
.save v(vdd) v(xdut.rclk) v(xdut.vp) i(vvex) v(rref) i(vrref) v(cref) i(vcref)
.csparam vrace={@VDD@ + 0.06}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
stop when v(vdd) > $&vrace
run
rusage time
wrdata loop.txt v(vdd) v(xdut.rclk) v(xdut.vp) i(vvex) v(rref) i(vrref) v(cref) i(vcref)
.endc
.end
