* Locked state of the loop at each corner, the start of every run that needs no wake
* The three corners differ in VEX, so {vdd} picks the row. vlock is VDD at lock, vp_* is VP at 20, 100
* and 200 uA, and vnd is the comparator's SC diode node, which carries I_R at lock in both ranges. Without
* it nd starts at zero, since the SC passes no charge in the operating point, and the loop first races.
* A start off lock only costs settling time, and the post script fails a run whose window has not settled.
.if (vdd < 3.0)
.param vlock_fast=0.479 vlock_eco=0.428 vnd=0.94
.param vp_fast_20u=2.00 vp_fast_100u=1.72 vp_fast_200u=1.45
.param vp_eco_20u=2.00 vp_eco_100u=1.80 vp_eco_200u=1.55
.elseif (vdd > 3.2)
.param vlock_fast=0.300 vlock_eco=0.210 vnd=0.80
.param vp_fast_20u=2.30 vp_fast_100u=2.10 vp_fast_200u=1.90
.param vp_eco_20u=2.30 vp_eco_100u=2.20 vp_eco_200u=2.05
.else
.param vlock_fast=0.387 vlock_eco=0.330 vnd=0.867
.param vp_fast_20u=2.10 vp_fast_100u=1.85 vp_fast_200u=1.60
.param vp_eco_20u=2.10 vp_eco_100u=1.95 vp_eco_200u=1.70
.endif

* no load starts at the 20 uA point, where the clamp rate is close
.param vlock={eco > 0.5 ? vlock_eco : vlock_fast}
.param vplock={eco > 0.5 ? (iload < 60u ? vp_eco_20u : iload < 150u ? vp_eco_100u : vp_eco_200u) : (iload < 60u ? vp_fast_20u : iload < 150u ? vp_fast_100u : vp_fast_200u)}
