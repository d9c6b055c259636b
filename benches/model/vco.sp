SAVRO model: VCO frequency and converter current against VP, VDD held
.include @HEADER@
.include @NETLIST@

Vvex vex 0 {vdd}
Ven ens 0 pulse(0 {vdd} 0.3u 20n 20n 1 2)
Ren ens en_i 10k

* VP STAIRCASE
* VP rises in steps, each lasting @EDGES@ rising edges of vclk counted in v(count), so each rate gets the
* same converter cycles.
Bstair stair 0 V = @VBOTTOM@
@STAIR@
Rvp stair vp 100k

* EDGE COUNTER
Bdigital digital 0 V = 0.5*(1 + tanh((v(vclk) - {vdd/2})/0.05))
Cedge digital edge 100p
Vedge edge 0 0
Bcount 0 count I = max(i(Vedge), 0)
Ccount count 0 100p
.ic v(count)=0

* VCO, DRIVERS AND CONVERTER INTO A HELD VDD
Xvco vex 0 vp en_i vclk vco
Xdrv vex 0 vclk en_i g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 drv
Xconv vex vdd 0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 conv
Cwvclk vclk 0 20f
Vhold hold 0 @VHOLD@
Rhold hold vdd 1

.save v(count) v(vclk) v(vp) i(vhold)
.tran 1n @TSTOP@ 0 5n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage time
wrdata vco.txt v(count) v(vclk) v(vp) i(vhold)
.endc
.end
