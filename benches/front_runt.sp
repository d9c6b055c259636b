SAVRO ls and scclk: runts and shelved edges on the divided clock

* Two chains, one at VDD 0.25 V clocked at 1 MHz and one at 0.48 V clocked at 4 MHz. Each clock
* carries a 2 ns runt to half of VDD 10 ns after every falling edge until tshelf, then slow edges
* with a 20 ns shelf at half of VDD. dclkb is the complement, so it dips to half of VDD with each
* runt.
.param tshelf=5u tend=9u

* SUPPLY AND ENABLE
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
Vp vp0 0 1.5

* CLOCK SHAPES, in units of VDD
Vra ra 0 pwl(0 0 1n 1 500n 1 501n 0 511n 0 511.5n 0.5 512.5n 0.5 513n 0 1u 0) td=1u r=0
Vsa sa 0 pwl(0 0 10n 0.5 30n 0.5 40n 1 500n 1 510n 0.5 530n 0.5 540n 0 1u 0) td=1u r=0
Vrc rc 0 pwl(0 0 1n 1 125n 1 126n 0 136n 0 136.5n 0.5 137.5n 0.5 138n 0 250n 0) td=1u r=0
Vsc sc 0 pwl(0 0 10n 0.5 30n 0.5 40n 1 125n 1 135n 0.5 155n 0.5 165n 0 250n 0) td=1u r=0
Bpa pa 0 v = time < tshelf ? v(ra) : v(sa)
Bpc pc 0 v = time < tshelf ? v(rc) : v(sc)

* CHAIN AT 0.25 V
Vvdda vdda 0 0.25
Bcka cka0 0 v = v(vdda)*v(pa)
Bckba ckba0 0 v = v(vdda)*(1-v(pa))
Rcka cka0 dclka 1k
Rckba ckba0 dclkba 1k
Cwdclka dclka 0 3f
Cwdclkba dclkba 0 3f
Xlsa vex vdda 0 dclka dclkba en_i dclk_hva ls
Xsca vex 0 dclk_hva en_i phi1a phi2a scclk
Xca vex 0 phi1a phi2a en_i enb_i eco_i ecob_i vpa comp
Rpa vp0 vpa 10k
Cwdclk_hva dclk_hva 0 3f
Cwphi1a phi1a 0 10f
Cwphi2a phi2a 0 10f

* CHAIN AT 0.48 V
Vvddc vddc 0 0.48
Bckc ckc0 0 v = v(vddc)*v(pc)
Bckbc ckbc0 0 v = v(vddc)*(1-v(pc))
Rckc ckc0 dclkc 1k
Rckbc ckbc0 dclkbc 1k
Cwdclkc dclkc 0 3f
Cwdclkbc dclkbc 0 3f
Xlsc vex vddc 0 dclkc dclkbc en_i dclk_hvc ls
Xscc vex 0 dclk_hvc en_i phi1c phi2c scclk
Xcc vex 0 phi1c phi2c en_i enb_i eco_i ecob_i vpc comp
Rpc vp0 vpc 10k
Cwdclk_hvc dclk_hvc 0 3f
Cwphi1c phi1c 0 10f
Cwphi2c phi2c 0 10f

.options method=gear reltol=1e-4
.save v(vex) v(dclka) v(dclk_hva) v(phi1a) v(phi2a) v(dclkc) v(dclk_hvc) v(phi1c) v(phi2c)
.tran 1n {tend} 0 2n

* SHIFTER DELAY, 50 % to 50 %, a clean edge of the shelf window is not used
.meas tran da trig v(dclka) val=0.125 rise=1 td=2u targ v(dclk_hva) val={vdd/2} rise=1 td=2u
.meas tran dc trig v(dclkc) val=0.24 rise=1 td=2u targ v(dclk_hvc) val={vdd/2} rise=1 td=2u
.meas tran ls_delay_0p25_ns param='1e9*da'
.meas tran ls_delay_0p48_ns param='1e9*dc'

* NON-OVERLAP, from one phase below 10 % to the other above 10 %
.meas tran fa1 when v(phi1a)={0.1*vdd} fall=1 td=3u
.meas tran fa2 when v(phi2a)={0.1*vdd} fall=1 td=3u
.meas tran ra1a when v(phi1a)={0.1*vdd} rise=1 td=3u
.meas tran ra1b when v(phi1a)={0.1*vdd} rise=2 td=3u
.meas tran ra2a when v(phi2a)={0.1*vdd} rise=1 td=3u
.meas tran ra2b when v(phi2a)={0.1*vdd} rise=2 td=3u
.meas tran nonoverlap_0p25_ns param='1e9*min((ra2a > fa1 ? ra2a : ra2b) - fa1, (ra1a > fa2 ? ra1a : ra1b) - fa2)'
.meas tran fc1 when v(phi1c)={0.1*vdd} fall=1 td=3u
.meas tran fc2 when v(phi2c)={0.1*vdd} fall=1 td=3u
.meas tran rc1a when v(phi1c)={0.1*vdd} rise=1 td=3u
.meas tran rc1b when v(phi1c)={0.1*vdd} rise=2 td=3u
.meas tran rc2a when v(phi2c)={0.1*vdd} rise=1 td=3u
.meas tran rc2b when v(phi2c)={0.1*vdd} rise=2 td=3u
.meas tran nonoverlap_0p48_ns param='1e9*min((rc2a > fc1 ? rc2a : rc2b) - fc1, (rc1a > fc2 ? rc1a : rc1b) - fc2)'

