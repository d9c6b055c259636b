.param cmul={eco > 0.5 ? 4 : 1} fref={16e6/cmul} ndiv=4
.param fphase={fref/ndiv} f1={1.15*fphase} f2={0.85*fphase}
* Windows hold whole phase cycles. The fast clock comes first because it charges the diode node sooner.
* The first window opens 9.9 us after enable (9.4 us in economy), once vt and nd have settled at slow.
.param na={cmul > 2 ? 12 : 50} nb={cmul > 2 ? 20 : 60} nc={cmul > 2 ? 4 : 14} nd={cmul > 2 ? 10 : 22}
.param t1={nb/f1}
.param wa={na/f1} wb={nb/f1} wc={t1+nc/f2} wd={t1+nd/f2}
.param tend={wd+10n}
* Each phase is high while sin(2*pi*phase) is beyond +-ov. The gap and the edges are set in time, as
* scclk gives them at any rate: 7.2 ns between the phases at mid swing and 2.3 ns 10 to 90% edges.
.param tgap=7.2n tedge=2.3n
.param ov={sin(3.14159265*f1*tgap)} kedge={1.1/(3.14159265*f1*tedge*sqrt(1-ov*ov))}

* SUPPLIES AND CONTROLS
Vvex vex 0 {vdd}
Ven en0 0 pwl(0 0 1u 0 1.01u {vdd})
Venb enb0 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
Ren en0 en_i 1k
Renb enb0 enb_i 1k
Veco ecos 0 {eco*vdd}
Vecob ecobs 0 {(1-eco)*vdd}
Reco ecos eco_i 1k
Recob ecobs ecob_i 1k
Cw3 en_i 0 5f    ; wire estimate
Cw4 enb_i 0 5f    ; wire estimate
Cw5 eco_i 0 5f    ; wire estimate
Cw6 ecob_i 0 5f    ; wire estimate

* PHASES AT F/N, 1.15 then 0.85 times the balance rate, held low while EN is low as scclk holds them
Bph ph 0 v = f1*time + (f2-f1)*(time-t1)*u(time-t1)
Bp1 p10 0 v = v(en0)/2*(1+tanh(kedge*(sin(2*pi*v(ph))-ov)))
Bp2 p20 0 v = v(en0)/2*(1+tanh(kedge*(-sin(2*pi*v(ph))-ov)))
Rp1 p10 phi1 1k
Rp2 p20 phi2 1k
Cw1 phi1 0 5f    ; wire estimate
Cw2 phi2 0 5f    ; wire estimate

* COMPARATOR, P held at mid range
Xc vex 0 phi1 phi2 en_i enb_i eco_i ecob_i vp comp
Vp vp 0 1.5

* REFERENCE COPIES
* The R copy sits at the comparator's own end voltages.
Ert rt 0 xc.vt 0 1
Erb rb0 0 xc.nr 0 1
Vrm rb rb0 0
XQ1 rt q1 0 rppd w=0.5u l=245u b=0
XQ2 q1 q2 0 rppd w=0.5u l=245u b=0
XQ3 q2 q3 0 rppd w=0.5u l=245u b=0
XQ4 q3 q4 0 rppd w=0.5u l=245u b=0
XQ5 q4 q5 0 rppd w=0.5u l=245u b=0
XQ6 q5 q6 0 rppd w=0.5u l=245u b=0
XQ7 q6 q7 0 rppd w=0.5u l=245u b=0
XQ8 q7 q8 0 rppd w=0.5u l=245u b=0
XQ9 q8 q9 0 rppd w=0.5u l=245u b=0
XQ10 q9 rb 0 rppd w=0.5u l=245u b=0
* C copy under a 1.3 V/us ramp across the switched range
Vcr cr 0 pwl(0 0.4 0.2u 0.4 1.2u 1.7 {tend} 1.7)
XQC cr 0 cap_cmim w=5.77u l=5.77u

.options method=gear reltol=1e-4
.save i(vp) i(vrm) i(vcr) v(xc.vt) v(xc.nr) v(xc.nd) v(phi1) v(phi2) i(vvex)
.tran 0.2n {tend} 0 0.5n

.meas tran i1 avg i(vp) from={wa} to={wb}
.meas tran i2 avg i(vp) from={wc} to={wd}
.meas tran dv avg par('v(xc.vt)-v(xc.nr)') from={wc} to={wd}
.meas tran ir avg i(vrm) from={wc} to={wd}
.meas tran icr avg i(vcr) from=0.4u to=1.0u
.meas tran r_kohm param='dv/ir/1e3'
.meas tran c_ff param='-icr/1.3e6*1e15'
.meas tran fbal param='ndiv*(f1-i1*(f2-f1)/(i2-i1))'
.meas tran f_bal_mhz param='fbal/1e6'
.meas tran fref_mhz param='1e6/(r_kohm*cmul*c_ff)'
.meas tran fbal_err_pct param='(fbal*r_kohm*cmul*c_ff*1e-12-1)*100'
.meas tran i1_na param='i1*1e9'
.meas tran i2_na param='i2*1e9'
.meas tran dv_v param='dv'
.meas tran ir_ua param='ir*1e6'
.meas tran ivex avg i(vvex) from={wc} to={wd}
.meas tran ivex_ua param='-1e6*ivex'

.control
set num_threads=1
.endc
