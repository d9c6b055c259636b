SAVRO replica: ring frequency and current against VDD
* written by benches/make_replica_f.py
.options method=gear reltol=1e-4

* SUPPLY
* VDD falls in steps from 0.66 V (VEX/5 at 3.3 V). Fq copies the supply current into Cq, so v(q)
* in volts is the charge drawn in nC, read at the same rclk edges as the period.
Vsup vsup 0 PWL(0n 0.66 300n 0.66 302n 0.6 600n 0.6 602n 0.55 900n 0.55 902n 0.5 1300n 0.5 1302n 0.45 2300n 0.45 2302n 0.4 5300n 0.4 5302n 0.35 16300n 0.35 16302n 0.3 48300n 0.3 48302n 0.25 158300n 0.25 158302n 0.2 558300n 0.2)
Rsup vsup vdd 1
Fq 0 q Vsup -1
Cq q 0 1n
Rq q 0 1e12
.ic v(q)=0

* ENABLE
Ven en_src 0 PWL(0 0.7 20n 0.7 21n 0)
Ren en_src en_g 1k
XMen en_l en_g 0 0 sg13_lv_nmos w=1u l=0.13u
Rpu vdd en_l 100k

* REPLICA AND SHIFTER INPUT LOAD
Xreplica vdd 0 en_l rclk rclkb replica
XGrclk 0 rclk 0 0 sg13_lv_nmos w=6u l=0.13u ng=2
XGrclkb 0 rclkb 0 0 sg13_lv_nmos w=16u l=0.13u ng=4
Cwrclk rclk 0 10f
Cwrclkb rclkb 0 10f

.save v(rclk) v(q)
.tran 20n 558.3u

* FREQUENCY AND CURRENT AT EACH STEP
* 0.66 V
.meas tran t1_0p66 when v(rclk)=0.33 cross=1 td=0.1u
.meas tran t2_0p66 when v(rclk)=0.33 cross=5 td=0.1u
.meas tran q1_0p66 find v(q) when v(rclk)=0.33 cross=1 td=0.1u
.meas tran q2_0p66 find v(q) when v(rclk)=0.33 cross=5 td=0.1u
.meas tran f_0p66_mhz param='2e-6/(t2_0p66 - t1_0p66)'
.meas tran i_0p66_ua param='1e-3*(q2_0p66 - q1_0p66)/(t2_0p66 - t1_0p66)'

* 0.60 V
.meas tran t1_0p60 when v(rclk)=0.3 cross=1 td=0.4u
.meas tran t2_0p60 when v(rclk)=0.3 cross=5 td=0.4u
.meas tran q1_0p60 find v(q) when v(rclk)=0.3 cross=1 td=0.4u
.meas tran q2_0p60 find v(q) when v(rclk)=0.3 cross=5 td=0.4u
.meas tran f_0p60_mhz param='2e-6/(t2_0p60 - t1_0p60)'
.meas tran i_0p60_ua param='1e-3*(q2_0p60 - q1_0p60)/(t2_0p60 - t1_0p60)'

* 0.55 V
.meas tran t1_0p55 when v(rclk)=0.275 cross=1 td=0.7u
.meas tran t2_0p55 when v(rclk)=0.275 cross=5 td=0.7u
.meas tran q1_0p55 find v(q) when v(rclk)=0.275 cross=1 td=0.7u
.meas tran q2_0p55 find v(q) when v(rclk)=0.275 cross=5 td=0.7u
.meas tran f_0p55_mhz param='2e-6/(t2_0p55 - t1_0p55)'
.meas tran i_0p55_ua param='1e-3*(q2_0p55 - q1_0p55)/(t2_0p55 - t1_0p55)'

* 0.50 V
.meas tran t1_0p50 when v(rclk)=0.25 cross=1 td=1u
.meas tran t2_0p50 when v(rclk)=0.25 cross=5 td=1u
.meas tran q1_0p50 find v(q) when v(rclk)=0.25 cross=1 td=1u
.meas tran q2_0p50 find v(q) when v(rclk)=0.25 cross=5 td=1u
.meas tran f_0p50_mhz param='2e-6/(t2_0p50 - t1_0p50)'
.meas tran i_0p50_ua param='1e-3*(q2_0p50 - q1_0p50)/(t2_0p50 - t1_0p50)'

