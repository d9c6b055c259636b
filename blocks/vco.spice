* Current-starved ring oscillator for the converter clock, slower as vp rises
.subckt vco vex vss vp en_i vclk

* ENABLE
XMPe1 enb en_i vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1  ; static
XMNe1 enb en_i vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XMPe2 vexs enb vex vex sg13_hv_pmos w=2u l=0.45u ng=1  ; carries the whole vco current
XMNe2 vbn enb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1  ; cuts the nMOS mirrors

* BIAS MIRRORS
* Both bias branches run at half the stage current. The mirrors have a low overdrive, so the
* ring sources stay saturated over most of the swing.
XMPb vbn vp vexs vex sg13_hv_pmos w=0.3u l=36u ng=1  ; sets the frequency against vp
XMNb vbn vbn vss vss sg13_hv_nmos w=0.6u l=2u ng=1  ; half a ring sink
XMNm vbp vbn vss vss sg13_hv_nmos w=0.6u l=2u ng=1
XMPm vbp vbp vexs vex sg13_hv_pmos w=0.6u l=2u ng=1  ; half a ring source
XMPe3 vbp en_i vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1  ; cuts the pMOS mirrors

* STOP DETECTOR
* run falls once the wide copy of XMPb carries less than the long sink, a little before the
* ring's own cutoff. The ring then parks instead of creeping on leakage.
XMPd run vp vexs vex sg13_hv_pmos w=0.6u l=1u ng=1  ; about 70 times XMPb
XMNd1 run vex d1 vss sg13_hv_nmos w=0.3u l=100u ng=1  ; reference sink, four in series
XMNd2 d1 vex d2 vss sg13_hv_nmos w=0.3u l=100u ng=1
XMNd3 d2 vex d3 vss sg13_hv_nmos w=0.3u l=100u ng=1
XMNd4 d3 vex vss vss sg13_hv_nmos w=0.3u l=100u ng=1
XMNd5 run enb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1

* stop is the complement of run, through long devices because run moves slowly
XMPs1 stop run s1 vex sg13_hv_pmos w=0.3u l=0.45u ng=1
XMPs2 s1 vss vex vex sg13_hv_pmos w=0.3u l=20u ng=1  ; limits the current while run is mid-rail
XMNs1 stop run s2 vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XMNs2 s2 vex vss vss sg13_hv_nmos w=0.3u l=40u ng=1  ; limits the current while run is mid-rail

* RING
* Five stages for a safe loop gain. Stage 1 has a run-gated pull-down in series. With the ring
* current gone, park devices hold the odd nodes high and the even nodes low, so no node rests
* mid-rail.
XMPr1s r1p vbp vexs vex sg13_hv_pmos w=2.4u l=2u ng=1  ; four times XMPm, for the wire load
XMPr1 n1 n5 r1p vex sg13_hv_pmos w=0.6u l=0.45u ng=1  ; small node capacitance
XMNr1 n1 n5 r1a vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XMNr1r r1a run r1n vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XMNr1s r1n vbn vss vss sg13_hv_nmos w=2.4u l=2u ng=1  ; four times XMNb
XMPk1 n1 run vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1  ; park high

XMPr2s r2p vbp vexs vex sg13_hv_pmos w=2.4u l=2u ng=1
XMPr2 n2 n1 r2p vex sg13_hv_pmos w=0.6u l=0.45u ng=1
XMNr2 n2 n1 r2n vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XMNr2s r2n vbn vss vss sg13_hv_nmos w=2.4u l=2u ng=1
XMNk2 n2 stop vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1  ; park low

XMPr3s r3p vbp vexs vex sg13_hv_pmos w=2.4u l=2u ng=1
XMPr3 n3 n2 r3p vex sg13_hv_pmos w=0.6u l=0.45u ng=1
XMNr3 n3 n2 r3n vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XMNr3s r3n vbn vss vss sg13_hv_nmos w=2.4u l=2u ng=1
XMPk3 n3 run vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1  ; park high

