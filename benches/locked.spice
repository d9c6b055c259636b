* Locked state of the loop at each corner, the start of every run that needs no wake
* The three corners differ in VEX, so {vdd} picks the row. vlock is VDD at lock, vp_* is VP at 20, 100
* and 200 uA, and vnd is the comparator's SC diode node, which carries I_R at lock in both ranges. Without
* it nd starts at zero, since the SC passes no charge in the operating point, and the loop first races.
* At typical the values are read from settled regulate runs. At slow and fast, where no run has settled
* yet, vlock is the ring's VDD at f_ref and VP is estimated from the converter clock that the load needs.
* A start off lock only costs settling time, and the post script fails a run whose window has not settled.
.if (vdd < 3.0)
.param vlock_fast=0.479 vlock_eco=0.428 vnd=0.94
.param vp_fast_20u=1.90 vp_fast_100u=1.35 vp_fast_200u=1.05
.param vp_eco_20u=1.90 vp_eco_100u=1.60 vp_eco_200u=1.25
.elseif (vdd > 3.2)
.param vlock_fast=0.279 vlock_eco=0.190 vnd=0.80
.param vp_fast_20u=2.20 vp_fast_100u=2.17 vp_fast_200u=2.03
.param vp_eco_20u=2.20 vp_eco_100u=2.12 vp_eco_200u=2.08
.else
.param vlock_fast=0.3865 vlock_eco=0.3265 vnd=0.867
.param vp_fast_20u=2.00 vp_fast_100u=1.835 vp_fast_200u=1.59
.param vp_eco_20u=2.02 vp_eco_100u=1.905 vp_eco_200u=1.69
.endif

* no load starts at the 20 uA point, where the clamp rate is close
.param vlock={eco > 0.5 ? vlock_eco : vlock_fast}
.param vplock={eco > 0.5 ? (iload < 60u ? vp_eco_20u : iload < 150u ? vp_eco_100u : vp_eco_200u) : (iload < 60u ? vp_fast_20u : iload < 150u ? vp_fast_100u : vp_fast_200u)}
