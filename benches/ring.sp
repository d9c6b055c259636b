SAVRO replica: VDD at which the ring runs at 1/(R*C) of the fast range
.options method=gear reltol=1e-4

* SUPPLY
* VDD falls from 0.60 to 0.25 V in 10 mV steps. Each step lasts 8 rising edges of rclk, counted
* in v(count), so every corner gets the same cycles per step. The ring is disabled after the last
* step, so the rest of the run costs little at any corner.
* Each step is a steep tanh of the count rather than a floor(), so that no source jumps while
* Newton iterates across the middle of a counted edge.
Bstair stair 0 V = 0.6
+ - 0.005*(1 + tanh((v(count) - 7.5)/0.05))
+ - 0.005*(1 + tanh((v(count) - 15.5)/0.05))
+ - 0.005*(1 + tanh((v(count) - 23.5)/0.05))
+ - 0.005*(1 + tanh((v(count) - 31.5)/0.05))
+ - 0.005*(1 + tanh((v(count) - 39.5)/0.05))
+ - 0.005*(1 + tanh((v(count) - 47.5)/0.05))
+ - 0.005*(1 + tanh((v(count) - 55.5)/0.05))
+ - 0.005*(1 + tanh((v(count) - 63.5)/0.05))
+ - 0.005*(1 + tanh((v(count) - 71.5)/0.05))
+ - 0.005*(1 + tanh((v(count) - 79.5)/0.05))
+ - 0.005*(1 + tanh((v(count) - 87.5)/0.05))
+ - 0.005*(1 + tanh((v(count) - 95.5)/0.05))
+ - 0.005*(1 + tanh((v(count) - 103.5)/0.05))
+ - 0.005*(1 + tanh((v(count) - 111.5)/0.05))
+ - 0.005*(1 + tanh((v(count) - 119.5)/0.05))
+ - 0.005*(1 + tanh((v(count) - 127.5)/0.05))
+ - 0.005*(1 + tanh((v(count) - 135.5)/0.05))
+ - 0.005*(1 + tanh((v(count) - 143.5)/0.05))
+ - 0.005*(1 + tanh((v(count) - 151.5)/0.05))
+ - 0.005*(1 + tanh((v(count) - 159.5)/0.05))
+ - 0.005*(1 + tanh((v(count) - 167.5)/0.05))
+ - 0.005*(1 + tanh((v(count) - 175.5)/0.05))
+ - 0.005*(1 + tanh((v(count) - 183.5)/0.05))
+ - 0.005*(1 + tanh((v(count) - 191.5)/0.05))
+ - 0.005*(1 + tanh((v(count) - 199.5)/0.05))
+ - 0.005*(1 + tanh((v(count) - 207.5)/0.05))
+ - 0.005*(1 + tanh((v(count) - 215.5)/0.05))
+ - 0.005*(1 + tanh((v(count) - 223.5)/0.05))
+ - 0.005*(1 + tanh((v(count) - 231.5)/0.05))
+ - 0.005*(1 + tanh((v(count) - 239.5)/0.05))
+ - 0.005*(1 + tanh((v(count) - 247.5)/0.05))
+ - 0.005*(1 + tanh((v(count) - 255.5)/0.05))
+ - 0.005*(1 + tanh((v(count) - 263.5)/0.05))
+ - 0.005*(1 + tanh((v(count) - 271.5)/0.05))
+ - 0.005*(1 + tanh((v(count) - 279.5)/0.05))
Rstair stair sup 1k
Cstair sup 0 1p
Esup supbuf 0 sup 0 1
Rsup supbuf vdd 1

* EDGE COUNTER
* v(count) in volts is the number of rising edges of rclk so far. The threshold is a fixed 0.1 V,
* not VDD/2, because VDD steps during a counted edge and a moving threshold would count it twice.
Bdigital digital 0 V = 0.5*(1 + tanh((v(rclk) - 0.1)/0.01))
Cedge digital edge 100p
Vedge edge 0 0
Bcount 0 count I = max(i(Vedge), 0)
Ccount count 0 100p
.ic v(count)=0

