SAVRO model: loop filter impedance at P and the integrator clamp
.include @HEADER@
.include @NETLIST@

* CONTROLS, FAST RANGE, PHASES HELD LOW
Vvex vex 0 {vdd}
Ren vex en_i 1k
Renb 0 enb_i 1k
Reco 0 eco_i 1k
Recob vex ecob_i 1k
Rphi1 0 phi1 1k
Rphi2 0 phi2 1k
Cw1 en_i 0 20f    ; wire estimates
Cw2 enb_i 0 20f
Cw3 eco_i 0 10f
Cw4 ecob_i 0 10f
Cw5 phi1 0 10f
Cw6 phi2 0 10f

* P HELD FOR DC ONLY
* The 1 GH choke holds P at its DC level and leaves it open to the test current at every frequency
* of interest. For the clamp, Rhold is raised so that P floats and Ipush, about twice the comparator's
* own pull, drives the integrator up.
Xc vex 0 phi1 phi2 en_i enb_i eco_i ecob_i vp comp
Vhold hold 0 @VP@
Rhold hold hm 1
Lhold hm vp 1g
Itest 0 vp dc 0 ac 1
Ipush 0 vp dc 0
XGvco vex vp vex vex sg13_hv_pmos w=0.3u l=36u ng=1    ; the VCO's input device, its load on P
Cwvp vp 0 10f

.control
set num_threads=1
op
ac dec 10 100 30meg
wrdata filter.txt v(vp)
alter rhold = 1e15
alter ipush dc = 0.3u
op
print v(vp) v(xc.z) > clamp.txt
.endc
.end
