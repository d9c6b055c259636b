* 5:1 series-parallel switched-capacitor converter
*
* Gate map (every gate swings 0 or VEX)
*   g1 g2          phase 1, pMOS, on when low
*   g3 g4 g5       phase 1, nMOS, on when high
*   g6 ... g10     phase 2, nMOS, on when high (top plates to vdd)
*   g11 ... g14    phase 2, nMOS, on when high (bottom plates to vss)
* In phase 1 the flying capacitors are in series from vex to vss and the series nodes sit near
* VEX - k*VEX/5, which sets the switch polarity. C5's bottom plate is vss in both phases.
.subckt conv vex vdd vss g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14

* FLYING CAPACITORS
XC1 t1 b1 cap_cmim w=213u l=213u  ; 68 pF, R_out below 350 ohm at 10 MHz
XC2 t2 b2 cap_cmim w=213u l=213u
XC3 t3 b3 cap_cmim w=213u l=213u
XC4 t4 b4 cap_cmim w=213u l=213u
XC5 t5 vss cap_cmim w=213u l=213u

* PHASE 1 SERIES CHAIN
XM1 t1 g1 vex vex sg13_hv_pmos w=72u l=0.45u ng=12  ; node at VEX, 100 ohm at ss
XM2 t2 g2 b1 vex sg13_hv_pmos w=90u l=0.45u ng=15   ; node at 0.8 VEX, body effect
XM3 b2 g3 t3 vss sg13_hv_nmos w=150u l=0.45u ng=25  ; node at 0.6 VEX, worst overdrive of either type
XM4 b3 g4 t4 vss sg13_hv_nmos w=32u l=0.45u ng=8    ; node at 0.4 VEX
XM5 b4 g5 t5 vss sg13_hv_nmos w=20u l=0.45u ng=5    ; node at 0.2 VEX

* PHASE 2 TOP PLATES TO VDD
XM6 t1 g6 vdd vss sg13_hv_nmos w=20u l=0.45u ng=5  ; source at vdd, 100 ohm at ss
XM7 t2 g7 vdd vss sg13_hv_nmos w=20u l=0.45u ng=5
XM8 t3 g8 vdd vss sg13_hv_nmos w=20u l=0.45u ng=5
XM9 t4 g9 vdd vss sg13_hv_nmos w=20u l=0.45u ng=5
XM10 t5 g10 vdd vss sg13_hv_nmos w=20u l=0.45u ng=5

* PHASE 2 BOTTOM PLATES TO VSS
XM11 b1 g11 vss vss sg13_hv_nmos w=16u l=0.45u ng=4  ; full overdrive, 100 ohm at ss
XM12 b2 g12 vss vss sg13_hv_nmos w=16u l=0.45u ng=4
XM13 b3 g13 vss vss sg13_hv_nmos w=16u l=0.45u ng=4
XM14 b4 g14 vss vss sg13_hv_nmos w=16u l=0.45u ng=4

* ROUTES
* estimates from the planned floorplan: capacitors in a row at a 220 um pitch, the switches in a
* strip along their lower edge, drv at the middle of the strip under C3
* A bottom plate is a 214 um square of Metal5 over substrate (0.35 pF at the kit's 7.1 aF/um2 and
* 28 aF/um) with about 100 um of wide route to its switches. A top plate is shielded by its own
* bottom plate, so only its route counts.
Cwb1 b1 vss 0.38p
Cwb2 b2 vss 0.38p
Cwb3 b3 vss 0.38p
Cwb4 b4 vss 0.38p
Cwt1 t1 vss 30f
Cwt2 t2 vss 40f  ; reaches back to b1's switch
Cwt3 t3 vss 40f
Cwt4 t4 vss 40f
Cwt5 t5 vss 40f

* gate routes on Metal2 at 0.2 fF/um, from the middle of the strip to each switch
Cwg1 g1 vss 88f  ; 440 um, under C1
Cwg2 g2 vss 66f
Cwg3 g3 vss 22f
Cwg4 g4 vss 22f
Cwg5 g5 vss 66f
Cwg6 g6 vss 88f
Cwg7 g7 vss 44f
Cwg8 g8 vss 10f
Cwg9 g9 vss 44f
Cwg10 g10 vss 88f
Cwg11 g11 vss 88f
Cwg12 g12 vss 44f
Cwg13 g13 vss 10f
Cwg14 g14 vss 44f

.ends conv