* ENABLE
Ben en_src 0 V = max((time < 20n) ? 0.7 : 0, 0.35*(1 + tanh((v(count) - 288.5)/0.05)))
Ren en_src en_g 1k
Cen en_g 0 10f
XMen en_l en_g 0 0 sg13_lv_nmos w=1u l=0.13u
Rpu vdd en_l 100k

* REPLICA AND SHIFTER INPUT LOAD
Xreplica vdd 0 en_l rclk rclkb replica
XGrclk 0 rclk 0 0 sg13_lv_nmos w=6u l=0.13u ng=2
XGrclkb 0 rclkb 0 0 sg13_lv_nmos w=16u l=0.13u ng=4
Cwrclk rclk 0 10f
Cwrclkb rclkb 0 10f

* REFERENCE
.include benches/reference.spice

.save v(rclk) v(vdd) v(count) i(vrrefm) i(vcref)
.tran 1n 4m 0 100n

* R AND C
* R from the current at 1.2 V, C from the current under the 1 V in 0.6 us ramp.
.meas tran i_r avg i(vrrefm) from=0.1u to=0.8u
.meas tran i_c avg i(vcref) from=0.3u to=0.7u
.meas tran r_ref_kohm param='1.2/i_r*1e-3'
.meas tran c_ref_ff param='abs(i_c)*0.6e-6*1e15'
.meas tran f_ref_mhz param='1/(r_ref_kohm*1e3*c_ref_ff*1e-15)*1e-6'

