* Non-overlapping phase generator and switch drivers for conv
.subckt drv vex vss vclk en_i g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14

* INPUT AND ENABLE
XMP1 vclkb vclk vex vex sg13_hv_pmos w=0.6u l=0.45u ng=1  ; lone load on vclk, kept small
XMN1 vclkb vclk vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XMP2 vclkd vclkb vex vex sg13_hv_pmos w=0.6u l=0.45u ng=1  ; matches the vclkb path delay
XMN2 vclkd vclkb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XMP3 enb en_i vex vex sg13_hv_pmos w=0.6u l=0.45u ng=1  ; static
XMN3 enb en_i vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1

* NON-OVERLAP LATCH
* n1 = NOR(vclkb, fb2, enb) and n2 = NOR(vclkd, fb1, enb). The feedback comes from the driven gate
* nodes g3 and g6, so one phase starts only after the other phase's gates have fallen.
XPn1a n1x vclkb vex vex sg13_hv_pmos w=1.5u l=0.45u ng=1  ; three in series
XPn1b n1y fb2 n1x vex sg13_hv_pmos w=1.5u l=0.45u ng=1
XPn1c n1 enb n1y vex sg13_hv_pmos w=1.5u l=0.45u ng=1
XNn1a n1 vclkb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1  ; minimum
XNn1b n1 fb2 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XNn1c n1 enb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XPn2a n2x vclkd vex vex sg13_hv_pmos w=1.5u l=0.45u ng=1  ; three in series
XPn2b n2y fb1 n2x vex sg13_hv_pmos w=1.5u l=0.45u ng=1
XPn2c n2 enb n2y vex sg13_hv_pmos w=1.5u l=0.45u ng=1
XNn2a n2 vclkd vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1  ; minimum
XNn2b n2 fb1 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XNn2c n2 enb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1

* Dead-time delay, two long-channel inverters on each feedback
XPfb1x fb1x g3 vex vex sg13_hv_pmos w=0.6u l=3u ng=1  ; long channel, sets the dead time
XNfb1x fb1x g3 vss vss sg13_hv_nmos w=0.3u l=3u ng=1
XPfb1 fb1 fb1x vex vex sg13_hv_pmos w=0.6u l=3u ng=1
XNfb1 fb1 fb1x vss vss sg13_hv_nmos w=0.3u l=3u ng=1
XPfb2x fb2x g6 vex vex sg13_hv_pmos w=0.6u l=3u ng=1  ; long channel, sets the dead time
XNfb2x fb2x g6 vss vss sg13_hv_nmos w=0.3u l=3u ng=1
XPfb2 fb2 fb2x vex vex sg13_hv_pmos w=0.6u l=3u ng=1
XNfb2 fb2 fb2x vss vss sg13_hv_nmos w=0.3u l=3u ng=1

* PHASE BUFFERS
XPa1b a1b n1 vex vex sg13_hv_pmos w=1.2u l=0.45u ng=1  ; drives the g1 g2 predrivers
XNa1b a1b n1 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XPa1 a1 a1b vex vex sg13_hv_pmos w=2u l=0.45u ng=1  ; drives the g3 to g5 predrivers
XNa1 a1 a1b vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XPa2b a2b n2 vex vex sg13_hv_pmos w=1.2u l=0.45u ng=1
XNa2b a2b n2 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XPa2 a2 a2b vex vex sg13_hv_pmos w=3u l=0.45u ng=1  ; nine predrivers
XNa2 a2 a2b vss vss sg13_hv_nmos w=1.5u l=0.45u ng=1

* PHASE 1 PMOS GATES (g1 g2 low when on)
XPp1 p1 a1b vex vex sg13_hv_pmos w=0.8u l=0.45u ng=1  ; taper about 5
XNp1 p1 a1b vss vss sg13_hv_nmos w=0.4u l=0.45u ng=1
XPg1 g1 p1 vex vex sg13_hv_pmos w=4u l=0.45u ng=2  ; 72 um switch gate, about 2 ns edge
XNg1 g1 p1 vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XPp2 p2 a1b vex vex sg13_hv_pmos w=1u l=0.45u ng=1  ; taper about 5
XNp2 p2 a1b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XPg2 g2 p2 vex vex sg13_hv_pmos w=5u l=0.45u ng=2  ; 90 um switch gate, about 2 ns edge
XNg2 g2 p2 vss vss sg13_hv_nmos w=2.5u l=0.45u ng=1

