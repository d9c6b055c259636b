SAVRO loadstep: fast range, load from 20 uA to 200 uA once locked
.include blocks/savro.spice
.include benches/domain.spice
.param tstep=40u

* SUPPLY AND PINS
Vvex vex 0 {vdd}
Ven en_src 0 pwl(0 0 1u 0 1.005u {vdd})
Ren en_src en 1k
Veco eco_src 0 0
Reco eco_src eco 1k
Cen en 0 0.2p    ; pin and wire estimate
Ceco eco 0 0.2p    ; pin and wire estimate

* SAVRO AND ITS DOMAIN
Xdut vex vdd 0 en eco savro
Xdecap vdd 0 decap2n
Vload vdd load 0
Vstep step 0 pwl(0 0 {tstep} 0 {tstep+100n} 1)
Bload load 0 I=(20u+180u*v(step))*min(max(v(load)/0.1,0),1)
.ic v(vdd)=0

.tran 1n 70u
.save v(vdd) v(xdut.vp) i(vload)
.control
set wr_singlescale
set wr_vecnames
run
wrdata loadstep.txt v(vdd) v(xdut.vp) i(vload)
.endc
.end
