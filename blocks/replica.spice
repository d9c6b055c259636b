.subckt replica vdd vss en_l rclk rclkb

* RING
* The ring gates are a wide NAND2 (top nMOS four times the kit cell's, bottom eight times, pMOS
* twice). At ss and 0 C the series nMOS pair sets the delay, and a ring of kit-size gates with no
* fan-out needs more than 0.52 V to reach 19.8 MHz.
XN1a n1 n3 s1 vss sg13_lv_nmos w=2.96u l=0.13u ng=2    ; ring input on top, shared drain
XN1b s1 en_l vss vss sg13_lv_nmos w=5.92u l=0.13u ng=2    ; static, wide to hide the stack
XP1a n1 n3 vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2    ; balances the nMOS stack at ss
XP1b n1 en_l vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1    ; only holds n1 high when disabled
XN2a n2 n1 s2 vss sg13_lv_nmos w=2.96u l=0.13u ng=2
XN2b s2 en_d vss vss sg13_lv_nmos w=5.92u l=0.13u ng=2
XP2a n2 n1 vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2
XP2b n2 en_d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XN3a n3 n2 s3 vss sg13_lv_nmos w=2.96u l=0.13u ng=2
XN3b s3 en_d vss vss sg13_lv_nmos w=5.92u l=0.13u ng=2
XP3a n3 n2 vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2
XP3b n3 en_d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* STAGGERED ENABLE
* Stages 2 and 3 are released two gate delays after stage 1. Released together, the three
* nodes fall as one onto the ring's metastable point and can sit there for microseconds.
XE1n en_x en_l vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1    ; kit inverter
XE1p en_x en_l vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
XE2n en_d en_x vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1    ; two ring stages' enables
XE2p en_d en_x vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=1

* FAN-OUT
* One NAND2 of half the ring gate's size on every ring node. The one on n3 also starts the output
* buffer, which a kit-size NAND2 could not drive at ss and 0 C.
XF1a f1 n1 t1 vss sg13_lv_nmos w=1.48u l=0.13u ng=1    ; half a ring gate
XF1b t1 vdd vss vss sg13_lv_nmos w=2.96u l=0.13u ng=1
XF1c f1 n1 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
XF1d f1 vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1    ; always off
XF2a f2 n2 t2 vss sg13_lv_nmos w=1.48u l=0.13u ng=1
XF2b t2 vdd vss vss sg13_lv_nmos w=2.96u l=0.13u ng=1
XF2c f2 n2 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
XF2d f2 vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XF3a f3 n3 t3 vss sg13_lv_nmos w=1.48u l=0.13u ng=1
XF3b t3 vdd vss vss sg13_lv_nmos w=2.96u l=0.13u ng=1
XF3c f3 n3 vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1
XF3d f3 vdd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* OUTPUT BUFFER
* Each stage drives about twice its own input. The nMOS is as wide as the pMOS because at ss and
* 0 C it is the weaker device.
XB1n b1 f3 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1
XB1p b1 f3 vdd vdd sg13_lv_pmos w=1.48u l=0.13u ng=1
XB2n b2 b1 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=1
XB2p b2 b1 vdd vdd sg13_lv_pmos w=2.96u l=0.13u ng=1
XB3n b3 b2 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=1
XB3p b3 b2 vdd vdd sg13_lv_pmos w=2.96u l=0.13u ng=1
XB4n rclkb b3 vss vss sg13_lv_nmos w=5.92u l=0.13u ng=2    ; shifter input and wire, about 40 fF
XB4p rclkb b3 vdd vdd sg13_lv_pmos w=5.92u l=0.13u ng=2

* The pass gate stands in for B3, so rclk rises as rclkb falls.
XT1n b2 vdd c1 vss sg13_lv_nmos w=1.48u l=0.13u ng=1
XT1p b2 vss c1 vdd sg13_lv_pmos w=1.48u l=0.13u ng=1
XC1n rclk c1 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=1    ; shifter input and wire, about 20 fF
XC1p rclk c1 vdd vdd sg13_lv_pmos w=2.96u l=0.13u ng=1

.ends replica
