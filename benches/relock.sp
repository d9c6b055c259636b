SAVRO relock: lock in economy at 100 uA, then switch to the fast range
.include blocks/savro.spice
.include benches/domain.spice
.include benches/reference.spice
.include benches/pins.spice
.param iload=100u tswitch=45u

Ven en_src 0 pwl(0 0 1u 0 1.005u {vdd})
Veco eco_src 0 pwl(0 {vdd} {tswitch} {vdd} {tswitch+5n} 0)
Bload load 0 I={iload}*min(max(v(load)/0.1,0),1)
.ic v(vdd)=0

.tran 1n 70u 0 5n
.save v(vdd) v(eco) v(xdut.rclk) v(xdut.vclk) v(xdut.vp) i(vvex) i(vload) v(rref) i(vrref) v(cref) i(vcref)
.control
set wr_singlescale
set wr_vecnames
run
wrdata relock.txt v(vdd) v(eco) v(xdut.rclk) v(xdut.vclk) v(xdut.vp) i(vvex) i(vload) v(rref) i(vrref) v(cref) i(vcref)
.endc
.end
