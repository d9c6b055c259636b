.subckt ls vex vdd vss dclk dclkb en_i dclk_hv

* INPUT LATCH
* A NAND latch on VDD drives the shifter inputs, q for set and qb for reset. qb can only fall
* while dclk and q are both high, and q only while dclkb and qb are both high, so a runt that
* takes both inputs to half of VDD cannot flip it. At each flip the new side turns on before the
* old one turns off, and the new side wins through its mirror gain. Buffers between the latch and
* the inputs avoided that overlap but doubled the delay (52 against 21 ns at 0.4 V, typical).
* The overlap lasts until the old side's two-high stack has pulled it down, so those stacks are 2 um:
* at 1 um a mismatch sample at VDD 0.4 V held both inputs on long enough for the two mirrors to give
* two or three output edges for one input edge.
XLP1 q dclkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XLP2 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XLN1 q dclkb lq vss sg13_lv_nmos w=2u l=0.13u ng=1
XLN2 lq qb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XLP3 qb dclk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XLP4 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XLN3 qb dclk lqb vss sg13_lv_nmos w=2u l=0.13u ng=1
XLN4 lqb q vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* ENABLE
XMEP enb en_i vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1
XMEN enb en_i vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1

* CASCODE BIAS
* Two pMOS and two nMOS diodes from en_i put vb near VEX/2, so a cascode source stays below
* about 1.2 V. vb falls to 0 with en_i, which also cuts both input branches.
XMB1 vbp vbp en_i vex sg13_hv_pmos w=0.3u l=8u ng=1    ; long, for a few nA
XMB2 vb vb vbp vex sg13_hv_pmos w=0.3u l=8u ng=1
XMB3 vb vb vbn vss sg13_hv_nmos w=0.3u l=8u ng=1
XMB4 vbn vbn vss vss sg13_hv_nmos w=0.3u l=8u ng=1

* INPUTS
XMS a1 q vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMR a2 qb vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* SET SIDE
* q pulls ds down and the pMOS mirror charges x. Once y has fallen the cut opens, so no
* current flows while q stays high.
XCS1 y vb a1 vss sg13_hv_nmos w=0.6u l=0.45u ng=1    ; holds y low
XCS2 ks vb a1 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XKS ds y ks vss sg13_hv_nmos w=0.3u l=0.45u ng=1    ; cut
XDS ds ds vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1
XPS x ds vex vex sg13_hv_pmos w=1.5u l=0.45u ng=1    ; gain of 5

* RESET SIDE
* qb pulls dr down. One mirror lifts y, which releases the keeper on x, and a second one feeds
* an nMOS mirror that discharges x. The cut opens once x has fallen. The nMOS mirror's gate is
* clamped while x is low, because the diode alone leaves it near threshold for microseconds and
* the set mirror would have to fight it. XNY holds the discharge off until y has released the
* keeper on x.
XCR1 x vb a2 vss sg13_hv_nmos w=0.6u l=0.45u ng=1    ; holds x low
XCR2 kr vb a2 vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XKR dr x kr vss sg13_hv_nmos w=0.3u l=0.45u ng=1    ; cut
XDR dr dr vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1
XPR y dr vex vex sg13_hv_pmos w=1.5u l=0.45u ng=1    ; gain of 5 into y
XPN nd dr vex vex sg13_hv_pmos w=0.6u l=0.45u ng=1
XDN nd nd vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XNN x nd m vss sg13_hv_nmos w=1.5u l=0.45u ng=1    ; gain of 5 onto x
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
XMI1P xb x vex vex sg13_hv_pmos w=0.3u l=1u ng=1    ; long, to cut crowbar on a slow x
XMI1N xb x vss vss sg13_hv_nmos w=0.3u l=1u ng=1
XMI2P dclk_hv xb vex vex sg13_hv_pmos w=0.6u l=0.45u ng=1
XMI2N dclk_hv xb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1

* WIRE LOADS
* Planned layout: the VDD latch, the input pair and the bias stack in one row beside the hv core,
* 10 to 20 um of Metal1 or Metal2 a node at 0.15 fF/um.
Cwq q vss 1.5f
Cwqb qb vss 1.5f
Cwlq lq vss 1.5f
Cwlqb lqb vss 1.5f
Cwenb enb vss 2f
Cwvbp vbp vss 1.5f
Cwvb vb vss 3f    ; runs to all four cascodes
Cwvbn vbn vss 1.5f
Cwa1 a1 vss 1.5f
Cwa2 a2 vss 1.5f
Cwks ks vss 1.5f
Cwkr kr vss 1.5f
Cwds ds vss 1.5f
Cwdr dr vss 2f
Cwnd nd vss 2f
Cwm m vss 1.5f
Cwx x vss 3f    ; mirror, keepers, reset and output
Cwy y vss 3f
Cwxb xb vss 2f
.ends ls
