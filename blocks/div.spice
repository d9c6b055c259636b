.subckt div vdd vss en_l rclk rclkb dclk dclkb

* RESET
XRn rst en_l vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XRp rst en_l vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* FIRST DIVIDE BY TWO
* A master of one clocked inverter and a slave that writes both of its nodes at once. The loop
* s1 -> m1 -> mb1 -> s1 holds three inversions, so it toggles and cannot rest with s1 and sb1 equal.
* Under the converter's ripple a ring half-period can end before a latch has finished; the slave's
* two nodes then already hold their new sign and its pair finishes the move, where a keeper fed
* by the latch's own inverter pulled it back and the count was lost.
* Every nMOS in the loop is 0.3 um long: below threshold the kit's lv nMOS carries about 12 times
* the current a micron at 0.3 um that it carries at 0.13 um (reverse short-channel effect; 0.33 V,
* typical), so a 0.6/0.3 um device carries about six times the current of a 1.2/0.13 um one for
* about the same gate area. The lv pMOS gains nothing from length and stays at 0.13 um, twice as
* wide as the nMOS, its clock device twice again and at the rail.
* Master, open while rclk is low: m1 = not s1. Its keeper, on while rclk is high, is a clocked
* inverter from mb1 of the kit's smallest devices, so m1 has a defined level in every phase (left
* floating, m1 was lifted above VDD by the clock edges and stopped the solver at slow, and an operating
* point failed under mismatch) while the keeper stays too weak to pull a half-moved m1 back (an
* unclocked one of the same size lost counts under 80 mV of ripple at slow). It shares its clocked
* nMOS with the reset, which holds m1 low while rclk is high.
XA1n m1 s1 a1 vss sg13_lv_nmos w=0.6u l=0.3u ng=1
XA1c a1 rclkb vss vss sg13_lv_nmos w=0.6u l=0.3u ng=1
XA1p m1 s1 a2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XA1d a2 rclk vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
XA2n mb1 m1 vss vss sg13_lv_nmos w=0.6u l=0.3u ng=1    ; mb1 = not m1, static
XA2p mb1 m1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XA4n m1 mb1 a3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1    ; keeper, while rclk is high
XA4p m1 mb1 a4 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XA4d a4 rclkb vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XA3r m1 rst a3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1    ; reset, while rclk is high
XA3c a3 rclk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* Slave, open while rclk is high: s1 = not mb1, sb1 = not m1.
XB1n s1 mb1 b1 vss sg13_lv_nmos w=0.6u l=0.3u ng=1
XB1c b1 rclk vss vss sg13_lv_nmos w=0.6u l=0.3u ng=1
XB1p s1 mb1 b2 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XB1d b2 rclkb vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
XB2n sb1 m1 b3 vss sg13_lv_nmos w=0.6u l=0.3u ng=1
XB2c b3 rclk vss vss sg13_lv_nmos w=0.6u l=0.3u ng=1
XB2p sb1 m1 b4 vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XB2d b4 rclkb vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1
* The pair holds s1 and sb1 while rclk is low. It is unclocked and of minimum strength (0.13 um
* nMOS), so the writers above overpower it about tenfold; at 0.25 um its nMOS was nine times
* stronger, fought the writes and lost counts under 60 mV of ripple.
XP1n s1 sb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XP1p s1 sb1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XP2n sb1 s1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XP2p sb1 s1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XS1r s1 rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    ; reset: s1 low, sb1 high
XS1s sb1 en_l vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* SECOND STAGE CLOCK
* kp follows s1 through sb1 and kn follows sb1 through s1, one inverter each, so the two cross
* together. Buffered, so the second stage's clock devices do not load the first stage's nodes.
XKAn kp sb1 vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1
XKAp kp sb1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
XKBn kn s1 vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1
XKBp kn s1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1

* SECOND DIVIDE BY TWO
* The same latches at half the rate and half the width, kp in place of rclk and kn of rclkb.
* In reset kp is low, so its master is open and only its slave is forced.
XC1n m2 s2 c1 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
XC1c c1 kn vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1
XC1p m2 s2 c2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XC1d c2 kp vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XC2n mb2 m2 vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1
XC2p mb2 m2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XC4n m2 mb2 c3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1    ; keeper, while kp is high
XC4p m2 mb2 c4 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XC4d c4 kn vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XC3r m2 rst c3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XC3c c3 kp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XD1n s2 mb2 d1 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
XD1c d1 kp vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1
XD1p s2 mb2 d2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XD1d d2 kn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XD2n sb2 m2 d3 vss sg13_lv_nmos w=0.3u l=0.3u ng=1
XD2c d3 kp vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1
XD2p sb2 m2 d4 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XD2d d4 kn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XP3n s2 sb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XP3p s2 sb2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XP4n sb2 s2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XP4p sb2 s2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XS2r s2 rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XS2s sb2 en_l vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* OUTPUTS
* dclkb follows s2 through one inverter and dclk through two, so dclkb always moves first, by one
* inverter: dclk rises after dclkb has fallen and falls after it has risen, the order that the
* shifter's input latch was designed for. Taken from s2 and sb2, which the slave writes together,
* the two crossed at once, and under mismatch the shifter then gave phases that broke the
* comparator's balance (typical, sample 11: -2,222 %).
XOcn s2x s2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1    ; drives the dclk inverter only
XOcp s2x s2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XOn dclk s2x vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1
XOp dclk s2x vdd vdd sg13_lv_pmos w=1.48u l=0.13u ng=1
XObn dclkb s2 vss vss sg13_lv_nmos w=1.48u l=0.13u ng=1
XObp dclkb s2 vdd vdd sg13_lv_pmos w=1.48u l=0.13u ng=1

* WIRE
* One row of about 15 x 10 um as before, Metal1 inside a stage and Metal2 across it, 0.15 fF/um.
Cwrclk rclk vss 1.5f    ; 10 um along the first stage
Cwrclkb rclkb vss 1.5f
Cwenl en_l vss 2.2f    ; 15 um, the whole row
Cwrst rst vss 2.2f
Cwm1 m1 vss 0.6f    ; 4 um, the loop's nodes side by side
Cwmb1 mb1 vss 0.6f
Cws1 s1 vss 0.9f    ; 6 um, back to the master and to kn
Cwsb1 sb1 vss 0.9f    ; 6 um, to the pair and to kp
Cwkn kn vss 1.2f    ; 8 um, across the second stage
Cwkp kp vss 1.2f
Cwm2 m2 vss 0.6f
Cwmb2 mb2 vss 0.6f
Cws2 s2 vss 0.9f    ; 6 um, back to the master and to both output drivers
Cwsb2 sb2 vss 0.9f
Cwa1 a1 vss 0.15f    ; stack nodes, about 1 um each
Cwa2 a2 vss 0.15f
Cwa3 a3 vss 0.15f
Cwa4 a4 vss 0.15f
Cwb1 b1 vss 0.15f
Cwb2 b2 vss 0.15f
Cwb3 b3 vss 0.15f
Cwb4 b4 vss 0.15f
Cwc1 c1 vss 0.15f
Cwc2 c2 vss 0.15f
Cwc3 c3 vss 0.15f
Cwc4 c4 vss 0.15f
Cwd1 d1 vss 0.15f
Cwd2 d2 vss 0.15f
Cwd3 d3 vss 0.15f
Cwd4 d4 vss 0.15f
Cws2x s2x vss 0.3f    ; 2 um, between the output drivers
Cwdclk dclk vss 0.6f    ; to the cell edge
Cwdclkb dclkb vss 0.6f

.ends div
