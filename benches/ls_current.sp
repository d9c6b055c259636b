SAVRO ls and scclk: VEX current at 1 and 4 MHz, VDD 0.21, 0.40 and 0.48 V

* Three chains run side by side, one for each VDD. ls and scclk of each chain have their own VEX
* sources, and the three shifters have an enable source of their own, so the cascode bias current
* is read apart.
.param tswitch=3.95u tend=9u

* SHARED SUPPLIES AND CONTROLS
Vvex vex 0 {vdd}
Ven en0 0 pwl(0 0 0.3u 0 0.31u {vdd})
Venb enb0 0 pwl(0 {vdd} 0.3u {vdd} 0.31u 0)
Ren en0 en_i 1k
Renb enb0 enb_i 1k
Reco 0 eco_i 1k
Recob vex ecob_i 1k
Cwen_i en_i 0 20f
Cwenb_i enb_i 0 20f
Cweco_i eco_i 0 10f
Cwecob_i ecob_i 0 10f
Venl enl0 0 pwl(0 0 0.3u 0 0.31u {vdd})
Vp vp0 0 1.5

* DIVIDED CLOCK, 4 MHz until tswitch then 1 MHz, 1 ns edges
Vp4 p4 0 pulse(0 1 1u 1n 1n 124n 250n)
Vp1 p1 0 pulse(0 1 4u 1n 1n 499n 1u)
Bsel pc 0 v = time < tswitch ? v(p4) : v(p1)

* CHAIN AT 0.21 V
Vvdda vdda 0 0.21
Bcka cka0 0 v = v(vdda)*v(pc)
Bckba ckba0 0 v = v(vdda)*(1-v(pc))
Rcka cka0 dclka 1k
Rckba ckba0 dclkba 1k
Cwdclka dclka 0 3f
Cwdclkba dclkba 0 3f
Vvexla vexla 0 {vdd}
Vvexsa vexsa 0 {vdd}
Renla enl0 enla 1k
Xlsa vexla vdda 0 dclka dclkba enla dclk_hva ls
Xsca vexsa 0 dclk_hva en_i phi1a phi2a scclk
Xca vex 0 phi1a phi2a en_i enb_i eco_i ecob_i vpa comp
Rpa vp0 vpa 10k
Cwdclk_hva dclk_hva 0 3f
Cwphi1a phi1a 0 10f
Cwphi2a phi2a 0 10f

* CHAIN AT 0.40 V
Vvddb vddb 0 0.40
Bckb ckb0 0 v = v(vddb)*v(pc)
Bckbb ckbb0 0 v = v(vddb)*(1-v(pc))
Rckb ckb0 dclkb 1k
Rckbb ckbb0 dclkbb 1k
Cwdclkb dclkb 0 3f
Cwdclkbb dclkbb 0 3f
Vvexlb vexlb 0 {vdd}
Vvexsb vexsb 0 {vdd}
Renlb enl0 enlb 1k
Xlsb vexlb vddb 0 dclkb dclkbb enlb dclk_hvb ls
Xscb vexsb 0 dclk_hvb en_i phi1b phi2b scclk
Xcb vex 0 phi1b phi2b en_i enb_i eco_i ecob_i vpb comp
Rpb vp0 vpb 10k
Cwdclk_hvb dclk_hvb 0 3f
Cwphi1b phi1b 0 10f
Cwphi2b phi2b 0 10f

* CHAIN AT 0.48 V
Vvddc vddc 0 0.48
Bckc ckc0 0 v = v(vddc)*v(pc)
Bckbc ckbc0 0 v = v(vddc)*(1-v(pc))
Rckc ckc0 dclkc 1k
Rckbc ckbc0 dclkbc 1k
Cwdclkc dclkc 0 3f
Cwdclkbc dclkbc 0 3f
Vvexlc vexlc 0 {vdd}
Vvexsc vexsc 0 {vdd}
Renlc enl0 enlc 1k
Xlsc vexlc vddc 0 dclkc dclkbc enlc dclk_hvc ls
Xscc vexsc 0 dclk_hvc en_i phi1c phi2c scclk
Xcc vex 0 phi1c phi2c en_i enb_i eco_i ecob_i vpc comp
Rpc vp0 vpc 10k
Cwdclk_hvc dclk_hvc 0 3f
Cwphi1c phi1c 0 10f
Cwphi2c phi2c 0 10f

.options method=gear reltol=1e-4
.save i(vvexla) i(vvexsa) i(vvexlb) i(vvexsb) i(vvexlc) i(vvexsc) i(vvddb) i(venl)
+ v(dclkb) v(dclk_hva) v(dclk_hvb) v(dclk_hvc) v(phi1a) v(phi2a) v(phi1b) v(phi2b) v(phi1c) v(phi2c)
.tran 1n {tend} 0 2n

* WHOLE CYCLES, 8 at 4 MHz and 4 at 1 MHz
.meas tran il4a avg i(vvexla) from=1.9u to=3.9u
.meas tran is4a avg i(vvexsa) from=1.9u to=3.9u
.meas tran il1a avg i(vvexla) from=4.9u to=8.9u
.meas tran is1a avg i(vvexsa) from=4.9u to=8.9u
.meas tran il4b avg i(vvexlb) from=1.9u to=3.9u
.meas tran is4b avg i(vvexsb) from=1.9u to=3.9u
.meas tran il1b avg i(vvexlb) from=4.9u to=8.9u
.meas tran is1b avg i(vvexsb) from=4.9u to=8.9u
.meas tran il4c avg i(vvexlc) from=1.9u to=3.9u
.meas tran is4c avg i(vvexsc) from=1.9u to=3.9u
.meas tran il1c avg i(vvexlc) from=4.9u to=8.9u
.meas tran is1c avg i(vvexsc) from=4.9u to=8.9u
.meas tran ib avg i(venl) from=4.9u to=8.9u
.meas tran id4b avg i(vvddb) from=1.9u to=3.9u

* FIGURES
.meas tran ls_4mhz_0p21_ua param='-1e6*il4a'
.meas tran scclk_4mhz_0p21_ua param='-1e6*is4a'
.meas tran ls_1mhz_0p21_ua param='-1e6*il1a'
.meas tran scclk_1mhz_0p21_ua param='-1e6*is1a'
.meas tran ls_4mhz_0p40_ua param='-1e6*il4b'
.meas tran scclk_4mhz_0p40_ua param='-1e6*is4b'
.meas tran ls_1mhz_0p40_ua param='-1e6*il1b'
.meas tran scclk_1mhz_0p40_ua param='-1e6*is1b'
.meas tran ls_4mhz_0p48_ua param='-1e6*il4c'
.meas tran scclk_4mhz_0p48_ua param='-1e6*is4c'
.meas tran ls_1mhz_0p48_ua param='-1e6*il1c'
.meas tran scclk_1mhz_0p48_ua param='-1e6*is1c'
.meas tran front_4mhz_0p40_ua param='-1e6*(il4b + is4b)'
.meas tran ls_bias_ua param='-1e6*ib/3'
.meas tran ls_vdd_4mhz_0p40_ua param='-1e6*id4b'

* OUTPUTS TOGGLE (toggling outputs give a mean near VEX/2)
.meas tran hv_mean_0p21 avg v(dclk_hva) from=1.9u to=3.9u
.meas tran phi1_max_0p21 max v(phi1a) from=4.9u to=8.9u
.meas tran phi2_max_0p21 max v(phi2a) from=4.9u to=8.9u

.control
set num_threads=1
.endc
.end
