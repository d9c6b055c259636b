.subckt scclk vex vss dclk_hv en_i phi1 phi2

* ENABLE
XEP enb en_i vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1
XEN enb en_i vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1

* CLOCK INPUT
* A Schmitt stage takes dclk_hv, so a runt that stops short of either threshold never reaches the
* phase latch. Its feedback devices draw no current once it has switched.
XSP1 sp dclk_hv vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1
XSP2 ckb dclk_hv sp vex sg13_hv_pmos w=0.3u l=0.45u ng=1
XSN2 ckb dclk_hv sn vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XSN1 sn dclk_hv vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XSP3 sp ckb vss vex sg13_hv_pmos w=0.3u l=1.5u ng=1    ; weak, so a slow edge does not snap it at once
XSN3 sn ckb vex vss sg13_hv_nmos w=0.3u l=1.5u ng=1
XCP ck ckb vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1
XCN ck ckb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1

* TURN LATCH
* t follows ck, but only once the phase now on has been high for a while (d1 or d2). The phases then
* alternate whole at any input rate: clocked faster than scclk can follow, by a racing replica, they run
* at scclk's own pace and the comparator still reads a fast replica. Following ck directly, phi2 shrank
* to a runt above about 80 MHz at typical and the comparator read the racing replica as slow.
XTS1 tb ck ts vss sg13_hv_nmos w=0.6u l=0.45u ng=1    ; set, overpowers the pull-up of tb
XTS2 ts d2 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XTR1 t ckb tr vss sg13_hv_nmos w=0.6u l=0.45u ng=1    ; reset
XTR2 tr d1 vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XTIP t tb vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1
XTIN t tb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XTJP tb t vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1
XTJN tb t vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XTE t enb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1    ; phase 2's turn while disabled

* PHASE LATCH
* n1b = NAND(t, e2) and n2b = NAND(tb, e1). e1 and e2 rise only some time after their phase
* has fallen, which sets the non-overlap.
XA1 n1b t vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1
XA2 n1b e2 vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1
XA3 n1b t na vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XA4 na e2 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XB1 n2b tb vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1
XB2 n2b e1 vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1
XB3 n2b tb nb vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XB4 nb e1 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1

* DRIVERS
XD1P phi1 n1b vex vex sg13_hv_pmos w=0.6u l=0.45u ng=1
XD1N phi1 n1b vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XD2P phi2 n2b vex vex sg13_hv_pmos w=0.6u l=0.45u ng=1
XD2N phi2 n2b vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1

* NON-OVERLAP
* Each feedback reads its phase at the driver output, so the other phase waits for this one to
* have fallen at the load. A long pMOS limits the rise of e1 and e2. Its gate is on the static enb,
* so it adds no switched load to the phases, and it must sit below the switch. Above it, its drain
* charges to VEX between edges and dumps onto e1 at once, which cut the non-overlap to 0.5 ns.
* While en_i is low, enb turns it off and pulls e1 and e2 low, which holds both phases low.
XF1P f1 phi1 vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1
XF1L e1 enb f1 vex sg13_hv_pmos w=0.3u l=7u ng=1    ; sets the non-overlap
XF1N e1 phi1 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XF1E e1 enb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XF2P f2 phi2 vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1
XF2L e2 enb f2 vex sg13_hv_pmos w=0.3u l=7u ng=1    ; sets the non-overlap
XF2N e2 phi2 vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XF2E e2 enb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1

* PHASE WIDTH
* d1 and d2 follow their phase up some time after it has risen and fall with it at once, built as e1
* and e2 are.
XG1P g1 n1b vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1
XG1L d1 enb g1 vex sg13_hv_pmos w=0.3u l=4u ng=1    ; sets the shortest phase
XG1N d1 n1b vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XG2P g2 n2b vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1
XG2L d2 enb g2 vex sg13_hv_pmos w=0.3u l=4u ng=1
XG2N d2 n2b vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1

* WIRE LOADS
* Planned layout: one row of about 40 um, 10 to 20 um of Metal1 or Metal2 a node at 0.15 fF/um.
Cwenb enb vss 3f    ; runs to both feedbacks
Cwsp sp vss 1.5f
Cwsn sn vss 1.5f
Cwckb ckb vss 2.5f    ; Schmitt feedback, inverter and reset stack
Cwck ck vss 2f
Cwt t vss 2f
Cwtb tb vss 2f
Cwts ts vss 1f
Cwtr tr vss 1f
Cwn1b n1b vss 2f
Cwna na vss 1.5f
Cwn2b n2b vss 2f
Cwnb nb vss 1.5f
Cwe1 e1 vss 2f
Cwe2 e2 vss 2f
Cwf1 f1 vss 1.5f
Cwf2 f2 vss 1.5f
Cwd1 d1 vss 2f    ; back to the reset stack
Cwd2 d2 vss 2f
Cwg1 g1 vss 1.5f
Cwg2 g2 vss 1.5f
.ends scclk