* PHASE 1 NMOS GATES (g3 to g5)
XPp3 p3 a1 vex vex sg13_hv_pmos w=1.6u l=0.45u ng=1  ; taper about 5
XNp3 p3 a1 vss vss sg13_hv_nmos w=0.8u l=0.45u ng=1
XPg3 g3 p3 vex vex sg13_hv_pmos w=8u l=0.45u ng=4  ; 150 um switch gate, about 2 ns edge
XNg3 g3 p3 vss vss sg13_hv_nmos w=4u l=0.45u ng=2
XPp4 p4 a1 vex vex sg13_hv_pmos w=0.6u l=0.45u ng=1  ; taper about 5
XNp4 p4 a1 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XPg4 g4 p4 vex vex sg13_hv_pmos w=2u l=0.45u ng=1  ; 32 um switch gate, about 2 ns edge
XNg4 g4 p4 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XPp5 p5 a1 vex vex sg13_hv_pmos w=0.6u l=0.45u ng=1  ; taper about 5
XNp5 p5 a1 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XPg5 g5 p5 vex vex sg13_hv_pmos w=1.2u l=0.45u ng=1  ; 20 um switch gate, about 2 ns edge
XNg5 g5 p5 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1

* PHASE 2 GATES (g6 to g14)
XPp6 p6 a2 vex vex sg13_hv_pmos w=0.6u l=0.45u ng=1  ; taper about 5
XNp6 p6 a2 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XPg6 g6 p6 vex vex sg13_hv_pmos w=1.2u l=0.45u ng=1  ; 20 um switch gate, about 2 ns edge
XNg6 g6 p6 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XPp7 p7 a2 vex vex sg13_hv_pmos w=0.6u l=0.45u ng=1  ; taper about 5
XNp7 p7 a2 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XPg7 g7 p7 vex vex sg13_hv_pmos w=1.2u l=0.45u ng=1  ; 20 um switch gate, about 2 ns edge
XNg7 g7 p7 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XPp8 p8 a2 vex vex sg13_hv_pmos w=0.6u l=0.45u ng=1  ; taper about 5
XNp8 p8 a2 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XPg8 g8 p8 vex vex sg13_hv_pmos w=1.2u l=0.45u ng=1  ; 20 um switch gate, about 2 ns edge
XNg8 g8 p8 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XPp9 p9 a2 vex vex sg13_hv_pmos w=0.6u l=0.45u ng=1  ; taper about 5
XNp9 p9 a2 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XPg9 g9 p9 vex vex sg13_hv_pmos w=1.2u l=0.45u ng=1  ; 20 um switch gate, about 2 ns edge
XNg9 g9 p9 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XPp10 p10 a2 vex vex sg13_hv_pmos w=0.6u l=0.45u ng=1  ; taper about 5
XNp10 p10 a2 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XPg10 g10 p10 vex vex sg13_hv_pmos w=1.2u l=0.45u ng=1  ; 20 um switch gate, about 2 ns edge
XNg10 g10 p10 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1

XPp11 p11 a2 vex vex sg13_hv_pmos w=0.6u l=0.45u ng=1  ; taper about 5
XNp11 p11 a2 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XPg11 g11 p11 vex vex sg13_hv_pmos w=1u l=0.45u ng=1  ; 16 um switch gate, about 2 ns edge
XNg11 g11 p11 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XPp12 p12 a2 vex vex sg13_hv_pmos w=0.6u l=0.45u ng=1  ; taper about 5
XNp12 p12 a2 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XPg12 g12 p12 vex vex sg13_hv_pmos w=1u l=0.45u ng=1  ; 16 um switch gate, about 2 ns edge
XNg12 g12 p12 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XPp13 p13 a2 vex vex sg13_hv_pmos w=0.6u l=0.45u ng=1  ; taper about 5
XNp13 p13 a2 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XPg13 g13 p13 vex vex sg13_hv_pmos w=1u l=0.45u ng=1  ; 16 um switch gate, about 2 ns edge
XNg13 g13 p13 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XPp14 p14 a2 vex vex sg13_hv_pmos w=0.6u l=0.45u ng=1  ; taper about 5
XNp14 p14 a2 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XPg14 g14 p14 vex vex sg13_hv_pmos w=1u l=0.45u ng=1  ; 16 um switch gate, about 2 ns edge
XNg14 g14 p14 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

.ends drv
