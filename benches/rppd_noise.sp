Lone rppd unit in .noise against 4kT/R

* One comparator string unit with 70 mV across it, as at balance, and an ideal resistor of about its
* value. Each is read as the current noise at its top node through a noiseless probe, and the ratio of
* 4kT/R taken from both is 1 where rppd gives its full thermal noise.
Va a0 0 0.07
La a0 a 1e9    ; DC bias only, open above a few Hz
XRa a 0 0 rppd w=0.5u l=245u b=0
Iprobe_a 0 a dc 0 ac 1
Rideal b 0 125k
Iprobe_b 0 b dc 0 ac 1

.control
set num_threads=1
op
noise v(a) iprobe_a dec 10 1k 1meg
noise v(b) iprobe_b dec 10 1k 1meg
setplot noise3
let r_unit = 0.07/(-op1.va#branch)
let rppd_1k = noise1.inoise_spectrum[0]
let rppd_1meg = noise1.inoise_spectrum[30]
let ideal_1k = noise3.inoise_spectrum[0]
let r_unit_kohm = r_unit/1e3
let in_rppd_1k_pa = rppd_1k*1e12
let in_rppd_1meg_pa = rppd_1meg*1e12
let in_ideal_pa = ideal_1k*1e12
let thermal_ratio_1k = rppd_1k^2*r_unit/(ideal_1k^2*125e3)
let thermal_ratio_1meg = rppd_1meg^2*r_unit/(ideal_1k^2*125e3)
print r_unit_kohm in_rppd_1k_pa in_rppd_1meg_pa in_ideal_pa thermal_ratio_1k thermal_ratio_1meg
.endc
.end
