* Locked state of the loop at each corner, the start of every run that needs no wake
* The three corners differ in VEX, so {vdd} picks the value: slow, typical, fast. vlock is VDD at lock, vp_*
* is VP at 20, 100 and 200 uA, and vnd is the comparator's SC diode node, which carries I_R at lock in both
* ranges. Without it nd starts at zero, since the SC passes no charge in the operating point, and the loop
* first races. At typical the values are read from settled regulate runs. At slow and fast, where no run
* has settled yet, vlock is the ring's VDD at f_ref and VP is estimated from the converter clock that the
* load needs. A start off lock only costs settling time, and the post script fails a run whose window has
* not settled. ngspice takes every .param whatever .if branch it stands in, so the table is written as
* expressions.
.param vlock_fast={vdd < 3.0 ? 0.479 : vdd > 3.2 ? 0.279 : 0.3865}
.param vlock_eco={vdd < 3.0 ? 0.428 : vdd > 3.2 ? 0.190 : 0.3265}
.param vnd={vdd < 3.0 ? 0.94 : vdd > 3.2 ? 0.80 : 0.867}
.param vp_fast_20u={vdd < 3.0 ? 1.90 : vdd > 3.2 ? 2.20 : 2.00}
.param vp_fast_100u={vdd < 3.0 ? 1.35 : vdd > 3.2 ? 2.17 : 1.835}
.param vp_fast_200u={vdd < 3.0 ? 1.05 : vdd > 3.2 ? 2.03 : 1.59}
.param vp_eco_20u={vdd < 3.0 ? 1.90 : vdd > 3.2 ? 2.20 : 2.02}
.param vp_eco_100u={vdd < 3.0 ? 1.60 : vdd > 3.2 ? 2.12 : 1.905}
.param vp_eco_200u={vdd < 3.0 ? 1.25 : vdd > 3.2 ? 2.08 : 1.69}

* no load starts at the 20 uA point, where the clamp rate is close
.param vlock={eco > 0.5 ? vlock_eco : vlock_fast}
.param vplock={eco > 0.5 ? (iload < 60u ? vp_eco_20u : iload < 150u ? vp_eco_100u : vp_eco_200u) : (iload < 60u ? vp_fast_20u : iload < 150u ? vp_fast_100u : vp_fast_200u)}
