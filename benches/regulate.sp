SAVRO regulate: enable from a discharged rail and lock at one range and load
.include blocks/savro.spice
.include benches/domain.spice
.include benches/reference.spice
.include benches/pins.spice

Ven en_src 0 pwl(0 0 1u 0 1.005u {vdd})
Veco eco_src 0 {eco*vdd}
Bload load 0 I={iload}*min(max(v(load)/0.1,0),1)
.ic v(vdd)=0

* With the extracted core the fast range costs about 45 s of CPU a us near lock, so it stops at 35 us
* to stay inside the 30-minute run limit. It settles by about 22 us at typical.
.param tstop={eco > 0.5 ? 60u : 35u}
.tran 1n {tstop} 0 5n
.save v(vdd) v(xdut.rclk) v(xdut.vclk) v(xdut.vp) i(vvex) i(vload) v(rref) i(vrref) v(cref) i(vcref)
.control
set wr_singlescale
set wr_vecnames
run
wrdata regulate.txt v(vdd) v(xdut.rclk) v(xdut.vclk) v(xdut.vp) i(vvex) i(vload) v(rref) i(vrref) v(cref) i(vcref)
.endc
.end
