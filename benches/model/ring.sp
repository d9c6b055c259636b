SAVRO model: replica ring frequency and VDD current against VDD
.include @HEADER@
.include @NETLIST@

* SUPPLY
* VDD falls in 20 mV steps, each lasting 8 rising edges of rclk counted in v(count), so every corner
* gets the same cycles a step. The ring is disabled after the last step.
Bstair stair 0 V = @VTOP@
@STAIR@
Rstair stair sup 1k
Cstair sup 0 1p
Esup supbuf 0 sup 0 1
Vsup supbuf supm 0
Rsup supm vdd 1

* EDGE COUNTER
* A fixed 0.1 V threshold, so that a step during an edge cannot count it twice
Bdigital digital 0 V = 0.5*(1 + tanh((v(rclk) - 0.1)/0.01))
Cedge digital edge 100p
Vedge edge 0 0
Bcount 0 count I = max(i(Vedge), 0)
Ccount count 0 100p
.ic v(count)=0

* ENABLE
Ben en_src 0 V = max(0.35*(1 - tanh((time - 20n)/1n)), 0.35*(1 + tanh((v(count) - @COUNTEND@)/0.05)))
Ren en_src en_g 1k
Cen en_g 0 10f
XMen en_l en_g 0 0 sg13_lv_nmos w=1u l=0.13u
Rpu vdd en_l 100k

* REPLICA, DIVIDER AND SHIFTER INPUT LOAD
Xreplica vdd 0 en_l rclk rclkb replica
Xdiv vdd 0 en_l rclk rclkb dclk dclkb div
Cwrclk rclk 0 2f    ; replica to divider, abutted
Cwrclkb rclkb 0 2f
XGdclk 0 dclk 0 0 sg13_lv_nmos w=3u l=0.13u ng=1    ; shifter input
XGdclkb 0 dclkb 0 0 sg13_lv_nmos w=3u l=0.13u ng=1
Cwdclk dclk 0 10f
Cwdclkb dclkb 0 10f

.include @ROOT@/benches/reference.spice

.save v(count) v(vdd) i(vsup) v(rref) i(vrref) v(cref) i(vcref)
.tran 1n @TSTOP@ 0 500n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage time
wrdata ring.txt v(count) v(vdd) i(vsup) v(rref) i(vrref) v(cref) i(vcref)
.endc
.end
