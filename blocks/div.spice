.subckt div vdd vss en_l rclk rclkb dclk dclkb

* RESET
XRn rst en_l vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XRp rst en_l vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* FIRST DIVIDE BY TWO
* Clocked-inverter latches, so the loop from sb1 through both latches and back is three gates
* against the ring's six a period. Every rise of rclk toggles s1. The clock devices sit at the
* rails and are twice as wide, as in the ring's NAND, and the resets sit in the keepers, off the
* loop. Both latches are forced, because the disabled ring does not hold rclk at a rail while VDD
* ramps, each to the state that the other phase of rclk would give.
XA1n m1 sb1 a1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1    ; master, open while rclk is low
XA1c a1 rclkb vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1
XA1p m1 sb1 a2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XA1d a2 rclk vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
XA2n mk1 m1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    ; master keeper, a clocked NAND with en_l
XA2p mk1 m1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XA3n m1 mk1 a3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XA3r a3 en_l a4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XA3c a4 rclk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XA3p m1 mk1 a5 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XA3s m1 en_l a5 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XA3d a5 rclkb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XB1n s1 m1 b1 vss sg13_lv_nmos w=1.2u l=0.13u ng=1    ; slave, open while rclk is high
XB1c b1 rclk vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1
XB1p s1 m1 b2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XB1d b2 rclkb vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
XB2n sb1 s1 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XB2p sb1 s1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XB3n s1 sb1 b3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1    ; slave keeper, a clocked NOR with rst
XB3r s1 rst b3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XB3c b3 rclkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XB3p s1 sb1 b4 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XB3s b4 rst b5 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XB3d b5 rclk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* SECOND STAGE CLOCK
* Buffered, so the second stage does not load the loop. kp lags kn by the loop's inverter on
* sb1, which opens the slave's pull-up first and sets most of the output duty error.
XKn kn s1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XKp kn s1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XJn kp sb1 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XJp kp sb1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1

* SECOND DIVIDE BY TWO
* kp follows s1, which rests low in reset, so the master is open then and only the slave needs
* forcing.
XC1n m2 sb2 c1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1    ; master, open while kp is low
XC1c c1 kn vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XC1p m2 sb2 c2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XC1d c2 kp vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XC2n mk2 m2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    ; master keeper
XC2p mk2 m2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XC3n m2 mk2 c3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XC3c c3 kp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XC3p m2 mk2 c4 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XC3d c4 kn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XD1n s2 m2 d1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1    ; slave, open while kp is high
XD1c d1 kp vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1
XD1p s2 m2 d2 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XD1d d2 kn vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
XD2n sb2 s2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XD2p sb2 s2 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XD3n s2 sb2 d3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1    ; slave keeper, a clocked NOR with rst
XD3r s2 rst d3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XD3c d3 kn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XD3p s2 sb2 d4 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XD3s d4 rst d5 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XD3d d5 kp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* OUTPUTS
XOn dclk sb2 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1
XOp dclk sb2 vdd vdd sg13_lv_pmos w=1.48u l=0.13u ng=1
XObn dclkb s2 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1
XObp dclkb s2 vdd vdd sg13_lv_pmos w=1.48u l=0.13u ng=1

* WIRE
* One row of about 15 x 10 um, Metal1 inside a stage and Metal2 across it, 0.15 fF/um.
Cwrclk rclk vss 1.5f    ; 10 um along the first stage
Cwrclkb rclkb vss 1.5f
Cwenl en_l vss 2.2f    ; 15 um, the whole row
Cwrst rst vss 2.2f
Cwm1 m1 vss 0.6f    ; 4 um, the loop's nodes side by side
Cwmk1 mk1 vss 0.3f
Cws1 s1 vss 0.6f
Cwsb1 sb1 vss 0.9f    ; 6 um, back to the master
Cwkn kn vss 1.2f    ; 8 um, across the second stage
Cwkp kp vss 1.2f
Cwm2 m2 vss 0.6f
Cwmk2 mk2 vss 0.3f
Cws2 s2 vss 0.6f
Cwsb2 sb2 vss 0.9f    ; 6 um, back to the master and the dclk driver
Cwa1 a1 vss 0.15f    ; stack nodes, about 1 um each
Cwa2 a2 vss 0.15f
Cwa3 a3 vss 0.15f
Cwa4 a4 vss 0.15f
Cwa5 a5 vss 0.15f
Cwb1 b1 vss 0.15f
Cwb2 b2 vss 0.15f
Cwb3 b3 vss 0.15f
Cwb4 b4 vss 0.15f
Cwb5 b5 vss 0.15f
Cwc1 c1 vss 0.15f
Cwc2 c2 vss 0.15f
Cwc3 c3 vss 0.15f
Cwc4 c4 vss 0.15f
Cwd1 d1 vss 0.15f
Cwd2 d2 vss 0.15f
Cwd3 d3 vss 0.15f
Cwd4 d4 vss 0.15f
Cwd5 d5 vss 0.15f
Cwdclk dclk vss 0.6f    ; to the cell edge
Cwdclkb dclkb vss 0.6f

.ends div
