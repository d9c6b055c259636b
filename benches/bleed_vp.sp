Light-load bleed against VP, with the VCO on the same VP
* written by benches/make_bleed_vp.py

* EN AND VP
Ven ens 0 pwl(0 0 1.00u 0 1.02u {vdd} 184.00u {vdd} 184.02u 0 204.00u 0 204.02u {vdd})
Ren ens en_i 10k
Vvp vps 0 pwl(0.00u {vdd-1.25} 1.00u {vdd-1.25} 6.98u {vdd-1.25} 7.00u {vdd-1.15} 12.98u {vdd-1.15} 13.00u {vdd-1.05} 18.98u {vdd-1.05} 19.00u {vdd-1.0} 26.98u {vdd-1.0} 27.00u {vdd-0.95} 36.98u {vdd-0.95} 37.00u {vdd-0.9} 50.98u {vdd-0.9} 51.00u {vdd-0.85} 70.98u {vdd-0.85} 71.00u {vdd-0.8} 100.98u {vdd-0.8} 101.00u {vdd-0.75} 130.98u {vdd-0.75} 131.00u {vdd-0.7} 155.98u {vdd-0.7} 156.00u {vdd-0.65} 165.98u {vdd-0.65} 166.00u {vdd-0.6} 171.98u {vdd-0.6} 172.00u {vdd-0.5} 177.98u {vdd-0.5} 178.00u {vdd-0.4} 218.98u {vdd-0.4} 219.00u {vdd-0.5} 224.98u {vdd-0.5} 225.00u {vdd-0.6} 230.98u {vdd-0.6} 231.00u {vdd-0.65} 240.98u {vdd-0.65} 241.00u {vdd-0.7} 265.98u {vdd-0.7} 266.00u {vdd-0.75} 295.98u {vdd-0.75} 296.00u {vdd-0.8} 325.98u {vdd-0.8} 326.00u {vdd-0.85} 345.98u {vdd-0.85} 346.00u {vdd-0.9} 359.98u {vdd-0.9} 360.00u {vdd-0.95} 369.98u {vdd-0.95} 370.00u {vdd-1.0} 377.98u {vdd-1.0} 378.00u {vdd-1.05} 383.98u {vdd-1.05} 384.00u {vdd-1.15} 389.98u {vdd-1.15} 390.00u {vdd-1.25} 395.98u {vdd-1.25} 396.00u {vdd-1.25})
Rvp vps vp 100k  ; the comparator's output impedance

* VCO WITH ITS DRV INPUT
Vvco vexv 0 {vdd}
Xvco vexv 0 vp en_i vclk vco
Vdrv vexd 0 {vdd}
XMPl in vclk vexd vexd sg13_hv_pmos w=0.6u l=0.45u ng=1
XMNl in vclk 0 0 sg13_hv_nmos w=0.3u l=0.45u ng=1
Cwvclk vclk 0 20f
Cin in 0 2f

* THREE BLEEDS, VDD HELD AT 0.2, 0.35 AND 0.5 V
Vvexa vexa 0 {vdd}
Vdda holda 0 0.2
Rdda holda vdda 10
Cdda vdda 0 10p  ; a share of the domain's decoupling
Xa vexa vdda 0 vp en_i bleed
Vvexb vexb 0 {vdd}
Vddb holdb 0 0.35
Rddb holdb vddb 10
Cddb vddb 0 10p  ; a share of the domain's decoupling
Xb vexb vddb 0 vp en_i bleed
Vvexc vexc 0 {vdd}
Vddc holdc 0 0.5
Rddc holdc vddc 10
Cddc vddc 0 10p  ; a share of the domain's decoupling
Xc vexc vddc 0 vp en_i bleed

.options method=gear reltol=1e-4
.save v(vclk) v(vp) v(vps) v(en_i) i(vvexa) i(vvexb) i(vvexc) i(vdda) i(vddb) i(vddc) i(vvco)
.tran 1n 396.00u 0 10n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage time
wrdata bleed_vp.txt v(vclk) v(vp) v(vps) v(en_i) i(vvexa) i(vvexb) i(vvexc) i(vdda) i(vddb) i(vddc) i(vvco)
.endc
.end
