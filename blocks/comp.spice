.subckt comp vex vss phi1 phi2 en_i enb_i eco_i ecob_i vp

* SUPPLY NODE VT
XMTE vtop enb_i vex vex sg13_hv_pmos w=2u l=0.45u ng=1    ; cuts R and SC in shutdown
XMTD vt vt vtop vex sg13_hv_pmos w=4u l=1u ng=1    ; about 0.8 V below VEX at 2 uA
XCT vt vss cap_cmim w=45u l=45u    ; 3 pF, holds vt through the SC charge pulse

* REFERENCE RESISTOR, 1.25 Mohm
XR1 vt r1 vss rppd w=0.5u l=245u b=0
XR2 r1 r2 vss rppd w=0.5u l=245u b=0
XR3 r2 r3 vss rppd w=0.5u l=245u b=0
XR4 r3 r4 vss rppd w=0.5u l=245u b=0
XR5 r4 r5 vss rppd w=0.5u l=245u b=0
XR6 r5 r6 vss rppd w=0.5u l=245u b=0
XR7 r6 r7 vss rppd w=0.5u l=245u b=0
XR8 r7 r8 vss rppd w=0.5u l=245u b=0
XR9 r8 r9 vss rppd w=0.5u l=245u b=0
XR10 r9 nr vss rppd w=0.5u l=245u b=0

* R BRANCH DIODE, four units
XMR1 nr nr vss vss sg13_hv_nmos w=1u l=24u ng=1
XMR2 nr nr vss vss sg13_hv_nmos w=1u l=24u ng=1
XMR3 nr nr vss vss sg13_hv_nmos w=1u l=24u ng=1
XMR4 nr nr vss vss sg13_hv_nmos w=1u l=24u ng=1
XMRE nr enb_i vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1

* SWITCH DRIVE
XMI1P phi1b phi1 vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1
XMI1N phi1b phi1 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XMI2P phi2b phi2 vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1
XMI2N phi2b phi2 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
* economy gates: NAND(phi1, eco_i) and NOR(phi2b, ecob_i)
XMG1 e1b phi1 vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1
XMG2 e1b eco_i vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1
XMG3 e1b phi1 g3 vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XMG4 g3 eco_i vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XMG5 g6 phi2b vex vex sg13_hv_pmos w=0.6u l=0.45u ng=1
XMG6 e2 ecob_i g6 vex sg13_hv_pmos w=0.6u l=0.45u ng=1
XMG7 e2 phi2b vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XMG8 e2 ecob_i vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1

* SWITCHED CAPACITOR, one 50 fF unit
* Minimum switches keep the junctions on node s below 1 fF.
XMS1 s phi1b vt vt sg13_hv_pmos w=0.3u l=0.45u ng=1
XMS2 s phi2 nd vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XCS s vss cap_cmim w=5.77u l=5.77u

* ECONOMY BANK, three more units with their own switches
XME1 se e1b vt vt sg13_hv_pmos w=0.3u l=0.45u ng=1
XME2 se e2 nd vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XCE1 se vss cap_cmim w=5.77u l=5.77u
XCE2 se vss cap_cmim w=5.77u l=5.77u
XCE3 se vss cap_cmim w=5.77u l=5.77u

* SC BRANCH DIODE, four units, with its filter
* The dumped charge follows the ripple on nd, so nd gets 3 pF (60 times the unit).
XMD1 nd nd vss vss sg13_hv_nmos w=1u l=24u ng=1
XMD2 nd nd vss vss sg13_hv_nmos w=1u l=24u ng=1
XMD3 nd nd vss vss sg13_hv_nmos w=1u l=24u ng=1
XMD4 nd nd vss vss sg13_hv_nmos w=1u l=24u ng=1
XCN nd vss cap_cmim w=45u l=45u
XMDE nd enb_i vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1

* OUTPUT MIRRORS, a quarter of each branch
XMO1 pm nd vss vss sg13_hv_nmos w=1u l=24u ng=1
XMO2 pm pm vex vex sg13_hv_pmos w=4u l=14u ng=1
XMO3 vp pm vex vex sg13_hv_pmos w=4u l=14u ng=1
XMO4 vp nr vss vss sg13_hv_nmos w=1u l=24u ng=1
XMOE pm en_i vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1

* SINK BOOST
* While the replica runs below half of f_ref, I_R/2 more is pulled from P, so wake-up and the
* economy-to-fast relock slew P three times faster than I_R/4 alone.
XMQ1 q pm vex vex sg13_hv_pmos w=4u l=14u ng=1    ; copy of the SC side into P, I_SC/4
XMQ2 q nr vss vss sg13_hv_nmos w=1u l=48u ng=1    ; half an R unit, I_R/8
XMQ3 qb q vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1
XMQ4 qb q vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XMQ5 q enb_i vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1    ; holds q while disabled
XMB0 vp qb bst vss sg13_hv_nmos w=0.3u l=0.45u ng=1    ; boost switch, on while q is low
XMB1 bst nr vss vss sg13_hv_nmos w=1u l=24u ng=1    ; two R units, I_R/2
XMB2 bst nr vss vss sg13_hv_nmos w=1u l=24u ng=1

* PRESET
* P is preset a pMOS threshold below VEX, at the VCO's cutoff, so the converter clock ramps up from zero
* after EN and the loop meets f_ref before VDD overshoots. Parked at full speed, VDD passed f_ref to four
* times f_ref in 0.2 us and the level shifter could not follow the ring.
XMPS pset en_i vex vex sg13_hv_pmos w=1u l=0.45u ng=1    ; on only while EN is low
XMPD vp vp pset vex sg13_hv_pmos w=1u l=1u ng=1    ; diode, threshold near the VCO input's

* UPPER CLAMP
* P stops about one pMOS threshold below VEX, just past the VCO's cutoff. Without it the proportional
* step of a large overshoot (I_SC/4 through Rz) threw P a volt into the dead zone and the loop limit-cycled.
XMC1 cg1 cg1 vex vex sg13_hv_pmos w=1u l=1u ng=1    ; two diodes set the clamp gate
XMC2 cg cg cg1 vex sg13_hv_pmos w=1u l=1u ng=1
XMC3 cg nr vss vss sg13_hv_nmos w=1u l=48u ng=1    ; I_R/8 through the diodes
XMC4 vss cg vp vex sg13_hv_pmos w=1u l=1u ng=1    ; clamp, conducts once P passes VEX - V_SG

* LOOP FILTER
* Rz 714 kohm puts the crossover near 70 kHz at 100 uA, where the VCO gives about 3 MHz/V. CP 6 pF puts
* the zero at 37 kHz and lets I_R/4 slew P by 43 mV/us.
XRZ1 vp z1 vss rppd w=0.5u l=196u b=0
XRZ2 z1 z2 vss rppd w=0.5u l=196u b=0
XRZ3 z2 z3 vss rppd w=0.5u l=196u b=0
XRZ4 z3 z4 vss rppd w=0.5u l=196u b=0
XRZ5 z4 z5 vss rppd w=0.5u l=196u b=0
XRZ6 z5 z6 vss rppd w=0.5u l=196u b=0
XRZ7 z6 z vss rppd w=0.5u l=196u b=0
XCP z vss cap_cmim w=63.2u l=63.2u
.ends comp
