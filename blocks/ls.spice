.subckt ls vex vdd vss rclk rclkb en_i rclk_hv

* ENABLE
XMEP enb en_i vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1
XMEN enb en_i vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1

* CASCODE BIAS
* Two pMOS and two nMOS diodes from en_i put vb near VEX/2, so a cascode source stays below
* about 1.2 V; vb falls to 0 with en_i, which also cuts both input branches.
XMB1 vbp vbp en_i vex sg13_hv_pmos w=4u l=2u ng=1
XMB2 vb vb vbp vex sg13_hv_pmos w=4u l=2u ng=1
XMB3 vb vb vbn vss sg13_hv_nmos w=4u l=2u ng=1
XMB4 vbn vbn vss vss sg13_hv_nmos w=4u l=2u ng=1

* INPUTS
* Widths as before, so the replica's output buffers see the same load.
XMS a1 rclk vss vss sg13_lv_nmos w=6u l=0.13u ng=2
XMR a2 rclkb vss vss sg13_lv_nmos w=16u l=0.13u ng=4

* SET SIDE
* rclk pulls ds down and the pMOS mirror charges x. Once y has fallen the cut opens, so no
* current flows while rclk stays high.
XCS1 y vb a1 vss sg13_hv_nmos w=1u l=0.45u ng=1    ; holds y low
XCS2 ks vb a1 vss sg13_hv_nmos w=1u l=0.45u ng=1
XKS ds y ks vss sg13_hv_nmos w=0.3u l=0.45u ng=1    ; cut
XDS ds ds vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1
XPS x ds vex vex sg13_hv_pmos w=3u l=0.45u ng=1    ; gain of 10

* RESET SIDE
* rclkb pulls dr down. One mirror lifts y, which releases the keeper on x, and a second one feeds
* an nMOS mirror that discharges x. The cut opens once x has fallen. The nMOS mirror's gate is
* clamped while x is low, because the diode alone leaves it near threshold for microseconds and
* the set mirror would have to fight it. XNY holds the discharge off until y has released the
* keeper on x, and keeps the slowly decaying nd from leaking through x while x is high.
XCR1 x vb a2 vss sg13_hv_nmos w=1u l=0.45u ng=1    ; holds x low
XCR2 kr vb a2 vss sg13_hv_nmos w=1u l=0.45u ng=1
XKR dr x kr vss sg13_hv_nmos w=0.3u l=0.45u ng=1    ; cut
XDR dr dr vex vex sg13_hv_pmos w=0.6u l=0.45u ng=1
XPR y dr vex vex sg13_hv_pmos w=1.2u l=0.45u ng=1    ; gain of 2 into y
XPN nd dr vex vex sg13_hv_pmos w=1.2u l=0.45u ng=1
XDN nd nd vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XNN x nd m vss sg13_hv_nmos w=1.5u l=0.45u ng=1    ; gain of 10 onto x
XNY m y vss vss sg13_hv_nmos w=1.5u l=0.45u ng=1    ; only once y is high
XNC nd xb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1    ; clamps nd once x is low

* KEEPERS
* Each keeper is released by the other side's mirror before its own node has to move, so
* neither input ever fights a device with full VEX on its gate.
XKX x y vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1
XKY y x vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1

* DISABLED STATE, x low and y high
XMNE x enb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XMPE y en_i vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1

* OUTPUT
XMI1P xb x vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1
XMI1N xb x vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XMI2P rclk_hv xb vex vex sg13_hv_pmos w=1.2u l=0.45u ng=1    ; scclk input and wire, about 15 fF
XMI2N rclk_hv xb vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1

* WIRE LOADS
* estimates: about 50 um of Metal1 or Metal2 a node at 0.15 fF/um, 7 fF more than the devices'
* own route would need. With 1 to 4 fF the whole loop stalled the solver 15 ns after a replica edge,
* and with 3 fF more it still stalled on a 50 ns rclk edge at the slow corner in economy.
Cwenb enb vss 8f
Cwvbp vbp vss 8f
Cwvb vb vss 9f
Cwvbn vbn vss 8f
Cwa1 a1 vss 10f
Cwa2 a2 vss 10f
Cwks ks vss 8f
Cwkr kr vss 8f
Cwds ds vss 8f
Cwdr dr vss 8f
Cwnd nd vss 8f
Cwm m vss 8f
Cwx x vss 11f
Cwy y vss 11f
Cwxb xb vss 8f
.ends ls
