.subckt savro vex vdd vss en eco
* CONTROL
Xctrl vex vdd vss en eco en_i enb_i eco_i ecob_i en_l ctrl

* FREQUENCY COMPARATOR
Xreplica vdd vss en_l rclk rclkb replica
Xdiv vdd vss en_l rclk rclkb dclk dclkb div
Xls vex vdd vss dclk dclkb en_i dclk_hv ls
Xscclk vex vss dclk_hv en_i phi1 phi2 scclk
Xcomp vex vss phi1 phi2 en_i enb_i eco_i ecob_i vp comp

* CONVERTER AND ITS CLOCK
Xvco vex vss vp en_i vclk vco
Xdrv vex vss vclk en_i g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 drv
Xconv vex vdd vss g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 conv

* WIRES BETWEEN BLOCKS
* estimates: 0.2 fF/um on Metal2 over the planned floorplan. drv abuts the switch strip, so the
* gate nets here are short hops and their routes along the strip are counted in conv.
Cwen_i en_i vss 20f
Cwenb_i enb_i vss 20f
Cweco_i eco_i vss 10f
Cwecob_i ecob_i vss 10f
Cwen_l en_l vss 10f
Cwrclk rclk vss 5f
Cwrclkb rclkb vss 5f
Cwdclk dclk vss 10f
Cwdclkb dclkb vss 10f
Cwdclk_hv dclk_hv vss 10f
Cwphi1 phi1 vss 10f
Cwphi2 phi2 vss 10f
Cwvp vp vss 10f
Cwvclk vclk vss 20f
Cwg1 g1 vss 5f
Cwg2 g2 vss 5f
Cwg3 g3 vss 5f
Cwg4 g4 vss 5f
Cwg5 g5 vss 5f
Cwg6 g6 vss 5f
Cwg7 g7 vss 5f
Cwg8 g8 vss 5f
Cwg9 g9 vss 5f
Cwg10 g10 vss 5f
Cwg11 g11 vss 5f
Cwg12 g12 vss 5f
Cwg13 g13 vss 5f
Cwg14 g14 vss 5f
.ends savro
