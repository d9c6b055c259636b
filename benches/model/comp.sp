SAVRO model: comparator net current into P at two replica rates
.include @HEADER@
.include @NETLIST@
.param eco=@ECO@ iload=100u
.include @ROOT@/benches/locked.spice

.param ndiv=4 f1=@F1@ f2=@F2@
* EN is high from the start and the SC diode node starts at its locked level, so the SC side's mirror
* settles in about 2.5 us. The windows are counted in phase cycles: averaged from na to nb at the high
* rate, then from nc to nd after the switch to the low rate.
.param na=@NA@ nb=@NB@ nc=@NC@ nd=@ND@
.param t1={ndiv*nb/f1}
.param wa={ndiv*na/f1} wb={t1} wc={t1+ndiv*nc/f2} wd={t1+ndiv*nd/f2}
.param tend={wd+10n}
.ic v(xc.nd)={vnd}

* SUPPLIES AND CONTROLS
Vvex vex 0 {vdd}
Vvdd vdd 0 pwl(0 @VL1@ @T1@ @VL1@ @T1END@ @VL2@)
Ven en0 0 {vdd}
Venb enb0 0 0
Venl enl0 vdd 0
Ren en0 en_i 1k
Renb enb0 enb_i 1k
Renl enl0 en_l 1k
Reco @ECOHIGH@ eco_i 1k
Recob @ECOLOW@ ecob_i 1k
Cw3 en_i 0 20f    ; wire estimate
Cw4 enb_i 0 20f    ; wire estimate
Cw5 eco_i 0 10f    ; wire estimate
Cw6 ecob_i 0 10f    ; wire estimate
Cw7 en_l 0 10f    ; wire estimate

* REPLICA CLOCK
* A high then a low rate about 1/(R*C) of the corner, about 2 ns edges, starting low. VDD steps with the
* rate to where the ring runs at it, so the divider and the shifter's inputs work as in the loop.
Bph ph 0 v = f1*time + (f2-f1)*(time-t1)*u(time-t1)
Bck ck0 0 v = v(vdd)/2*(1+tanh(10*sin(2*pi*(v(ph)+0.75))))
Bckb ckb0 0 v = v(vdd)/2*(1-tanh(10*sin(2*pi*(v(ph)+0.75))))
Rck ck0 rclk 1k
Rckb ckb0 rclkb 1k
Cw1 rclk 0 5f    ; wire estimate
Cw2 rclkb 0 5f    ; wire estimate

* CHAIN, P held at mid range
Xdiv vdd 0 en_l rclk rclkb dclk dclkb div
Xls vex vdd 0 dclk dclkb en_i dclk_hv ls
Xsc vex 0 dclk_hv en_i phi1 phi2 scclk
Xc vex 0 phi1 phi2 en_i enb_i eco_i ecob_i vp comp
Vp vp 0 @VP@
Cwd1 dclk 0 10f    ; wire estimate
Cwd2 dclkb 0 10f    ; wire estimate
Cwd3 dclk_hv 0 10f    ; wire estimate
Cwp1 phi1 0 10f    ; wire estimate
Cwp2 phi2 0 10f    ; wire estimate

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
.save i(vp) i(vrm) i(vcr) v(xc.vt) v(xc.nr) v(xc.nd) v(dclk_hv) v(phi1) v(phi2) i(vvex)
.tran 0.2n {tend} 0 1n

.meas tran i1 avg i(vp) from={wa} to={wb}
.meas tran i2 avg i(vp) from={wc} to={wd}
.meas tran dv avg par('v(xc.vt)-v(xc.nr)') from={wc} to={wd}
.meas tran ir avg i(vrm) from={wc} to={wd}
.meas tran icr avg i(vcr) from=0.4u to=1.0u
.meas tran r_kohm param='dv/ir/1e3'
.meas tran c_ff param='-icr/1.3e6*1e15'
.meas tran fbal param='f1-i1*(f2-f1)/(i2-i1)'
.meas tran f_bal_mhz param='fbal/1e6'
.meas tran fref_mhz param='1e6/(r_kohm*c_ff)'
.meas tran fbal_err_pct param='(fbal*r_kohm*c_ff*1e-12-1)*100'
.meas tran i1_na param='i1*1e9'
.meas tran i2_na param='i2*1e9'
.meas tran dv_v param='dv'
* STEP RESPONSE, one phase cycle a window after the switch
@STEP@
.meas tran ivex avg i(vvex) from={wc} to={wd}
.meas tran ivex_ua param='-1e6*ivex'

.control
set num_threads=1
.endc
.end
