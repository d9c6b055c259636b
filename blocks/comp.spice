.subckt comp vex vss phi1 phi2 en_i enb_i eco_i ecob_i vp

* SUPPLY NODE VT
* vt is held a fixed dV above the diode nodes, whatever VEX. XMB1 copies the R diode and XMB3
* the follower, each at its own current density, so dV is the drop of the pMOS diode XMB2.
* The stack takes I_R/8 through its own small mirror. Fed from the limiter bias lb, whose gates
* hold about 0.4 pF, it took 9 us to start at slow. XMBU starts it from the state with no I_R, in
* which nothing else would. Once bt is up XMBU is off, except at fast where it adds about 18 nA.
XMBN bp nr vss vss sg13_hv_nmos w=0.5u l=24u ng=1    ; half an R diode unit, I_R/8
XMBP bp bp vex vex sg13_hv_pmos w=1u l=4u ng=1
XMBS bt bp vex vex sg13_hv_pmos w=1u l=4u ng=1
XMBU vex en_i bt vss sg13_hv_nmos w=0.6u l=6u ng=1
XMB3 bt bt b2 vss sg13_hv_nmos w=2.5u l=1u ng=1    ; XMF at a sixteenth
XMB2 b1 b1 b2 b2 sg13_hv_pmos w=2u l=4u ng=1    ; dV, about 0.7 V
XMB1 b1 b1 vss vss sg13_hv_nmos w=0.5u l=24u ng=1    ; half an R diode unit
XMBE bt enb_i vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XMF vex bt vt vss sg13_hv_nmos w=40u l=1u ng=4    ; carries I_R and the SC, about 2 I_R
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
* The range input sits at the rail side of the NOR. Below phi2b, with EN low and ECO high, g6 was
* reached only through a pMOS passing a low and rested near its threshold on leakage, and the
* loop's operating point at the fast corner found no solution. Above it, g6 is held at VEX.
XMG5 g6 ecob_i vex vex sg13_hv_pmos w=0.6u l=0.45u ng=1
XMG6 e2 phi2b g6 vex sg13_hv_pmos w=0.6u l=0.45u ng=1
XMG7 e2 phi2b vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XMG8 e2 ecob_i vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1

* SWITCHED CAPACITOR, four 50 fF units at f/4
* Minimum switches keep the junctions on node s small.
XMS1 s phi1b vt vt sg13_hv_pmos w=0.3u l=0.45u ng=1
XMS2 s phi2 nd vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XCS1 s vss cap_cmim w=5.77u l=5.77u
XCS2 s vss cap_cmim w=5.77u l=5.77u
XCS3 s vss cap_cmim w=5.77u l=5.77u
XCS4 s vss cap_cmim w=5.77u l=5.77u

* ECONOMY BANK, twelve more units with their own switches
XME1 se e1b vt vt sg13_hv_pmos w=0.3u l=0.45u ng=1
XME2 se e2 nd vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XCE1 se vss cap_cmim w=5.77u l=5.77u
XCE2 se vss cap_cmim w=5.77u l=5.77u
XCE3 se vss cap_cmim w=5.77u l=5.77u
XCE4 se vss cap_cmim w=5.77u l=5.77u
XCE5 se vss cap_cmim w=5.77u l=5.77u
XCE6 se vss cap_cmim w=5.77u l=5.77u
XCE7 se vss cap_cmim w=5.77u l=5.77u
XCE8 se vss cap_cmim w=5.77u l=5.77u
XCE9 se vss cap_cmim w=5.77u l=5.77u
XCE10 se vss cap_cmim w=5.77u l=5.77u
XCE11 se vss cap_cmim w=5.77u l=5.77u
XCE12 se vss cap_cmim w=5.77u l=5.77u
XMT vss se vss vss sg13_hv_nmos w=0.6u l=0.6u ng=1    ; economy trim, the economy balance to the fast range's

* SC BRANCH DIODE, four units, with its filter
* The units are 6 % wider than the R side's. The drawn node s carries about 10.7 fF of junction,
* plate fringe, route and coupling to the idle se (extracted), 5.3 % of its four plates, and the wider
* diode takes that extra charge at the R side's current density, so the balance stays at 1/(R*C) of
* the plates alone. The dumped charge follows the ripple on nd, so nd gets 3 pF.
XMD1 nd nd vss vss sg13_hv_nmos w=1.06u l=24u ng=1
XMD2 nd nd vss vss sg13_hv_nmos w=1.06u l=24u ng=1
XMD3 nd nd vss vss sg13_hv_nmos w=1.06u l=24u ng=1
XMD4 nd nd vss vss sg13_hv_nmos w=1.06u l=24u ng=1
XCN nd vss cap_cmim w=45u l=45u
XMDE nd enb_i vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1

