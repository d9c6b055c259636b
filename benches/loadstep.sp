SAVRO loadstep: fast range, load from 20 uA to 200 uA once locked
.include blocks/savro.spice
.include benches/domain.spice
.include benches/pins.spice
.param tstep=30u

Ven en_src 0 pwl(0 0 1u 0 1.005u {vdd})
Veco eco_src 0 0
Vstep step 0 pwl(0 0 {tstep} 0 {tstep+100n} 1)
Bload load 0 I=(20u+180u*v(step))*min(max(v(load)/0.1,0),1)
.ic v(vdd)=0

.tran 1n 55u 0 5n
.save v(vdd) v(xdut.vp) i(vload)
.control
set wr_singlescale
set wr_vecnames
run
wrdata loadstep.txt v(vdd) v(xdut.vp) i(vload)
.endc
.end