XMPr4s r4p vbp vexs vex sg13_hv_pmos w=2.4u l=2u ng=1
XMPr4 n4 n3 r4p vex sg13_hv_pmos w=0.6u l=0.45u ng=1
XMNr4 n4 n3 r4n vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XMNr4s r4n vbn vss vss sg13_hv_nmos w=2.4u l=2u ng=1
XMNk4 n4 stop vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1  ; park low

XMPr5s r5p vbp vexs vex sg13_hv_pmos w=2.4u l=2u ng=1
XMPr5 n5 n4 r5p vex sg13_hv_pmos w=0.6u l=0.45u ng=1
XMNr5 n5 n4 r5n vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XMNr5s r5n vbn vss vss sg13_hv_nmos w=2.4u l=2u ng=1
XMPk5 n5 run vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1  ; park high

* OUTPUT STAGE
* Starved inverters with rising current ratios (2, 8, 16) sharpen the edges. Every crowbar
* path is starved, so the stage current falls with the frequency.
XMPu1s u1p vbp vexs vex sg13_hv_pmos w=2.4u l=2u ng=1  ; ratio 2
XMPu1 u1 n1 u1p vex sg13_hv_pmos w=0.6u l=0.45u ng=1
XMNu1 u1 n1 u1n vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XMNu1s u1n vbn vss vss sg13_hv_nmos w=2.4u l=2u ng=1
XMNq1 u1 stop vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1  ; park low

XMPu2s u2p vbp vexs vex sg13_hv_pmos w=4.8u l=1u ng=1  ; ratio 8
XMPu2 u2 u1 u2p vex sg13_hv_pmos w=0.6u l=0.45u ng=1
XMNu2 u2 u1 u2n vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XMNu2s u2n vbn vss vss sg13_hv_nmos w=4.8u l=1u ng=1
XMPq2 u2 run vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1  ; park high

XMPu3s u3p vbp vexs vex sg13_hv_pmos w=9.6u l=1u ng=2  ; ratio 16
XMPu3 vclk u2 u3p vex sg13_hv_pmos w=1.2u l=0.45u ng=1
XMNu3 vclk u2 u3n vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XMNu3s u3n vbn vss vss sg13_hv_nmos w=9.6u l=1u ng=2
XMNq3 vclk stop vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1  ; park low

* WIRE ESTIMATES
* About 0.15 fF per um of Metal1 over a cell of about 40 by 30 um. The starved source nodes must keep
* theirs: with only the devices' own charge on them the transient solver stalled mid-edge.
Cwenb enb vss 2f
Cwvexs vexs vss 10f  ; supply strap of every starved source
Cwvbn vbn vss 10f  ; bias line along the ring
Cwvbp vbp vss 10f  ; bias line along the ring
Cwrun run vss 5f  ; park gates of every stage
Cwd1 d1 vss 1f
Cwd2 d2 vss 1f
Cwd3 d3 vss 1f
Cwstop stop vss 5f  ; park gates of every stage
Cws1 s1 vss 1f
Cws2 s2 vss 1f
Cwn1 n1 vss 3f
Cwn2 n2 vss 3f
Cwn3 n3 vss 3f
Cwn4 n4 vss 3f
Cwn5 n5 vss 3f
Cwr1a r1a vss 2f
Cwr1p r1p vss 2f
Cwr1n r1n vss 2f
Cwr2p r2p vss 2f
Cwr2n r2n vss 2f
Cwr3p r3p vss 2f
Cwr3n r3n vss 2f
Cwr4p r4p vss 2f
Cwr4n r4n vss 2f
Cwr5p r5p vss 2f
Cwr5n r5n vss 2f
Cwu1 u1 vss 3f
Cwu2 u2 vss 3f
Cwu1p u1p vss 2f
Cwu1n u1n vss 2f
Cwu2p u2p vss 2f
Cwu2n u2n vss 2f
Cwu3p u3p vss 2f
Cwu3n u3n vss 2f
.ends vco