* FREQUENCY AT EACH STEP
* Two edges settle after each step, then 6 periods are timed.
.meas tran ta_600 when v(count)=1.5
.meas tran tb_600 when v(count)=7.5
.meas tran f_600_mhz param='6e-6/(tb_600 - ta_600)'
.meas tran ta_590 when v(count)=9.5
.meas tran tb_590 when v(count)=15.5
.meas tran f_590_mhz param='6e-6/(tb_590 - ta_590)'
.meas tran ta_580 when v(count)=17.5
.meas tran tb_580 when v(count)=23.5
.meas tran f_580_mhz param='6e-6/(tb_580 - ta_580)'
.meas tran ta_570 when v(count)=25.5
.meas tran tb_570 when v(count)=31.5
.meas tran f_570_mhz param='6e-6/(tb_570 - ta_570)'
.meas tran ta_560 when v(count)=33.5
.meas tran tb_560 when v(count)=39.5
.meas tran f_560_mhz param='6e-6/(tb_560 - ta_560)'
.meas tran ta_550 when v(count)=41.5
.meas tran tb_550 when v(count)=47.5
.meas tran f_550_mhz param='6e-6/(tb_550 - ta_550)'
.meas tran ta_540 when v(count)=49.5
.meas tran tb_540 when v(count)=55.5
.meas tran f_540_mhz param='6e-6/(tb_540 - ta_540)'
.meas tran ta_530 when v(count)=57.5
.meas tran tb_530 when v(count)=63.5
.meas tran f_530_mhz param='6e-6/(tb_530 - ta_530)'
.meas tran ta_520 when v(count)=65.5
.meas tran tb_520 when v(count)=71.5
.meas tran f_520_mhz param='6e-6/(tb_520 - ta_520)'
.meas tran ta_510 when v(count)=73.5
.meas tran tb_510 when v(count)=79.5
.meas tran f_510_mhz param='6e-6/(tb_510 - ta_510)'
.meas tran ta_500 when v(count)=81.5
.meas tran tb_500 when v(count)=87.5
.meas tran f_500_mhz param='6e-6/(tb_500 - ta_500)'
.meas tran ta_490 when v(count)=89.5
.meas tran tb_490 when v(count)=95.5
.meas tran f_490_mhz param='6e-6/(tb_490 - ta_490)'
.meas tran ta_480 when v(count)=97.5
.meas tran tb_480 when v(count)=103.5
.meas tran f_480_mhz param='6e-6/(tb_480 - ta_480)'
.meas tran ta_470 when v(count)=105.5
.meas tran tb_470 when v(count)=111.5
.meas tran f_470_mhz param='6e-6/(tb_470 - ta_470)'
.meas tran ta_460 when v(count)=113.5
.meas tran tb_460 when v(count)=119.5
.meas tran f_460_mhz param='6e-6/(tb_460 - ta_460)'
.meas tran ta_450 when v(count)=121.5
.meas tran tb_450 when v(count)=127.5
.meas tran f_450_mhz param='6e-6/(tb_450 - ta_450)'
.meas tran ta_440 when v(count)=129.5
.meas tran tb_440 when v(count)=135.5
.meas tran f_440_mhz param='6e-6/(tb_440 - ta_440)'
.meas tran ta_430 when v(count)=137.5
.meas tran tb_430 when v(count)=143.5
.meas tran f_430_mhz param='6e-6/(tb_430 - ta_430)'
.meas tran ta_420 when v(count)=145.5
.meas tran tb_420 when v(count)=151.5
.meas tran f_420_mhz param='6e-6/(tb_420 - ta_420)'
.meas tran ta_410 when v(count)=153.5
.meas tran tb_410 when v(count)=159.5
.meas tran f_410_mhz param='6e-6/(tb_410 - ta_410)'
.meas tran ta_400 when v(count)=161.5
.meas tran tb_400 when v(count)=167.5
.meas tran f_400_mhz param='6e-6/(tb_400 - ta_400)'
.meas tran ta_390 when v(count)=169.5
.meas tran tb_390 when v(count)=175.5
.meas tran f_390_mhz param='6e-6/(tb_390 - ta_390)'
.meas tran ta_380 when v(count)=177.5
.meas tran tb_380 when v(count)=183.5
.meas tran f_380_mhz param='6e-6/(tb_380 - ta_380)'
.meas tran ta_370 when v(count)=185.5
.meas tran tb_370 when v(count)=191.5
.meas tran f_370_mhz param='6e-6/(tb_370 - ta_370)'
.meas tran ta_360 when v(count)=193.5
.meas tran tb_360 when v(count)=199.5
.meas tran f_360_mhz param='6e-6/(tb_360 - ta_360)'
.meas tran ta_350 when v(count)=201.5
.meas tran tb_350 when v(count)=207.5
.meas tran f_350_mhz param='6e-6/(tb_350 - ta_350)'
.meas tran ta_340 when v(count)=209.5
.meas tran tb_340 when v(count)=215.5
.meas tran f_340_mhz param='6e-6/(tb_340 - ta_340)'
.meas tran ta_330 when v(count)=217.5
.meas tran tb_330 when v(count)=223.5
.meas tran f_330_mhz param='6e-6/(tb_330 - ta_330)'
.meas tran ta_320 when v(count)=225.5
.meas tran tb_320 when v(count)=231.5
.meas tran f_320_mhz param='6e-6/(tb_320 - ta_320)'
.meas tran ta_310 when v(count)=233.5
.meas tran tb_310 when v(count)=239.5
.meas tran f_310_mhz param='6e-6/(tb_310 - ta_310)'
.meas tran ta_300 when v(count)=241.5
.meas tran tb_300 when v(count)=247.5
.meas tran f_300_mhz param='6e-6/(tb_300 - ta_300)'
.meas tran ta_290 when v(count)=249.5
.meas tran tb_290 when v(count)=255.5
.meas tran f_290_mhz param='6e-6/(tb_290 - ta_290)'
.meas tran ta_280 when v(count)=257.5
.meas tran tb_280 when v(count)=263.5
.meas tran f_280_mhz param='6e-6/(tb_280 - ta_280)'
.meas tran ta_270 when v(count)=265.5
.meas tran tb_270 when v(count)=271.5
.meas tran f_270_mhz param='6e-6/(tb_270 - ta_270)'
.meas tran ta_260 when v(count)=273.5
.meas tran tb_260 when v(count)=279.5
.meas tran f_260_mhz param='6e-6/(tb_260 - ta_260)'
.meas tran ta_250 when v(count)=281.5
.meas tran tb_250 when v(count)=287.5
.meas tran f_250_mhz param='6e-6/(tb_250 - ta_250)'

