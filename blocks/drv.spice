* Non-overlapping phase generator and switch drivers for conv
.subckt drv vex vss vclk en_i g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14

* CLOCK INPUT
* Two inverters square up the slow vclk edges before the phase gates.
XMPc1 vclkb vclk vex vex sg13_hv_pmos w=0.6u l=0.45u ng=1  ; lone load on vclk, kept small
XMNc1 vclkb vclk vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XMPc2 vclkd vclkb vex vex sg13_hv_pmos w=0.6u l=0.45u ng=1
XMNc2 vclkd vclkb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1

* PHASE GATES
* p1b = NAND(vclkd, fb2, en_i) and p2b = NOT(vclkb AND fb1 OR enb), both low while their phase is on.
* fb1 and fb2 are high only once the other phase's gates have fallen. While EN is low, phase 2 is held
* on, so every flying plate rests on vdd or vss. With all fourteen switches off the plates floated on
* leakage and the loop's operating point failed at the slow corner.
XPa1 p1b vclkd vex vex sg13_hv_pmos w=0.8u l=0.45u ng=1
XPa2 p1b fb2 vex vex sg13_hv_pmos w=0.8u l=0.45u ng=1
XPa3 p1b en_i vex vex sg13_hv_pmos w=0.8u l=0.45u ng=1
XNa1 p1b vclkd sa1 vss sg13_hv_nmos w=1.2u l=0.45u ng=1  ; three in series
XNa2 sa1 fb2 sa2 vss sg13_hv_nmos w=1.2u l=0.45u ng=1
XNa3 sa2 en_i vss vss sg13_hv_nmos w=1.2u l=0.45u ng=1
XPb3 sb2 enb vex vex sg13_hv_pmos w=1.6u l=0.45u ng=1  ; in series with both
XPb1 p2b vclkb sb2 vex sg13_hv_pmos w=1.6u l=0.45u ng=1
XPb2 p2b fb1 sb2 vex sg13_hv_pmos w=1.6u l=0.45u ng=1
XNb1 p2b vclkb sb1 vss sg13_hv_nmos w=0.8u l=0.45u ng=1
XNb2 sb1 fb1 vss vss sg13_hv_nmos w=0.8u l=0.45u ng=1
XNb3 p2b enb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1  ; static
XPe enb en_i vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1
XNe enb en_i vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1

* DEAD TIME
* One long-channel inverter on each feedback sets the dead time. It reads g3 (the widest
* switch) and g6 (a longest route), whose edges are among the slowest of their phases.
XPf1 fb1 g3 vex vex sg13_hv_pmos w=0.6u l=4u ng=1  ; long channel, sets the dead time
XNf1 fb1 g3 vss vss sg13_hv_nmos w=0.3u l=4u ng=1
XPf2 fb2 g6 vex vex sg13_hv_pmos w=0.6u l=4u ng=1  ; long channel, sets the dead time
XNf2 fb2 g6 vss vss sg13_hv_nmos w=0.3u l=4u ng=1

* PREDRIVERS
* One predriver for each phase and polarity. a3 hangs off a1, so phase 1 has the same depth as
* phase 2 through the extra inverter p2.
XPq1 a1 p1b vex vex sg13_hv_pmos w=3.6u l=0.45u ng=2  ; g1 g2 finals and the g3 to g5 predriver
XNq1 a1 p1b vss vss sg13_hv_nmos w=1.8u l=0.45u ng=1
XPq3 a3 a1 vex vex sg13_hv_pmos w=3u l=0.45u ng=2  ; g3 to g5 finals
XNq3 a3 a1 vss vss sg13_hv_nmos w=1.5u l=0.45u ng=1
XPq2 p2 p2b vex vex sg13_hv_pmos w=1.2u l=0.45u ng=1
XNq2 p2 p2b vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XPq6 a6 p2 vex vex sg13_hv_pmos w=4.8u l=0.45u ng=2  ; nine finals
XNq6 a6 p2 vss vss sg13_hv_nmos w=2.4u l=0.45u ng=1

* FINAL DRIVERS
XPg1 g1 a1 vex vex sg13_hv_pmos w=4u l=0.45u ng=2  ; 72 um pMOS switch and its route
XNg1 g1 a1 vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XPg2 g2 a1 vex vex sg13_hv_pmos w=5u l=0.45u ng=2  ; 90 um pMOS switch
XNg2 g2 a1 vss vss sg13_hv_nmos w=2.5u l=0.45u ng=1
XPg3 g3 a3 vex vex sg13_hv_pmos w=8u l=0.45u ng=4  ; 150 um switch
XNg3 g3 a3 vss vss sg13_hv_nmos w=4u l=0.45u ng=2
XPg4 g4 a3 vex vex sg13_hv_pmos w=2u l=0.45u ng=1  ; 32 um switch
XNg4 g4 a3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XPg5 g5 a3 vex vex sg13_hv_pmos w=1.6u l=0.45u ng=1  ; 20 um switch, long route
XNg5 g5 a3 vss vss sg13_hv_nmos w=0.8u l=0.45u ng=1
XPg6 g6 a6 vex vex sg13_hv_pmos w=2u l=0.45u ng=1  ; 20 um switch, long route
XNg6 g6 a6 vss vss sg13_hv_nmos w=0.8u l=0.45u ng=1
XPg7 g7 a6 vex vex sg13_hv_pmos w=1.5u l=0.45u ng=1  ; 20 um switch
XNg7 g7 a6 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XPg8 g8 a6 vex vex sg13_hv_pmos w=1.5u l=0.45u ng=1
XNg8 g8 a6 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XPg9 g9 a6 vex vex sg13_hv_pmos w=1.5u l=0.45u ng=1
XNg9 g9 a6 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XPg10 g10 a6 vex vex sg13_hv_pmos w=2u l=0.45u ng=1  ; long route
XNg10 g10 a6 vss vss sg13_hv_nmos w=0.8u l=0.45u ng=1
XPg11 g11 a6 vex vex sg13_hv_pmos w=2u l=0.45u ng=1  ; 16 um switch, long route
XNg11 g11 a6 vss vss sg13_hv_nmos w=0.8u l=0.45u ng=1
XPg12 g12 a6 vex vex sg13_hv_pmos w=1.3u l=0.45u ng=1  ; 16 um switch
XNg12 g12 a6 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XPg13 g13 a6 vex vex sg13_hv_pmos w=1.3u l=0.45u ng=1
XNg13 g13 a6 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XPg14 g14 a6 vex vex sg13_hv_pmos w=1.3u l=0.45u ng=1
XNg14 g14 a6 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* WIRE LOADS
* estimates: 0.15 fF/um of Metal1 and Metal2 in a cell of about 60 x 40 um
Cwvclkb vclkb vss 6f  ; runs to both inverters of the clock input
Cwvclkd vclkd vss 8f  ; spans both phase gates
Cwsa1 sa1 vss 0.5f
Cwsa2 sa2 vss 0.5f
Cwsb1 sb1 vss 0.5f
Cwsb2 sb2 vss 0.5f
Cwenb enb vss 2f
Cwp1b p1b vss 3f
Cwp2b p2b vss 3f
Cwfb1 fb1 vss 6f  ; runs from the g3 final to the p2b gate
Cwfb2 fb2 vss 6f  ; runs from the g6 final to the p1b gate
Cwa1 a1 vss 6f
Cwa3 a3 vss 5f
Cwp2 p2 vss 2f
Cwa6 a6 vss 9f  ; spans the nine phase 2 finals

.ends drv
