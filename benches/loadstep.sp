SAVRO loadstep: fast range, load from 20 uA to 200 uA once locked
.include blocks/savro.spice
.include benches/domain.spice
.param tstep=45u

* SUPPLY AND PINS
Vvex vex 0 {vdd}
Ven en_src 0 pwl(0 0 1u 0 1.005u {vdd})
Ren en_src en 1k
Veco eco_src 0 0
Reco eco_src eco 1k

* SAVRO AND ITS DOMAIN
Xdut vex vdd 0 en eco savro
Xdecap vdd 0 decap2n
Vload vdd load 0
Bload load 0 I=pwl(time, 0, 20u, {tstep}, 20u, {tstep+100n}, 200u)*min(max(v(load)/0.1,0),1)
.ic v(vdd)=0

.tran 1n 80u
.save v(vdd) v(xdut.vp) i(vload)
.control
set wr_singlescale
set wr_vecnames
run
wrdata loadstep.txt v(vdd) v(xdut.vp) i(vload)
.endc
.end
