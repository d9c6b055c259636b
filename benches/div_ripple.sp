SAVRO div: the divided replica clock under the converter's ripple
.include benches/locked.spice
.param eco=1 iload=100u amp=42m

* SUPPLY
* VDD is a sawtooth about the corner's lock point in the range that eco picks: it falls by amp over 470 ns,
* as the load drains the 2 nF domain between converter cycles, and comes back in 10 ns as a cycle's charge
* arrives. That is the shape of VDD in regulate, economy, 200 uA, typical (40 mV, rising at up to
* 4.7 mV/ns, 2.1 MHz); 80 mV stands for the larger packets at the fast corner (review K3).
Vsup vdd 0 pwl(0 {vlock+amp/2} 470n {vlock-amp/2} 480n {vlock+amp/2}) r=0
Vvex vex 0 {vdd}

* ENABLE
Ven en_src 0 pwl(0 0 0.2u 0 0.202u {vlock+amp/2})
Ren en_src en_l 1k
Cwen_l en_l 0 10f

* REPLICA, DIVIDER AND SHIFTER, with the top level's wire loads
Xreplica vdd 0 en_l rclk rclkb replica
Cwrclk rclk 0 5f
Cwrclkb rclkb 0 5f
Xdiv vdd 0 en_l rclk rclkb dclk dclkb div
Cwdclk dclk 0 10f
Cwdclkb dclkb 0 10f
Xls vex vdd 0 dclk dclkb vex dclk_hv ls
Cwdclk_hv dclk_hv 0 10f

.tran 0.1n 20u 0 1n
.save v(vdd) v(rclk) v(dclk) v(xdiv.s1)
.control
set wr_singlescale
set wr_vecnames
run
rusage time
wrdata div_ripple.txt v(vdd) v(rclk) v(dclk) v(xdiv.s1)
.endc
.end
