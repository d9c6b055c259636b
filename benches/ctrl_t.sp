SAVRO ctrl: buffer delays, en_l level and static VEX current
.options method=gear reltol=1e-4

* SUPPLIES
Vvex vex 0 {vdd}
Vvdd vdd_src 0 0.35
Rvdd vdd_src vdd 100

* PINS
Ven en_src 0 PWL(0 0 2u 0 2.005u {vdd} 6u {vdd} 6.005u 0)
Ren en_src en 1k
Veco eco_src 0 PWL(0 0 3u 0 3.005u {vdd} 5u {vdd} 5.005u 0)
Reco eco_src eco 1k

* CONTROL AND ITS LOADS
Xctrl vex vdd 0 en eco en_i enb_i eco_i ecob_i en_l ctrl
Xreplica vdd 0 en_l rclk rclkb replica
XGen_i 0 en_i 0 0 sg13_hv_nmos w=4u l=1u ng=1    ; gates of ls, scclk, comp, vco and drv
XGenb_i 0 enb_i 0 0 sg13_hv_nmos w=4u l=1u ng=1
XGeco_i 0 eco_i 0 0 sg13_hv_nmos w=2u l=1u ng=1    ; comp range switches
XGecob_i 0 ecob_i 0 0 sg13_hv_nmos w=2u l=1u ng=1
Cwen_i en_i 0 20f
Cwenb_i enb_i 0 20f
Cweco_i eco_i 0 10f
Cwecob_i ecob_i 0 10f
Cwen_l en_l 0 10f
XGrclk 0 rclk 0 0 sg13_lv_nmos w=6u l=0.13u ng=2
XGrclkb 0 rclkb 0 0 sg13_lv_nmos w=16u l=0.13u ng=4
Cwrclk rclk 0 10f
Cwrclkb rclkb 0 10f

.save v(en) v(eco) v(en_i) v(enb_i) v(eco_i) v(ecob_i) v(en_l) v(vdd) i(vvex) i(vvdd)
.tran 1n 8u

* DELAYS
.meas tran en_i_r trig v(en) val={vdd/2} rise=1 targ v(en_i) val={vdd/2} rise=1
.meas tran en_i_f trig v(en) val={vdd/2} fall=1 targ v(en_i) val={vdd/2} fall=1
.meas tran enb_i_f trig v(en) val={vdd/2} rise=1 targ v(enb_i) val={vdd/2} fall=1
.meas tran enb_i_r trig v(en) val={vdd/2} fall=1 targ v(enb_i) val={vdd/2} rise=1
.meas tran eco_i_r trig v(eco) val={vdd/2} rise=1 targ v(eco_i) val={vdd/2} rise=1
.meas tran eco_i_f trig v(eco) val={vdd/2} fall=1 targ v(eco_i) val={vdd/2} fall=1
.meas tran ecob_i_f trig v(eco) val={vdd/2} rise=1 targ v(ecob_i) val={vdd/2} fall=1
.meas tran ecob_i_r trig v(eco) val={vdd/2} fall=1 targ v(ecob_i) val={vdd/2} rise=1
.meas tran en_l_r trig v(en) val={vdd/2} rise=1 targ v(en_l) val=0.175 rise=1
.meas tran en_l_f trig v(en) val={vdd/2} fall=1 targ v(en_l) val=0.175 fall=1
.meas tran en_i_edge trig v(en_i) val={0.1*vdd} rise=1 targ v(en_i) val={0.9*vdd} rise=1
.meas tran en_i_ns param='1e9*max(en_i_r, en_i_f)'
.meas tran enb_i_ns param='1e9*max(enb_i_r, enb_i_f)'
.meas tran eco_i_ns param='1e9*max(eco_i_r, eco_i_f)'
.meas tran ecob_i_ns param='1e9*max(ecob_i_r, ecob_i_f)'
.meas tran en_i_edge_ns param='1e9*en_i_edge'
.meas tran en_l_on_ns param='1e9*en_l_r'
.meas tran en_l_off_ns param='1e9*en_l_f'

* LEVELS AND STATIC CURRENTS
.meas tran ivex_low avg i(vvex) from=1u to=2u
.meas tran ivex_high avg i(vvex) from=4u to=5u
.meas tran ivex_low_end avg i(vvex) from=7u to=8u
.meas tran ivdd_low avg i(vvdd) from=1u to=2u
.meas tran en_l_high avg v(en_l) from=4u to=5u
.meas tran en_l_low max v(en_l) from=1u to=2u
.meas tran vdd_high avg v(vdd) from=4u to=5u
.meas tran ivex_off_na param='-1e9*max(ivex_low, ivex_low_end)'
.meas tran ivex_on_na param='-1e9*ivex_high'
.meas tran ivdd_off_na param='-1e9*ivdd_low'
.meas tran en_l_high_mv param='1e3*en_l_high'
.meas tran en_l_drop_mv param='1e3*(vdd_high - en_l_high)'
.meas tran en_l_low_mv param='1e3*en_l_low'

.control
set num_threads=1
.endc
.end