* OUTPUT MIRRORS, a quarter of each branch
XMO1 pm nd vss vss sg13_hv_nmos w=1u l=24u ng=1
XMO2 pm pm ym vex sg13_hv_pmos w=4u l=14u ng=2
XMO3 vp pm yo vex sg13_hv_pmos w=4u l=14u ng=2
XMO4 vp nr vss vss sg13_hv_nmos w=1u l=24u ng=1
XMOE pm en_i vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1

* CURRENT BOUND
* The SC side's copy into P saturates at I_R/2, so a racing replica pushes P at no more than I_R/4 net
* and the kick through Rz stays below 0.2 V. Unbounded, a replica at four times f_ref threw P onto its
* clamp in one converter cycle. Both mirror pMOS have a limiter, so they see the same drop at balance.
XMLD lb lb vex vex sg13_hv_pmos w=4u l=14u ng=2    ; limiter bias diode at I_R/2
XMLS1 lb nr vss vss sg13_hv_nmos w=1u l=24u ng=1    ; two R units
XMLS2 lb nr vss vss sg13_hv_nmos w=1u l=24u ng=1
XMLE lb en_i vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1
XMLM ym lb vex vex sg13_hv_pmos w=4u l=14u ng=2    ; triode at balance
XMLO yo lb vex vex sg13_hv_pmos w=4u l=14u ng=2    ; same drop as XMLM at balance

* PRESET
* While EN is low, P rests where the VCO runs near the clamp rate, so the converter starts at once and
* slowly, and VDD comes up at the loop's own pace. XMPD copies the VCO's input device and the two long
* diodes set its current to about 25 nA at typical. Held only by leakage, P rested anywhere from 2.0 to
* 3.2 V depending on the solver's shunts, and the slow corner found no operating point.
XMPS pset en_i vex vex sg13_hv_pmos w=1u l=0.45u ng=1    ; on only while EN is low
XMPD vp vp pset vex sg13_hv_pmos w=0.3u l=36u ng=1    ; the VCO's XMPb
XMK1 vp vp k1 vss sg13_hv_nmos w=0.3u l=40u ng=1
XMK2 k1 k1 k2 vss sg13_hv_nmos w=0.3u l=40u ng=1
XMK3 k2 enb_i vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1    ; off once EN is high

* UPPER CLAMP
* The integrator node z stops where the VCO still runs at about 0.5 MHz, not at its cutoff. XMC1 is a
* copy of the VCO's input device at that rate's bias, so the clamp follows the VCO over corners. Clamped
* at the cutoff, a restart gave its first edge only after 2 us while the load pulled VDD far below lock.
* The clamp holds z rather than P, so the integrator never winds up past it and P still carries the
* bounded proportional step.
XMC1 cg1 cg1 vex vex sg13_hv_pmos w=0.3u l=36u ng=1    ; the VCO's XMPb at 20 nA, 0.5 MHz at typical
XMC2 cg cg cg1 vex sg13_hv_pmos w=0.5u l=1u ng=1    ; level shift for the clamp device
XMC3 cg nr vss vss sg13_hv_nmos w=0.3u l=54u ng=1    ; R unit over 7.5 for I_R = 0.6 uA, 16 nA at typical
XMC4 vss cg z vex sg13_hv_pmos w=10u l=1u ng=2    ; 20 times XMC2, sinks the bounded net current

* LOOP FILTER
* Both are set for I_R = 0.6 uA. Rz 1.02 Mohm puts the crossover near 70 kHz at 100 uA, where the VCO
* gives about 3 MHz/V, and keeps the bounded step I_R/4*Rz at 0.15 V. CP 4.2 pF puts the zero at 37 kHz
* and lets I_R/4 slew P by 36 mV/us.
* CP returns to VEX, the source of the VCO's input device, so VEX - VP holds through a VEX edge. When
* the cell comes up with EN already high, z rises with VEX and the VCO starts from its slow end, as it
* does from the preset. Returned to vss, P started at 0 V, the VCO at full speed.
XRZ1 vp z1 vss rppd w=0.5u l=196u b=0
XRZ2 z1 z2 vss rppd w=0.5u l=196u b=0
XRZ3 z2 z3 vss rppd w=0.5u l=196u b=0
XRZ4 z3 z4 vss rppd w=0.5u l=196u b=0
XRZ5 z4 z5 vss rppd w=0.5u l=196u b=0
XRZ6 z5 z6 vss rppd w=0.5u l=196u b=0
XRZ7 z6 z7 vss rppd w=0.5u l=196u b=0
XRZ8 z7 z8 vss rppd w=0.5u l=196u b=0
XRZ9 z8 z9 vss rppd w=0.5u l=196u b=0
XRZ10 z9 z vss rppd w=0.5u l=196u b=0
XCP z vex cap_cmim w=52.9u l=52.9u
.ends comp