* EDGE COUNTS
* Edges are counted over each window from 1.5 us on, the input's where they cross 3/4 of VDD
* (which no runt or shelf reaches) and the outputs' at VEX/2. dclk_hv and phi1 follow the input
* rises and phi2 the falls. A doubled edge is an output rise more than the input gave, and a lost
* one is negative.
.control
set num_threads=1
run
let n = length(time)
let t1 = time[1,n-1]
let wr = (t1 gt 1.5u) * (t1 lt 5u)
let ws = (t1 gt 5.5u) * (t1 lt 9u)
let vh = 0.75*0.25
let a = v(dclka) gt vh
let da = (a[1,n-1] - a[0,n-2]) gt 0
let fa = (a[0,n-2] - a[1,n-1]) gt 0
let vh = 0.75*0.48
let c = v(dclkc) gt vh
let dc = (c[1,n-1] - c[0,n-2]) gt 0
let fc = (c[0,n-2] - c[1,n-1]) gt 0
let in_runt_0p25 = mean(da*wr)*length(da)
let in_shelf_0p25 = mean(da*ws)*length(da)
let in_runt_0p48 = mean(dc*wr)*length(dc)
let in_shelf_0p48 = mean(dc*ws)*length(dc)
let fall_runt_0p25 = mean(fa*wr)*length(fa)
let fall_shelf_0p25 = mean(fa*ws)*length(fa)
let fall_runt_0p48 = mean(fc*wr)*length(fc)
let fall_shelf_0p48 = mean(fc*ws)*length(fc)
let half = mean(v(vex))/2
let o = v(dclk_hva) gt half
let d = (o[1,n-1] - o[0,n-2]) gt 0
let runt_hv_doubled_0p25 = mean(d*wr)*length(d) - in_runt_0p25
let shelf_hv_doubled_0p25 = mean(d*ws)*length(d) - in_shelf_0p25
let o = v(phi1a) gt half
let d = (o[1,n-1] - o[0,n-2]) gt 0
let runt_phi1_doubled_0p25 = mean(d*wr)*length(d) - in_runt_0p25
let shelf_phi1_doubled_0p25 = mean(d*ws)*length(d) - in_shelf_0p25
let o = v(phi2a) gt half
let d = (o[1,n-1] - o[0,n-2]) gt 0
let runt_phi2_doubled_0p25 = mean(d*wr)*length(d) - fall_runt_0p25
let shelf_phi2_doubled_0p25 = mean(d*ws)*length(d) - fall_shelf_0p25
let o = v(dclk_hvc) gt half
let d = (o[1,n-1] - o[0,n-2]) gt 0
let runt_hv_doubled_0p48 = mean(d*wr)*length(d) - in_runt_0p48
let shelf_hv_doubled_0p48 = mean(d*ws)*length(d) - in_shelf_0p48
let o = v(phi1c) gt half
let d = (o[1,n-1] - o[0,n-2]) gt 0
let runt_phi1_doubled_0p48 = mean(d*wr)*length(d) - in_runt_0p48
let shelf_phi1_doubled_0p48 = mean(d*ws)*length(d) - in_shelf_0p48
let o = v(phi2c) gt half
let d = (o[1,n-1] - o[0,n-2]) gt 0
let runt_phi2_doubled_0p48 = mean(d*wr)*length(d) - fall_runt_0p48
let shelf_phi2_doubled_0p48 = mean(d*ws)*length(d) - fall_shelf_0p48
echo "in_runt_0p25 = $&in_runt_0p25"
echo "in_shelf_0p25 = $&in_shelf_0p25"
echo "in_runt_0p48 = $&in_runt_0p48"
echo "in_shelf_0p48 = $&in_shelf_0p48"
echo "runt_hv_doubled_0p25 = $&runt_hv_doubled_0p25"
echo "runt_phi1_doubled_0p25 = $&runt_phi1_doubled_0p25"
echo "runt_phi2_doubled_0p25 = $&runt_phi2_doubled_0p25"
echo "shelf_hv_doubled_0p25 = $&shelf_hv_doubled_0p25"
echo "shelf_phi1_doubled_0p25 = $&shelf_phi1_doubled_0p25"
echo "shelf_phi2_doubled_0p25 = $&shelf_phi2_doubled_0p25"
echo "runt_hv_doubled_0p48 = $&runt_hv_doubled_0p48"
echo "runt_phi1_doubled_0p48 = $&runt_phi1_doubled_0p48"
echo "runt_phi2_doubled_0p48 = $&runt_phi2_doubled_0p48"
echo "shelf_hv_doubled_0p48 = $&shelf_hv_doubled_0p48"
echo "shelf_phi1_doubled_0p48 = $&shelf_phi1_doubled_0p48"
echo "shelf_phi2_doubled_0p48 = $&shelf_phi2_doubled_0p48"
quit
.endc
.end
