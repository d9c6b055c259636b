SAVRO shutdown: EN held low, VEX current with the rail discharged
.include blocks/savro.spice
.include benches/domain.spice

* SUPPLY AND PINS
Vvex vex 0 {vdd}
Ven en_src 0 0
Ren en_src en 1k
Veco eco_src 0 0
Reco eco_src eco 1k
Cen en 0 0.2p    ; pin and wire estimate
Ceco eco 0 0.2p    ; pin and wire estimate

* SAVRO AND ITS DOMAIN
Xdut vex vdd 0 en eco savro
Xdecap vdd 0 decap2n
Rleak vdd 0 10meg
.ic v(vdd)=0

.tran 10n 20u
.save v(vdd) i(vvex)
.control
set wr_singlescale
set wr_vecnames
run
wrdata shutdown.txt v(vdd) i(vvex)
.endc
.end
