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

* INPUT PAIR
* The set side draws static current while rclk is high, so its cascode is long and narrow.
XM1 a1 rclk vss vss sg13_lv_nmos w=6u l=0.13u ng=2
XM2 a2 rclkb vss vss sg13_lv_nmos w=16u l=0.13u ng=4    ; wins over the mirror tail on reset
XMC1 g vb a1 vss sg13_hv_nmos w=0.3u l=3u ng=1    ; bounds the static set current
XMC2 x vb a2 vss sg13_hv_nmos w=1u l=0.45u ng=1

* MIRROR
XMP1 g g vex vex sg13_hv_pmos w=0.5u l=0.45u ng=1
XMP2 x g vex vex sg13_hv_pmos w=1.5u l=0.45u ng=1    ; gain of 3 on the set current
XMPE g en_i vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1
XMNE x enb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1

* OUTPUT
XMI1P xb x vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1
XMI1N xb x vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XMI2P rclk_hv xb vex vex sg13_hv_pmos w=0.6u l=0.45u ng=1
XMI2N rclk_hv xb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
.ends ls