* CROSSING
* log f is taken as linear in VDD between neighbouring steps. Exactly one pair of steps
* must bracket f_ref, or vdd_mv reads -1.
.meas tran x_590 param='(f_600_mhz >= f_ref_mhz && f_590_mhz < f_ref_mhz) ? 1 : 0'
.meas tran v_590 param='(f_600_mhz >= f_ref_mhz && f_590_mhz < f_ref_mhz) ? 590 + 10*ln(f_ref_mhz/f_590_mhz)/ln(f_600_mhz/f_590_mhz) : 0'
.meas tran x_580 param='(f_590_mhz >= f_ref_mhz && f_580_mhz < f_ref_mhz) ? 1 : 0'
.meas tran v_580 param='(f_590_mhz >= f_ref_mhz && f_580_mhz < f_ref_mhz) ? 580 + 10*ln(f_ref_mhz/f_580_mhz)/ln(f_590_mhz/f_580_mhz) : 0'
.meas tran x_570 param='(f_580_mhz >= f_ref_mhz && f_570_mhz < f_ref_mhz) ? 1 : 0'
.meas tran v_570 param='(f_580_mhz >= f_ref_mhz && f_570_mhz < f_ref_mhz) ? 570 + 10*ln(f_ref_mhz/f_570_mhz)/ln(f_580_mhz/f_570_mhz) : 0'
.meas tran x_560 param='(f_570_mhz >= f_ref_mhz && f_560_mhz < f_ref_mhz) ? 1 : 0'
.meas tran v_560 param='(f_570_mhz >= f_ref_mhz && f_560_mhz < f_ref_mhz) ? 560 + 10*ln(f_ref_mhz/f_560_mhz)/ln(f_570_mhz/f_560_mhz) : 0'
.meas tran x_550 param='(f_560_mhz >= f_ref_mhz && f_550_mhz < f_ref_mhz) ? 1 : 0'
.meas tran v_550 param='(f_560_mhz >= f_ref_mhz && f_550_mhz < f_ref_mhz) ? 550 + 10*ln(f_ref_mhz/f_550_mhz)/ln(f_560_mhz/f_550_mhz) : 0'
.meas tran x_540 param='(f_550_mhz >= f_ref_mhz && f_540_mhz < f_ref_mhz) ? 1 : 0'
.meas tran v_540 param='(f_550_mhz >= f_ref_mhz && f_540_mhz < f_ref_mhz) ? 540 + 10*ln(f_ref_mhz/f_540_mhz)/ln(f_550_mhz/f_540_mhz) : 0'
.meas tran x_530 param='(f_540_mhz >= f_ref_mhz && f_530_mhz < f_ref_mhz) ? 1 : 0'
.meas tran v_530 param='(f_540_mhz >= f_ref_mhz && f_530_mhz < f_ref_mhz) ? 530 + 10*ln(f_ref_mhz/f_530_mhz)/ln(f_540_mhz/f_530_mhz) : 0'
.meas tran x_520 param='(f_530_mhz >= f_ref_mhz && f_520_mhz < f_ref_mhz) ? 1 : 0'
.meas tran v_520 param='(f_530_mhz >= f_ref_mhz && f_520_mhz < f_ref_mhz) ? 520 + 10*ln(f_ref_mhz/f_520_mhz)/ln(f_530_mhz/f_520_mhz) : 0'
.meas tran x_510 param='(f_520_mhz >= f_ref_mhz && f_510_mhz < f_ref_mhz) ? 1 : 0'
.meas tran v_510 param='(f_520_mhz >= f_ref_mhz && f_510_mhz < f_ref_mhz) ? 510 + 10*ln(f_ref_mhz/f_510_mhz)/ln(f_520_mhz/f_510_mhz) : 0'
.meas tran x_500 param='(f_510_mhz >= f_ref_mhz && f_500_mhz < f_ref_mhz) ? 1 : 0'
.meas tran v_500 param='(f_510_mhz >= f_ref_mhz && f_500_mhz < f_ref_mhz) ? 500 + 10*ln(f_ref_mhz/f_500_mhz)/ln(f_510_mhz/f_500_mhz) : 0'
.meas tran x_490 param='(f_500_mhz >= f_ref_mhz && f_490_mhz < f_ref_mhz) ? 1 : 0'
.meas tran v_490 param='(f_500_mhz >= f_ref_mhz && f_490_mhz < f_ref_mhz) ? 490 + 10*ln(f_ref_mhz/f_490_mhz)/ln(f_500_mhz/f_490_mhz) : 0'
.meas tran x_480 param='(f_490_mhz >= f_ref_mhz && f_480_mhz < f_ref_mhz) ? 1 : 0'
.meas tran v_480 param='(f_490_mhz >= f_ref_mhz && f_480_mhz < f_ref_mhz) ? 480 + 10*ln(f_ref_mhz/f_480_mhz)/ln(f_490_mhz/f_480_mhz) : 0'
.meas tran x_470 param='(f_480_mhz >= f_ref_mhz && f_470_mhz < f_ref_mhz) ? 1 : 0'
.meas tran v_470 param='(f_480_mhz >= f_ref_mhz && f_470_mhz < f_ref_mhz) ? 470 + 10*ln(f_ref_mhz/f_470_mhz)/ln(f_480_mhz/f_470_mhz) : 0'
.meas tran x_460 param='(f_470_mhz >= f_ref_mhz && f_460_mhz < f_ref_mhz) ? 1 : 0'
.meas tran v_460 param='(f_470_mhz >= f_ref_mhz && f_460_mhz < f_ref_mhz) ? 460 + 10*ln(f_ref_mhz/f_460_mhz)/ln(f_470_mhz/f_460_mhz) : 0'
.meas tran x_450 param='(f_460_mhz >= f_ref_mhz && f_450_mhz < f_ref_mhz) ? 1 : 0'
.meas tran v_450 param='(f_460_mhz >= f_ref_mhz && f_450_mhz < f_ref_mhz) ? 450 + 10*ln(f_ref_mhz/f_450_mhz)/ln(f_460_mhz/f_450_mhz) : 0'
.meas tran x_440 param='(f_450_mhz >= f_ref_mhz && f_440_mhz < f_ref_mhz) ? 1 : 0'
.meas tran v_440 param='(f_450_mhz >= f_ref_mhz && f_440_mhz < f_ref_mhz) ? 440 + 10*ln(f_ref_mhz/f_440_mhz)/ln(f_450_mhz/f_440_mhz) : 0'
.meas tran x_430 param='(f_440_mhz >= f_ref_mhz && f_430_mhz < f_ref_mhz) ? 1 : 0'
.meas tran v_430 param='(f_440_mhz >= f_ref_mhz && f_430_mhz < f_ref_mhz) ? 430 + 10*ln(f_ref_mhz/f_430_mhz)/ln(f_440_mhz/f_430_mhz) : 0'
.meas tran x_420 param='(f_430_mhz >= f_ref_mhz && f_420_mhz < f_ref_mhz) ? 1 : 0'
.meas tran v_420 param='(f_430_mhz >= f_ref_mhz && f_420_mhz < f_ref_mhz) ? 420 + 10*ln(f_ref_mhz/f_420_mhz)/ln(f_430_mhz/f_420_mhz) : 0'
.meas tran x_410 param='(f_420_mhz >= f_ref_mhz && f_410_mhz < f_ref_mhz) ? 1 : 0'
.meas tran v_410 param='(f_420_mhz >= f_ref_mhz && f_410_mhz < f_ref_mhz) ? 410 + 10*ln(f_ref_mhz/f_410_mhz)/ln(f_420_mhz/f_410_mhz) : 0'
.meas tran x_400 param='(f_410_mhz >= f_ref_mhz && f_400_mhz < f_ref_mhz) ? 1 : 0'
.meas tran v_400 param='(f_410_mhz >= f_ref_mhz && f_400_mhz < f_ref_mhz) ? 400 + 10*ln(f_ref_mhz/f_400_mhz)/ln(f_410_mhz/f_400_mhz) : 0'
.meas tran x_390 param='(f_400_mhz >= f_ref_mhz && f_390_mhz < f_ref_mhz) ? 1 : 0'
.meas tran v_390 param='(f_400_mhz >= f_ref_mhz && f_390_mhz < f_ref_mhz) ? 390 + 10*ln(f_ref_mhz/f_390_mhz)/ln(f_400_mhz/f_390_mhz) : 0'
.meas tran x_380 param='(f_390_mhz >= f_ref_mhz && f_380_mhz < f_ref_mhz) ? 1 : 0'
.meas tran v_380 param='(f_390_mhz >= f_ref_mhz && f_380_mhz < f_ref_mhz) ? 380 + 10*ln(f_ref_mhz/f_380_mhz)/ln(f_390_mhz/f_380_mhz) : 0'
.meas tran x_370 param='(f_380_mhz >= f_ref_mhz && f_370_mhz < f_ref_mhz) ? 1 : 0'
.meas tran v_370 param='(f_380_mhz >= f_ref_mhz && f_370_mhz < f_ref_mhz) ? 370 + 10*ln(f_ref_mhz/f_370_mhz)/ln(f_380_mhz/f_370_mhz) : 0'
.meas tran x_360 param='(f_370_mhz >= f_ref_mhz && f_360_mhz < f_ref_mhz) ? 1 : 0'
.meas tran v_360 param='(f_370_mhz >= f_ref_mhz && f_360_mhz < f_ref_mhz) ? 360 + 10*ln(f_ref_mhz/f_360_mhz)/ln(f_370_mhz/f_360_mhz) : 0'
.meas tran x_350 param='(f_360_mhz >= f_ref_mhz && f_350_mhz < f_ref_mhz) ? 1 : 0'
.meas tran v_350 param='(f_360_mhz >= f_ref_mhz && f_350_mhz < f_ref_mhz) ? 350 + 10*ln(f_ref_mhz/f_350_mhz)/ln(f_360_mhz/f_350_mhz) : 0'
.meas tran x_340 param='(f_350_mhz >= f_ref_mhz && f_340_mhz < f_ref_mhz) ? 1 : 0'
.meas tran v_340 param='(f_350_mhz >= f_ref_mhz && f_340_mhz < f_ref_mhz) ? 340 + 10*ln(f_ref_mhz/f_340_mhz)/ln(f_350_mhz/f_340_mhz) : 0'
.meas tran x_330 param='(f_340_mhz >= f_ref_mhz && f_330_mhz < f_ref_mhz) ? 1 : 0'
.meas tran v_330 param='(f_340_mhz >= f_ref_mhz && f_330_mhz < f_ref_mhz) ? 330 + 10*ln(f_ref_mhz/f_330_mhz)/ln(f_340_mhz/f_330_mhz) : 0'
.meas tran x_320 param='(f_330_mhz >= f_ref_mhz && f_320_mhz < f_ref_mhz) ? 1 : 0'
.meas tran v_320 param='(f_330_mhz >= f_ref_mhz && f_320_mhz < f_ref_mhz) ? 320 + 10*ln(f_ref_mhz/f_320_mhz)/ln(f_330_mhz/f_320_mhz) : 0'
.meas tran x_310 param='(f_320_mhz >= f_ref_mhz && f_310_mhz < f_ref_mhz) ? 1 : 0'
.meas tran v_310 param='(f_320_mhz >= f_ref_mhz && f_310_mhz < f_ref_mhz) ? 310 + 10*ln(f_ref_mhz/f_310_mhz)/ln(f_320_mhz/f_310_mhz) : 0'
.meas tran x_300 param='(f_310_mhz >= f_ref_mhz && f_300_mhz < f_ref_mhz) ? 1 : 0'
.meas tran v_300 param='(f_310_mhz >= f_ref_mhz && f_300_mhz < f_ref_mhz) ? 300 + 10*ln(f_ref_mhz/f_300_mhz)/ln(f_310_mhz/f_300_mhz) : 0'
.meas tran x_290 param='(f_300_mhz >= f_ref_mhz && f_290_mhz < f_ref_mhz) ? 1 : 0'
.meas tran v_290 param='(f_300_mhz >= f_ref_mhz && f_290_mhz < f_ref_mhz) ? 290 + 10*ln(f_ref_mhz/f_290_mhz)/ln(f_300_mhz/f_290_mhz) : 0'
.meas tran x_280 param='(f_290_mhz >= f_ref_mhz && f_280_mhz < f_ref_mhz) ? 1 : 0'
.meas tran v_280 param='(f_290_mhz >= f_ref_mhz && f_280_mhz < f_ref_mhz) ? 280 + 10*ln(f_ref_mhz/f_280_mhz)/ln(f_290_mhz/f_280_mhz) : 0'
.meas tran x_270 param='(f_280_mhz >= f_ref_mhz && f_270_mhz < f_ref_mhz) ? 1 : 0'
.meas tran v_270 param='(f_280_mhz >= f_ref_mhz && f_270_mhz < f_ref_mhz) ? 270 + 10*ln(f_ref_mhz/f_270_mhz)/ln(f_280_mhz/f_270_mhz) : 0'
.meas tran x_260 param='(f_270_mhz >= f_ref_mhz && f_260_mhz < f_ref_mhz) ? 1 : 0'
.meas tran v_260 param='(f_270_mhz >= f_ref_mhz && f_260_mhz < f_ref_mhz) ? 260 + 10*ln(f_ref_mhz/f_260_mhz)/ln(f_270_mhz/f_260_mhz) : 0'
.meas tran x_250 param='(f_260_mhz >= f_ref_mhz && f_250_mhz < f_ref_mhz) ? 1 : 0'
.meas tran v_250 param='(f_260_mhz >= f_ref_mhz && f_250_mhz < f_ref_mhz) ? 250 + 10*ln(f_ref_mhz/f_250_mhz)/ln(f_260_mhz/f_250_mhz) : 0'
.meas tran hits_0 param='x_590 + x_580 + x_570 + x_560 + x_550 + x_540 + x_530'
.meas tran sum_0 param='v_590 + v_580 + v_570 + v_560 + v_550 + v_540 + v_530'
.meas tran hits_1 param='x_520 + x_510 + x_500 + x_490 + x_480 + x_470 + x_460'
.meas tran sum_1 param='v_520 + v_510 + v_500 + v_490 + v_480 + v_470 + v_460'
.meas tran hits_2 param='x_450 + x_440 + x_430 + x_420 + x_410 + x_400 + x_390'
.meas tran sum_2 param='v_450 + v_440 + v_430 + v_420 + v_410 + v_400 + v_390'
.meas tran hits_3 param='x_380 + x_370 + x_360 + x_350 + x_340 + x_330 + x_320'
.meas tran sum_3 param='v_380 + v_370 + v_360 + v_350 + v_340 + v_330 + v_320'
.meas tran hits_4 param='x_310 + x_300 + x_290 + x_280 + x_270 + x_260 + x_250'
.meas tran sum_4 param='v_310 + v_300 + v_290 + v_280 + v_270 + v_260 + v_250'
.meas tran crossings param='hits_0 + hits_1 + hits_2 + hits_3 + hits_4'
.meas tran vdd_mv param='(crossings == 1) ? sum_0 + sum_1 + sum_2 + sum_3 + sum_4 : -1'

.control
set num_threads=1
.endc
.end
