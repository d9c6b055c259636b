* Light-load bleed: sinks from vdd a reference current less a copy of the VCO's rate current
.subckt bleed vex vdd vss vp en_i

* ENABLE
XMPi enb en_i vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1
XMNi enb en_i vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1

* REFERENCE
* Four long pMOS segments with the full VEX on their gates set 2 I_ref. A longer chain would need
* less current but settles slowly, since the channel charge of a long device moves as on an RC line.
* The chain is switched at its top, so with the bleed off every segment drains to vss through vr.
* Floating segments stopped the transient solver when en_i rose again, and segments held at VEX
* drew tens of nA from VEX for several us after en_i fell.
XMPre r0 enb vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1
XMPr1 r1 vss r0 vex sg13_hv_pmos w=0.3u l=100u ng=1
XMPr2 r2 vss r1 vex sg13_hv_pmos w=0.3u l=100u ng=1
XMPr3 r3 vss r2 vex sg13_hv_pmos w=0.3u l=100u ng=1
XMPr4 vr vss r3 vex sg13_hv_pmos w=0.3u l=100u ng=1
XMNr1 vr vr vss vss sg13_hv_nmos w=1u l=20u ng=1
XMNr2 vr vr vss vss sg13_hv_nmos w=1u l=20u ng=1
XMNrc vr enb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XMNs x vr vss vss sg13_hv_nmos w=1u l=20u ng=1  ; half the chain, I_ref

* COPIES OF THE VCO'S XMPB
* Two twins of XMPb, so the bleed ends where XMPb carries half of I_ref (about 0.4 MHz at typical).
XMPc1 x vp vex vex sg13_hv_pmos w=0.3u l=36u ng=1
XMPc2 x vp vex vex sg13_hv_pmos w=0.3u l=36u ng=1

* DIFFERENCE
* XMPd takes what the copy leaves of I_ref. Once the copy carries all of it, x rises to VEX and
* the output mirror is off.
XMPd x x vex vex sg13_hv_pmos w=1u l=2u ng=1
XMPx x en_i vex vex sg13_hv_pmos w=0.3u l=0.45u ng=1

* SINK ON VDD
* y carries a leak of I_ref/6, so once x has risen the sink's gate is pulled down in a few us. Left to
* its own diode, y fell as 1/t and the bleed's tail stayed above 100 nA for 30 us. The sink is short
* so its gate is small, and it runs in weak inversion from vdd 0.15 V.
XMPo y x vex vex sg13_hv_pmos w=3u l=2u ng=1  ; three times the difference
XMNk y vr vss vss sg13_hv_nmos w=0.5u l=60u ng=1  ; a sixth of XMNs
XMNy y y vss vss sg13_hv_nmos w=0.3u l=0.5u ng=1
XMNyc y enb vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XMNb vdd y vss vss sg13_hv_nmos w=60u l=0.5u ng=8  ; 200 times XMNy

* WIRE ESTIMATES
* About 0.15 fF per um of Metal1. The chain is folded into four 100 um rows beside a 40 by 25 um
* block of mirrors and the sink's eight fingers.
Cwenb enb vss 4f  ; to both clamps
Cwr0 r0 vss 1f
Cwr1 r1 vss 1f
Cwr2 r2 vss 1f
Cwr3 r3 vss 1f
Cwvr vr vss 3f
Cwx x vss 5f  ; copies, diode, output mirror and clamp
Cwy y vss 5f  ; strap along the sink's fingers
.ends bleed