* 0.45 V
.meas tran t1_0p45 when v(rclk)=0.225 cross=1 td=1.6u
.meas tran t2_0p45 when v(rclk)=0.225 cross=5 td=1.6u
.meas tran q1_0p45 find v(q) when v(rclk)=0.225 cross=1 td=1.6u
.meas tran q2_0p45 find v(q) when v(rclk)=0.225 cross=5 td=1.6u
.meas tran f_0p45_mhz param='2e-6/(t2_0p45 - t1_0p45)'
.meas tran i_0p45_ua param='1e-3*(q2_0p45 - q1_0p45)/(t2_0p45 - t1_0p45)'

* 0.40 V
.meas tran t1_0p40 when v(rclk)=0.2 cross=1 td=3.1u
.meas tran t2_0p40 when v(rclk)=0.2 cross=5 td=3.1u
.meas tran q1_0p40 find v(q) when v(rclk)=0.2 cross=1 td=3.1u
.meas tran q2_0p40 find v(q) when v(rclk)=0.2 cross=5 td=3.1u
.meas tran f_0p40_mhz param='2e-6/(t2_0p40 - t1_0p40)'
.meas tran i_0p40_ua param='1e-3*(q2_0p40 - q1_0p40)/(t2_0p40 - t1_0p40)'

* 0.35 V
.meas tran t1_0p35 when v(rclk)=0.175 cross=1 td=7.8u
.meas tran t2_0p35 when v(rclk)=0.175 cross=5 td=7.8u
.meas tran q1_0p35 find v(q) when v(rclk)=0.175 cross=1 td=7.8u
.meas tran q2_0p35 find v(q) when v(rclk)=0.175 cross=5 td=7.8u
.meas tran f_0p35_mhz param='2e-6/(t2_0p35 - t1_0p35)'
.meas tran i_0p35_ua param='1e-3*(q2_0p35 - q1_0p35)/(t2_0p35 - t1_0p35)'

* 0.30 V
.meas tran t1_0p30 when v(rclk)=0.15 cross=1 td=22.3u
.meas tran t2_0p30 when v(rclk)=0.15 cross=3 td=22.3u
.meas tran q1_0p30 find v(q) when v(rclk)=0.15 cross=1 td=22.3u
.meas tran q2_0p30 find v(q) when v(rclk)=0.15 cross=3 td=22.3u
.meas tran f_0p30_mhz param='1e-6/(t2_0p30 - t1_0p30)'
.meas tran i_0p30_ua param='1e-3*(q2_0p30 - q1_0p30)/(t2_0p30 - t1_0p30)'

* 0.25 V
.meas tran t1_0p25 when v(rclk)=0.125 cross=1 td=68.3u
.meas tran t2_0p25 when v(rclk)=0.125 cross=3 td=68.3u
.meas tran q1_0p25 find v(q) when v(rclk)=0.125 cross=1 td=68.3u
.meas tran q2_0p25 find v(q) when v(rclk)=0.125 cross=3 td=68.3u
.meas tran f_0p25_mhz param='1e-6/(t2_0p25 - t1_0p25)'
.meas tran i_0p25_ua param='1e-3*(q2_0p25 - q1_0p25)/(t2_0p25 - t1_0p25)'

* 0.20 V
.meas tran t1_0p20 when v(rclk)=0.1 cross=1 td=218.3u
.meas tran t2_0p20 when v(rclk)=0.1 cross=3 td=218.3u
.meas tran q1_0p20 find v(q) when v(rclk)=0.1 cross=1 td=218.3u
.meas tran q2_0p20 find v(q) when v(rclk)=0.1 cross=3 td=218.3u
.meas tran f_0p20_mhz param='1e-6/(t2_0p20 - t1_0p20)'
.meas tran i_0p20_ua param='1e-3*(q2_0p20 - q1_0p20)/(t2_0p20 - t1_0p20)'

