.subckt scclk vex vss rclk_hv en_i phi1 phi2

* ENABLE
XMEP enb en_i vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1
XMEN enb en_i vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1

* CLOCK BUFFER
* Both NOR gates take a buffered clock, so a slow edge on rclk_hv is sharpened twice before it
* reaches the cross-coupled gates.
XMCP ckb rclk_hv vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1
XMCN ckb rclk_hv vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XMDP ck ckb vex vex sg13_hv_pmos w=0.6u l=0.45u ng=1
XMDN ck ckb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1

* PHASE 1, NOR of ckb, phi2 and enb
XMA1 na1 ckb vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1
XMA2 na2 phi2 na1 vex sg13_hv_pmos w=0.3u l=0.45u ng=1
XMA3 n1 enb na2 vex sg13_hv_pmos w=0.3u l=0.45u ng=1
XMA4 n1 ckb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XMA5 n1 phi2 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XMA6 n1 enb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XMA7 n1b n1 vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1
XMA8 n1b n1 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XMA9 phi1 n1b vex vex sg13_hv_pmos w=0.6u l=0.45u ng=1
XMA10 phi1 n1b vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1

* PHASE 2, NOR of ck, phi1 and enb
XMB1 nb1 ck vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1
XMB2 nb2 phi1 nb1 vex sg13_hv_pmos w=0.3u l=0.45u ng=1
XMB3 n2 enb nb2 vex sg13_hv_pmos w=0.3u l=0.45u ng=1
XMB4 n2 ck vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XMB5 n2 phi1 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XMB6 n2 enb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XMB7 n2b n2 vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1
XMB8 n2b n2 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XMB9 phi2 n2b vex vex sg13_hv_pmos w=0.6u l=0.45u ng=1
XMB10 phi2 n2b vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1

* WIRE LOADS
* estimates: about 25 um of Metal1 or Metal2 a node at 0.15 fF/um, 3 fF more than the devices'
* own route would need. With 1 to 4 fF the whole loop stalled the solver 15 ns after a replica edge;
* 3 fF more on these nodes alone let it run.
Cwenb enb vss 4.5f
Cwckb ckb vss 4.5f
Cwck ck vss 4.5f
Cwna1 na1 vss 3.5f
Cwna2 na2 vss 3.5f
Cwn1 n1 vss 4f
Cwn1b n1b vss 4f
Cwnb1 nb1 vss 3.5f
Cwnb2 nb2 vss 3.5f
Cwn2 n2 vss 4f
Cwn2b n2b vss 4f
.ends scclk
