SAVRO shutdown: EN held low, VEX current with the rail discharged
.include blocks/savro.spice
.include benches/domain.spice
.include benches/pins.spice

Ven en_src 0 0
Veco eco_src 0 0
Rleak load 0 10meg
.ic v(vdd)=0

.tran 10n 20u
.save v(vdd) i(vvex)
.control
set wr_singlescale
set wr_vecnames
run
rusage time
wrdata shutdown.txt v(vdd) i(vvex)
.endc
.end