* INTERPOLATED
* log f is taken as linear in VDD between points, and below 0.20 V the 0.20 to 0.25 V slope
* is extended. A figure of -1 means the ring never reached that frequency.
.meas tran v16_mv param='
+ (f_0p25_mhz >= 16) ? 1e3*(0.2 + 0.05*ln(16/f_0p20_mhz)/ln(f_0p25_mhz/f_0p20_mhz)) :
+ (f_0p25_mhz < 16 && f_0p30_mhz >= 16) ? 1e3*(0.25 + 0.05*ln(16/f_0p25_mhz)/ln(f_0p30_mhz/f_0p25_mhz)) :
+ (f_0p30_mhz < 16 && f_0p35_mhz >= 16) ? 1e3*(0.3 + 0.05*ln(16/f_0p30_mhz)/ln(f_0p35_mhz/f_0p30_mhz)) :
+ (f_0p35_mhz < 16 && f_0p40_mhz >= 16) ? 1e3*(0.35 + 0.05*ln(16/f_0p35_mhz)/ln(f_0p40_mhz/f_0p35_mhz)) :
+ (f_0p40_mhz < 16 && f_0p45_mhz >= 16) ? 1e3*(0.4 + 0.05*ln(16/f_0p40_mhz)/ln(f_0p45_mhz/f_0p40_mhz)) :
+ (f_0p45_mhz < 16 && f_0p50_mhz >= 16) ? 1e3*(0.45 + 0.05*ln(16/f_0p45_mhz)/ln(f_0p50_mhz/f_0p45_mhz)) :
+ (f_0p50_mhz < 16 && f_0p55_mhz >= 16) ? 1e3*(0.5 + 0.05*ln(16/f_0p50_mhz)/ln(f_0p55_mhz/f_0p50_mhz)) :
+ (f_0p55_mhz < 16 && f_0p60_mhz >= 16) ? 1e3*(0.55 + 0.05*ln(16/f_0p55_mhz)/ln(f_0p60_mhz/f_0p55_mhz)) :
+ (f_0p60_mhz < 16 && f_0p66_mhz >= 16) ? 1e3*(0.6 + 0.06*ln(16/f_0p60_mhz)/ln(f_0p66_mhz/f_0p60_mhz)) : -1'
.meas tran v4_mv param='
+ (f_0p25_mhz >= 4) ? 1e3*(0.2 + 0.05*ln(4/f_0p20_mhz)/ln(f_0p25_mhz/f_0p20_mhz)) :
+ (f_0p25_mhz < 4 && f_0p30_mhz >= 4) ? 1e3*(0.25 + 0.05*ln(4/f_0p25_mhz)/ln(f_0p30_mhz/f_0p25_mhz)) :
+ (f_0p30_mhz < 4 && f_0p35_mhz >= 4) ? 1e3*(0.3 + 0.05*ln(4/f_0p30_mhz)/ln(f_0p35_mhz/f_0p30_mhz)) :
+ (f_0p35_mhz < 4 && f_0p40_mhz >= 4) ? 1e3*(0.35 + 0.05*ln(4/f_0p35_mhz)/ln(f_0p40_mhz/f_0p35_mhz)) :
+ (f_0p40_mhz < 4 && f_0p45_mhz >= 4) ? 1e3*(0.4 + 0.05*ln(4/f_0p40_mhz)/ln(f_0p45_mhz/f_0p40_mhz)) :
+ (f_0p45_mhz < 4 && f_0p50_mhz >= 4) ? 1e3*(0.45 + 0.05*ln(4/f_0p45_mhz)/ln(f_0p50_mhz/f_0p45_mhz)) :
+ (f_0p50_mhz < 4 && f_0p55_mhz >= 4) ? 1e3*(0.5 + 0.05*ln(4/f_0p50_mhz)/ln(f_0p55_mhz/f_0p50_mhz)) :
+ (f_0p55_mhz < 4 && f_0p60_mhz >= 4) ? 1e3*(0.55 + 0.05*ln(4/f_0p55_mhz)/ln(f_0p60_mhz/f_0p55_mhz)) :
+ (f_0p60_mhz < 4 && f_0p66_mhz >= 4) ? 1e3*(0.6 + 0.06*ln(4/f_0p60_mhz)/ln(f_0p66_mhz/f_0p60_mhz)) : -1'
.meas tran v19p8_mv param='
+ (f_0p25_mhz >= 19.8) ? 1e3*(0.2 + 0.05*ln(19.8/f_0p20_mhz)/ln(f_0p25_mhz/f_0p20_mhz)) :
+ (f_0p25_mhz < 19.8 && f_0p30_mhz >= 19.8) ? 1e3*(0.25 + 0.05*ln(19.8/f_0p25_mhz)/ln(f_0p30_mhz/f_0p25_mhz)) :
+ (f_0p30_mhz < 19.8 && f_0p35_mhz >= 19.8) ? 1e3*(0.3 + 0.05*ln(19.8/f_0p30_mhz)/ln(f_0p35_mhz/f_0p30_mhz)) :
+ (f_0p35_mhz < 19.8 && f_0p40_mhz >= 19.8) ? 1e3*(0.35 + 0.05*ln(19.8/f_0p35_mhz)/ln(f_0p40_mhz/f_0p35_mhz)) :
+ (f_0p40_mhz < 19.8 && f_0p45_mhz >= 19.8) ? 1e3*(0.4 + 0.05*ln(19.8/f_0p40_mhz)/ln(f_0p45_mhz/f_0p40_mhz)) :
+ (f_0p45_mhz < 19.8 && f_0p50_mhz >= 19.8) ? 1e3*(0.45 + 0.05*ln(19.8/f_0p45_mhz)/ln(f_0p50_mhz/f_0p45_mhz)) :
+ (f_0p50_mhz < 19.8 && f_0p55_mhz >= 19.8) ? 1e3*(0.5 + 0.05*ln(19.8/f_0p50_mhz)/ln(f_0p55_mhz/f_0p50_mhz)) :
+ (f_0p55_mhz < 19.8 && f_0p60_mhz >= 19.8) ? 1e3*(0.55 + 0.05*ln(19.8/f_0p55_mhz)/ln(f_0p60_mhz/f_0p55_mhz)) :
+ (f_0p60_mhz < 19.8 && f_0p66_mhz >= 19.8) ? 1e3*(0.6 + 0.06*ln(19.8/f_0p60_mhz)/ln(f_0p66_mhz/f_0p60_mhz)) : -1'
.meas tran i16_ua param='
+ (f_0p25_mhz >= 16) ? i_0p20_ua*exp(ln(16/f_0p20_mhz)/ln(f_0p25_mhz/f_0p20_mhz)*ln(i_0p25_ua/i_0p20_ua)) :
+ (f_0p25_mhz < 16 && f_0p30_mhz >= 16) ? i_0p25_ua*exp(ln(16/f_0p25_mhz)/ln(f_0p30_mhz/f_0p25_mhz)*ln(i_0p30_ua/i_0p25_ua)) :
+ (f_0p30_mhz < 16 && f_0p35_mhz >= 16) ? i_0p30_ua*exp(ln(16/f_0p30_mhz)/ln(f_0p35_mhz/f_0p30_mhz)*ln(i_0p35_ua/i_0p30_ua)) :
+ (f_0p35_mhz < 16 && f_0p40_mhz >= 16) ? i_0p35_ua*exp(ln(16/f_0p35_mhz)/ln(f_0p40_mhz/f_0p35_mhz)*ln(i_0p40_ua/i_0p35_ua)) :
+ (f_0p40_mhz < 16 && f_0p45_mhz >= 16) ? i_0p40_ua*exp(ln(16/f_0p40_mhz)/ln(f_0p45_mhz/f_0p40_mhz)*ln(i_0p45_ua/i_0p40_ua)) :
+ (f_0p45_mhz < 16 && f_0p50_mhz >= 16) ? i_0p45_ua*exp(ln(16/f_0p45_mhz)/ln(f_0p50_mhz/f_0p45_mhz)*ln(i_0p50_ua/i_0p45_ua)) :
+ (f_0p50_mhz < 16 && f_0p55_mhz >= 16) ? i_0p50_ua*exp(ln(16/f_0p50_mhz)/ln(f_0p55_mhz/f_0p50_mhz)*ln(i_0p55_ua/i_0p50_ua)) :
+ (f_0p55_mhz < 16 && f_0p60_mhz >= 16) ? i_0p55_ua*exp(ln(16/f_0p55_mhz)/ln(f_0p60_mhz/f_0p55_mhz)*ln(i_0p60_ua/i_0p55_ua)) :
+ (f_0p60_mhz < 16 && f_0p66_mhz >= 16) ? i_0p60_ua*exp(ln(16/f_0p60_mhz)/ln(f_0p66_mhz/f_0p60_mhz)*ln(i_0p66_ua/i_0p60_ua)) : -1'
.meas tran dfdv16_mhz_per_v param='
+ (f_0p25_mhz >= 16) ? 16*ln(f_0p25_mhz/f_0p20_mhz)/0.05 :
+ (f_0p25_mhz < 16 && f_0p30_mhz >= 16) ? 16*ln(f_0p30_mhz/f_0p25_mhz)/0.05 :
+ (f_0p30_mhz < 16 && f_0p35_mhz >= 16) ? 16*ln(f_0p35_mhz/f_0p30_mhz)/0.05 :
+ (f_0p35_mhz < 16 && f_0p40_mhz >= 16) ? 16*ln(f_0p40_mhz/f_0p35_mhz)/0.05 :
+ (f_0p40_mhz < 16 && f_0p45_mhz >= 16) ? 16*ln(f_0p45_mhz/f_0p40_mhz)/0.05 :
+ (f_0p45_mhz < 16 && f_0p50_mhz >= 16) ? 16*ln(f_0p50_mhz/f_0p45_mhz)/0.05 :
+ (f_0p50_mhz < 16 && f_0p55_mhz >= 16) ? 16*ln(f_0p55_mhz/f_0p50_mhz)/0.05 :
+ (f_0p55_mhz < 16 && f_0p60_mhz >= 16) ? 16*ln(f_0p60_mhz/f_0p55_mhz)/0.05 :
+ (f_0p60_mhz < 16 && f_0p66_mhz >= 16) ? 16*ln(f_0p66_mhz/f_0p60_mhz)/0.06 : -1'
.meas tran dfdv4_mhz_per_v param='
+ (f_0p25_mhz >= 4) ? 4*ln(f_0p25_mhz/f_0p20_mhz)/0.05 :
+ (f_0p25_mhz < 4 && f_0p30_mhz >= 4) ? 4*ln(f_0p30_mhz/f_0p25_mhz)/0.05 :
+ (f_0p30_mhz < 4 && f_0p35_mhz >= 4) ? 4*ln(f_0p35_mhz/f_0p30_mhz)/0.05 :
+ (f_0p35_mhz < 4 && f_0p40_mhz >= 4) ? 4*ln(f_0p40_mhz/f_0p35_mhz)/0.05 :
+ (f_0p40_mhz < 4 && f_0p45_mhz >= 4) ? 4*ln(f_0p45_mhz/f_0p40_mhz)/0.05 :
+ (f_0p45_mhz < 4 && f_0p50_mhz >= 4) ? 4*ln(f_0p50_mhz/f_0p45_mhz)/0.05 :
+ (f_0p50_mhz < 4 && f_0p55_mhz >= 4) ? 4*ln(f_0p55_mhz/f_0p50_mhz)/0.05 :
+ (f_0p55_mhz < 4 && f_0p60_mhz >= 4) ? 4*ln(f_0p60_mhz/f_0p55_mhz)/0.05 :
+ (f_0p60_mhz < 4 && f_0p66_mhz >= 4) ? 4*ln(f_0p66_mhz/f_0p60_mhz)/0.06 : -1'

.control
set num_threads=1
.endc
.end
