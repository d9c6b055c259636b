.subckt ctrl vex vdd vss en eco en_i enb_i eco_i ecob_i en_l

* ENABLE BUFFERS
XI1n ena en vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1    ; minimum, light on the pin
XI1p ena en vex vex sg13_hv_pmos w=0.6u l=0.45u ng=1
XI2n en_i ena vss vss sg13_hv_nmos w=1u l=0.45u ng=1    ; about 50 fF in under 2 ns
XI2p en_i ena vex vex sg13_hv_pmos w=2.5u l=0.45u ng=1
XI3n enb_i en_i vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XI3p enb_i en_i vex vex sg13_hv_pmos w=2.5u l=0.45u ng=1

* RANGE BUFFERS
XJ1n ecoa eco vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1    ; minimum, light on the pin
XJ1p ecoa eco vex vex sg13_hv_pmos w=0.6u l=0.45u ng=1
XJ2n eco_i ecoa vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1    ; about 25 fF in under 2 ns
XJ2p eco_i ecoa vex vex sg13_hv_pmos w=1.5u l=0.45u ng=1
XJ3n ecob_i eco_i vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XJ3p ecob_i eco_i vex vex sg13_hv_pmos w=1.5u l=0.45u ng=1

* ENABLE AT VDD LEVEL
* Thick-oxide pull-downs driven from VEX under cross-coupled thin-oxide pull-ups, so no thin oxide
* sees more than VDD and neither state draws static current. While EN is high the gate of XL2 sits
* at vss, and en_l follows VDD up from zero.
XL1 en_l enb_i vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1    ; minimum, see below
XL2 en_l pg vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1    ; about a ring stage's pull-up
XL3 pg en_i vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XL4 pg en_l vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1    ; drives only the gate of XL2

* XL1 is kept at minimum width because its gate-drain overlap pulls en_l below ground as enb_i
* falls by VEX. With VDD still near zero nothing pulls en_l back, and at 1 um the dip is 90 mV.

* WIRE LOADS
* estimates: 0.15 fF/um of Metal1 or Metal2 inside the cell
Cwena ena vss 1f
Cwecoa ecoa vss 1f
Cwpg pg vss 1f
.ends ctrl
