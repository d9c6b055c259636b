Comparator noise into P at balance, fast range

.param eco=0 iload=100u
.include benches/locked.spice

* SUPPLIES AND CONTROLS
* Both phases are held low, so every SC switch is open and the phase inverters and economy gates
* rest at the rails. The SC stands in as its averaged resistor below.
Vvex vex 0 {vdd}
Ven en_src 0 {vdd}
Venb enb_src 0 0
Ren en_src en_i 1k
Renb enb_src enb_i 1k
Reco 0 eco_i 1k
Recob vex ecob_i 1k
Rp1 0 phi1 1k
Rp2 0 phi2 1k
Cw1 phi1 0 5f    ; wire estimate
Cw2 phi2 0 5f    ; wire estimate
Cw3 en_i 0 5f    ; wire estimate
Cw4 enb_i 0 5f    ; wire estimate
Cw5 eco_i 0 5f    ; wire estimate
Cw6 ecob_i 0 5f    ; wire estimate

* COMPARATOR, P held at its 100 uA lock point through a choke
Xc vex 0 phi1 phi2 en_i enb_i eco_i ecob_i vp comp
Vp vp_src 0 {vp_fast_100u}
Lp vp_src vp 1e9    ; DC only, 6 Gohm at 1 kHz
Iprobe 0 vp dc 0 ac 1

* AVERAGED SC
* The static phases pass no charge, so nd would carry no current. Rsc is the SC's mean conductance
* f/4*C between vt and nd, set below for zero net current into P. It is noiseless because the SC's
* kT/C is added by hand (savro/jitter.py), and Isc injects that noise's path for its transfer to P.
Rsc xc.vt xc.nd 1.2meg noisy=0
Isc xc.vt xc.nd dc 0 ac 0

* REFERENCE COPIES
* The R copy sits at the comparator's own end voltages and carries I_R.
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
Vcr cr 0 dc 1 ac 1
XQC cr 0 cap_cmim w=5.77u l=5.77u

.control
set num_threads=1

* BALANCE
* Secant steps on the SC conductance until the net current into P is below 10 pA, at most eight. The
* vectors live in a scratch plot of their own, since each op opens a new one.
setplot new
set scratch = $curplot
let g0 = 1/1.3e6
let g1 = 1/1.1e6
let r_new = 1.1e6
alter rsc = 1.3e6
op
set last = $curplot
setplot $scratch
let i0 = {$last}.vp#branch
alter rsc = 1.1e6
op
set last = $curplot
setplot $scratch
let i1 = {$last}.vp#branch
let step = 0
let converged = 0
repeat 8
  if converged = 0
    let g2 = g1 - i1*(g1 - g0)/(i1 - i0)
    let g0 = g1
    let i0 = i1
    let g1 = g2
    let r_new = 1/g1
    alter rsc = $&r_new
    op
    set last = $curplot
    setplot $scratch
    let i1 = {$last}.vp#branch
    let step = step + 1
    if abs(i1) < 1e-11
      let converged = 1
    end
  end
end
let i_net_na = i1*1e9
let r_sc_mohm = r_new/1e6
let i_r_ua = {$last}.vrm#branch*1e6
let dv_v = {$last}.v(xc.vt) - {$last}.v(xc.nr)
let vp_v = {$last}.v(vp)
let vnd_v = {$last}.v(xc.nd)
let balance_steps = step
print i_net_na r_sc_mohm i_r_ua dv_v vp_v vnd_v balance_steps

* NOISE
* Output at P through the noiseless probe, so inoise is the short-circuit current into P.
noise v(vp) iprobe dec 10 1k 1meg 1
set integrated = $curplot
setplot previous
set spectrum = $curplot
set filetype=ascii
write comp_noise.raw
let in_1k_fa = inoise_spectrum[0]*1e15
let in_10k_fa = inoise_spectrum[10]*1e15
let in_100k_fa = inoise_spectrum[20]*1e15
let in_1meg_fa = inoise_spectrum[30]*1e15
let in_total_pa = {$integrated}.inoise_total*1e12
print in_1k_fa in_10k_fa in_100k_fa in_1meg_fa in_total_pa

* SC NOISE PATH
* The same output with Isc as the input: the ratio of the two input-referred densities is the
* share of a current between vt and nd that reaches P.
noise v(vp) isc dec 10 1k 1meg
setplot previous
let sc_gain = {$spectrum}.inoise_spectrum/inoise_spectrum
let sc_gain_1k = sc_gain[0]
let sc_gain_100k = sc_gain[20]
let sc_gain_1meg = sc_gain[30]
print sc_gain_1k sc_gain_100k sc_gain_1meg
wrdata comp_noise_sc.txt sc_gain

* C COPY AND IMPEDANCE AT P
ac dec 10 1k 1meg
let c_unit_ff = -imag(i(vcr)[20])/(2*pi*real(frequency[20]))*1e15
let z_vp_1k_mohm = abs(v(vp)[0])/1e6
print c_unit_ff z_vp_1k_mohm
.endc
.end
