# SAVRO datasheet

SAVRO is an on-chip supply for a near-threshold logic domain in IHP SG13G2. A 5:1 series-parallel
switched-capacitor converter steps a 2.9 to 3.3 V lithium cell (VEX) down to a rail VDD of about 0.3 to 0.5 V.
The rail is not regulated to a voltage. A loop moves the converter's clock until a three-stage NAND2 replica ring
on VDD runs at f_ref = 1/(R·C) of an on-chip rppd and cap_cmim reference, so the domain gets the lowest voltage
at which its gates reach that speed at the present process, cell voltage and temperature. The domain should
therefore be timed against f_ref, not against a rail voltage. The lock error is untrimmed and is taken against
the R·C of the drawn reference at the same corner.

These notes are for designers who place SAVRO. The figures come from the CI run named in the tables below. We
state plainly where a mode was not simulated or a row is not met.

## Ports

| port | direction | level | function |
|---|---|---|---|
| vex | supply | 2.9 to 3.3 V | lithium cell, supplies the converter and every block at VEX level |
| vdd | output | about 0.3 to 0.5 V | the domain's rail; the domain provides 2 nF of cap_cmim decoupling on it |
| vss | ground | 0 V | common ground of both domains |
| en | input | static CMOS at VEX level | high (VEX) enables the supply, low shuts it down |
| eco | input | static CMOS at VEX level | low selects the fast range (16 MHz), high selects economy (4 MHz) |

EN and ECO are static pins. They are buffered inside SAVRO at VEX level, and EN is brought to VDD level for the
replica. There is no digital interface and no trim.

## Normal operation

With EN high the replica's clock is divided by 4 on VDD, shifted up to VEX and used to clock a switched-capacitor
resistor of 4 reference units (16 in economy). Its current is compared with that of the rppd reference resistor,
and the net current integrates on the loop filter node P. The converter's VCO runs slower as VP rises. At zero
net current the replica runs at 1/(R·C_unit) in the fast range and at a quarter of that in economy, whatever the
cell voltage.

- Fast range (ECO low). The replica locks near 16 MHz. At typical the rail settles near 390 mV at 100 and
  200 µA.
- Economy (ECO high). The switched capacitor is four times larger, so the replica and the domain run near
  4 MHz on a lower rail (about 330 mV at typical, 100 µA) with less overhead current.

The loop regulates today only with a load. The first cut has no light-load mode, so with no load the converter's
slowest clock still lifts the rail until the replica races (the 0 µA rows below). The domain should draw
100 to 200 µA while SAVRO is enabled, which is the range in which the typical corner locks.

## Loop dynamics

The model (savro/model.py), fitted at each corner to block simulations, gives the loop's phase margin where it
locks. The comparator's own response to a rate step, a dead time of 0.3 to 0.6 µs and a lag of about 1 µs,
takes 25 to 35 degrees at the 50 to 85 kHz crossover.

| corner | fast range, 100 / 200 µA | economy, 100 / 200 µA |
|---|---|---|
| typical | 47 / 66 deg | 30 / 41 deg |
| slow | 93 / 103 deg | 52 / 74 deg |
| fast | 28 / 43 deg | 20 / 33 deg |

These are model figures from the CI run of 415fd7a (the same as in the CI run of cd612fa). Where the margin is near 30 degrees or below, the transistor
loop rings (economy at typical) or limit-cycles (the fast corner). At 0 µA there is no operating point in either
range, so the margin there is not defined.

## Start-up

Before EN rises the rail may be at any level down to 0 V. After EN rises the VCO gives its first edge within
about 4 µs at typical and the comparator settles about 8 µs after EN. The replica is held in a defined state
until VDD can run it. No soft start is built yet, so at typical the rail overshoots its lock point by about 85 mV (fast range) and 110 mV (economy) before the loop pulls it
back (see the wake plots). At typical the replica is within ±5 % of f_ref 32 µs after EN in the fast range and
50 µs after EN in economy, which misses the 25 µs of the specification. The domain must not rely on its clock
until that time. At the slow and fast corners the wakes were cut at 12 µs in CI and give no figure.

## Range change

ECO can change while the supply runs. The loop then relocks. From economy to the fast range at 100 µA the
replica is back within ±5 % 12.6 µs after the switch at typical. At the slow and fast corners the runs end
10 µs after the switch, before the loop has settled, because the model shows that they cannot settle within a
run that CI can afford. The change from the fast range to economy was not simulated.

## Load steps

A load step from 20 to 200 µA is not handled yet. At 20 µA the VCO sits near its slowest rate, and after the
step the rail falls faster than the loop can speed the converter up, so at typical the rail collapses and the
replica stops. Slower load ramps were not simulated, so no safe rate of load change can be given until a
droop path is added.

## Shutdown

With EN low the reference branch, shifter and comparator phases are cut, the VCO is gated off with its bias
defined, the converter holds phase 2 so every flying plate rests on a rail, and P is preset near the VCO's
cutoff for the next start. VDD is not pulled down and is left to the domain. The VEX current in shutdown is in
the shutdown_current row (fast corner, 70 C, rail discharged).

## Figures

<!-- datasheet: written by savro/datasheet.py -->
Figures of `CI run of 415fd7a`. A figure that signoff judged comes from its values.csv; a run in a row that signoff could not judge whole gives the figure it printed in its own log. "from" names what the run simulated.

signoff/savro.toml

| row | limit | corner | condition | figure | verdict | from | run |
|---|---|---|---|---|---|---|---|
| lock_error | -6 to 6 % | typical | fast range, 0 µA | +97.37 % | missed | extracted comp and replica | `regulate/typical_eco_0_iload_0` |
| lock_error | -6 to 6 % | typical | fast range, 100 µA | +0.24 % (window not settled: replica -2.27 %, VDD -0.7 mV between halves) | met | extracted comp and replica | `regulate/typical_eco_0_iload_0.0001` |
| lock_error | -6 to 6 % | typical | fast range, 200 µA | +1.47 % | met | extracted comp and replica | `regulate/typical_eco_0_iload_0.0002` |
| lock_error | -6 to 6 % | typical | economy, 0 µA | +158.48 % | missed | extracted comp and replica | `regulate/typical_eco_1_iload_0` |
| lock_error | -6 to 6 % | typical | economy, 100 µA | +3.89 % (window not settled: replica -5.75 %, VDD -2.4 mV between halves) | met | extracted comp and replica | `regulate/typical_eco_1_iload_0.0001` |
| lock_error | -6 to 6 % | typical | economy, 200 µA | none (window 8.0 to 16.0 us not settled: replica +12.19 %, VDD +4.7 mV between halves) | no figure | extracted comp and replica | `regulate/typical_eco_1_iload_0.0002` |
| lock_error | -6 to 6 % | slow | fast range, 0 µA | +122.96 % (window not settled: replica +8.27 %, VDD +3.5 mV between halves) | missed | extracted comp and replica | `regulate/slow_eco_0_iload_0` |
| lock_error | -6 to 6 % | slow | fast range, 100 µA | none (0 edges between 6e-06 and 9e-06 s, 3 needed) | no figure | extracted comp and replica | `regulate/slow_eco_0_iload_0.0001` |
| lock_error | -6 to 6 % | slow | fast range, 200 µA | +12.29 % | missed | extracted comp and replica | `regulate/slow_eco_0_iload_0.0002` |
| lock_error | -6 to 6 % | slow | economy, 0 µA | +332.52 % | missed | extracted comp and replica | `regulate/slow_eco_1_iload_0` |
| lock_error | -6 to 6 % | slow | economy, 100 µA | none (0 edges between 6e-06 and 9e-06 s, 3 needed) | no figure | extracted comp and replica | `regulate/slow_eco_1_iload_0.0001` |
| lock_error | -6 to 6 % | slow | economy, 200 µA | none (window 5.0 to 10.0 us not settled: replica +7.46 %, VDD +2.3 mV between halves) | no figure | extracted comp and replica | `regulate/slow_eco_1_iload_0.0002` |
| lock_error | -6 to 6 % | fast | fast range, 0 µA | +158.16 % (window not settled: replica -2.56 %, VDD -1.5 mV between halves) | missed | extracted comp and replica | `regulate/fast_eco_0_iload_0` |
| lock_error | -6 to 6 % | fast | fast range, 100 µA | +457.93 % (window not settled: replica +57.93 %, VDD +41.9 mV between halves; no wake time: still outside the band at the end of the run) | missed | extracted comp and replica | `regulate/fast_eco_0_iload_0.0001` |
| lock_error | -6 to 6 % | fast | fast range, 200 µA | none (window 5.0 to 10.0 us not settled: replica +52.36 %, VDD +24.6 mV between halves) | no figure | extracted comp and replica | `regulate/fast_eco_0_iload_0.0002` |
| lock_error | -6 to 6 % | fast | economy, 0 µA | none (1 edges between 4.9599e-07 and 7.43985e-07 s, 3 needed) | no figure | extracted comp and replica | `regulate/fast_eco_1_iload_0` |
| lock_error | -6 to 6 % | fast | economy, 100 µA | none (2 edges between 3.38773e-06 and 5.0816e-06 s, 3 needed) | no figure | extracted comp and replica | `regulate/fast_eco_1_iload_0.0001` |
| lock_error | -6 to 6 % | fast | economy, 200 µA | none (window 5.0 to 10.0 us not settled: replica +22.88 %, VDD +12.3 mV between halves) | no figure | extracted comp and replica | `regulate/fast_eco_1_iload_0.0002` |
| lock_error_typical | -6 to 6 % | typical | fast range, 100 µA | +0.24 % (window not settled: replica -2.27 %, VDD -0.7 mV between halves) | met | extracted comp and replica | `regulate/typical_eco_0_iload_0.0001` |
| lock_error_typical | -6 to 6 % | typical | economy, 100 µA | +3.89 % (window not settled: replica -5.75 %, VDD -2.4 mV between halves) | met | extracted comp and replica | `regulate/typical_eco_1_iload_0.0001` |
| balance | -10 to 10 % | typical | mismatch | -6.00 % (worst of 30 samples, -6.00 % to +2.95 %) | met | extracted comp | `balance/typical_sample_18` |
| relock_enable | <= 25 µs | typical | fast range, 100 µA | 32.38 µs (window not settled: replica -2.27 %, VDD -0.7 mV between halves) | missed | extracted comp and replica | `regulate/typical_eco_0_iload_0.0001` |
| relock_enable | <= 25 µs | typical | economy, 100 µA | 49.56 µs (window not settled: replica -5.75 %, VDD -2.4 mV between halves) | missed | extracted comp and replica | `regulate/typical_eco_1_iload_0.0001` |
| relock_enable | <= 25 µs | slow | fast range, 100 µA | none (0 edges between 6e-06 and 9e-06 s, 3 needed) | no figure | extracted comp and replica | `regulate/slow_eco_0_iload_0.0001` |
| relock_enable | <= 25 µs | slow | economy, 100 µA | none (0 edges between 6e-06 and 9e-06 s, 3 needed) | no figure | extracted comp and replica | `regulate/slow_eco_1_iload_0.0001` |
| relock_enable | <= 25 µs | fast | fast range, 100 µA | none (no figure printed) | no figure | extracted comp and replica | `regulate/fast_eco_0_iload_0.0001` |
| relock_enable | <= 25 µs | fast | economy, 100 µA | none (2 edges between 3.38773e-06 and 5.0816e-06 s, 3 needed) | no figure | extracted comp and replica | `regulate/fast_eco_1_iload_0.0001` |
| relock_range | <= 25 µs | typical |  | 12.58 µs | met | extracted comp and replica | `relock/typical` |
| relock_range | <= 25 µs | slow |  | none (window 4.0 to 12.0 us not settled: replica +50.78 %, VDD +16.6 mV between halves) | no figure | extracted comp and replica | `relock/slow` |
| relock_range | <= 25 µs | fast |  | none (window 4.0 to 12.0 us not settled: replica -38.74 %, VDD -28.5 mV between halves) | no figure | extracted comp and replica | `relock/fast` |
| relock_enable_stretch (stretch) | <= 10 µs | typical | fast range, 100 µA | 32.38 µs (window not settled: replica -2.27 %, VDD -0.7 mV between halves) | missed | extracted comp and replica | `regulate/typical_eco_0_iload_0.0001` |
| relock_enable_stretch (stretch) | <= 10 µs | typical | economy, 100 µA | 49.56 µs (window not settled: replica -5.75 %, VDD -2.4 mV between halves) | missed | extracted comp and replica | `regulate/typical_eco_1_iload_0.0001` |
| relock_enable_stretch (stretch) | <= 10 µs | slow | fast range, 100 µA | none (0 edges between 6e-06 and 9e-06 s, 3 needed) | no figure | extracted comp and replica | `regulate/slow_eco_0_iload_0.0001` |
| relock_enable_stretch (stretch) | <= 10 µs | slow | economy, 100 µA | none (0 edges between 6e-06 and 9e-06 s, 3 needed) | no figure | extracted comp and replica | `regulate/slow_eco_1_iload_0.0001` |
| relock_enable_stretch (stretch) | <= 10 µs | fast | fast range, 100 µA | none (no figure printed) | no figure | extracted comp and replica | `regulate/fast_eco_0_iload_0.0001` |
| relock_enable_stretch (stretch) | <= 10 µs | fast | economy, 100 µA | none (2 edges between 3.38773e-06 and 5.0816e-06 s, 3 needed) | no figure | extracted comp and replica | `regulate/fast_eco_1_iload_0.0001` |
| relock_range_stretch (stretch) | <= 10 µs | typical |  | 12.58 µs | missed | extracted comp and replica | `relock/typical` |
| relock_range_stretch (stretch) | <= 10 µs | slow |  | none (window 4.0 to 12.0 us not settled: replica +50.78 %, VDD +16.6 mV between halves) | no figure | extracted comp and replica | `relock/slow` |
| relock_range_stretch (stretch) | <= 10 µs | fast |  | none (window 4.0 to 12.0 us not settled: replica -38.74 %, VDD -28.5 mV between halves) | no figure | extracted comp and replica | `relock/fast` |
| ripple | <= 60 mV | typical | fast range, 200 µA | 33.61 mV | met | extracted comp and replica | `regulate/typical_eco_0_iload_0.0002` |
| ripple | <= 60 mV | slow | fast range, 200 µA | 13.59 mV | met | extracted comp and replica | `regulate/slow_eco_0_iload_0.0002` |
| ripple | <= 60 mV | fast | fast range, 200 µA | none (window 5.0 to 10.0 us not settled: replica +52.36 %, VDD +24.6 mV between halves) | no figure | extracted comp and replica | `regulate/fast_eco_0_iload_0.0002` |
| efficiency | >= 30 % | typical | fast range, 100 µA | +31.44 % (window not settled: replica -2.27 %, VDD -0.7 mV between halves) | met | extracted comp and replica | `regulate/typical_eco_0_iload_0.0001` |
| efficiency | >= 30 % | slow | fast range, 100 µA | none (0 edges between 6e-06 and 9e-06 s, 3 needed) | no figure | extracted comp and replica | `regulate/slow_eco_0_iload_0.0001` |
| efficiency | >= 30 % | fast | fast range, 100 µA | +14.51 % (window not settled: replica +57.93 %, VDD +41.9 mV between halves; no wake time: still outside the band at the end of the run) | missed | extracted comp and replica | `regulate/fast_eco_0_iload_0.0001` |
| efficiency_stretch (stretch) | >= 40 % | typical | fast range, 100 µA | +31.44 % (window not settled: replica -2.27 %, VDD -0.7 mV between halves) | missed | extracted comp and replica | `regulate/typical_eco_0_iload_0.0001` |
| idle_current | <= 12 µA | typical | economy, 0 µA | 27.43 µA | missed | extracted comp and replica | `regulate/typical_eco_1_iload_0` |
| shutdown_current | <= 200 nA | fast |  | 54.56 nA | met | extracted comp and replica | `shutdown/fast` |
| load_step | <= 25 µs | typical |  | none (0 edges between 8e-06 and 1.2e-05 s, 3 needed) | no figure | extracted comp and replica | `loadstep/typical` |
| load_step | <= 25 µs | slow |  | none (TRAN:  Timestep too small; time = 3.98775e-06, timestep = 6.25e-21: trouble with node "en") | no figure | extracted comp and replica | `loadstep/slow` |
| load_step | <= 25 µs | fast |  | none (4 load steps, one expected) | no figure | extracted comp and replica | `loadstep/fast` |
| headroom | <= 500 mV | slow | fast range, 0 µA | 511 mV (window not settled: replica +8.27 %, VDD +3.5 mV between halves) | missed | extracted comp and replica | `regulate/slow_eco_0_iload_0` |
| headroom | <= 500 mV | slow | fast range, 100 µA | none (0 edges between 6e-06 and 9e-06 s, 3 needed) | no figure | extracted comp and replica | `regulate/slow_eco_0_iload_0.0001` |
| headroom | <= 500 mV | slow | fast range, 200 µA | 482.9 mV | met | extracted comp and replica | `regulate/slow_eco_0_iload_0.0002` |
| converter_drive | >= 500 mV | typical | VEX 2.9 V | 518.8 mV | met | schematic | `convout/typical_vdd_2.9` |
| converter_drive | >= 500 mV | slow | VEX 2.9 V | 524 mV | met | schematic | `convout/slow_vdd_2.9` |
| converter_drive | >= 500 mV | fast | VEX 2.9 V | 512.2 mV | met | schematic | `convout/fast_vdd_2.9` |
| vco_reach | >= 10 MHz | typical |  | 17.44 MHz | met | schematic | `vcof/typical` |
| vco_reach | >= 10 MHz | slow |  | 17.55 MHz | met | schematic | `vcof/slow` |
| vco_reach | >= 10 MHz | fast |  | 16.42 MHz | met | schematic | `vcof/fast` |
| model_agreement | <= 15 mV | typical |  | 1.668 mV | met | model, loop run extracted comp and replica | `model/typical` |
| model_agreement | <= 15 mV | slow |  | 0.325 mV | met | model, loop run extracted comp and replica | `model/slow` |
| model_agreement | <= 15 mV | fast |  | 3.106 mV | met | model, loop run extracted comp and replica | `model/fast` |
| loop_stability | >= 45 ° | typical |  | none (no figure printed) | no figure | model, loop run extracted comp and replica | `model/typical` |
| loop_stability | >= 45 ° | slow |  | none (no figure printed) | no figure | model, loop run extracted comp and replica | `model/slow` |
| loop_stability | >= 45 ° | fast |  | none (no figure printed) | no figure | model, loop run extracted comp and replica | `model/fast` |

Rows of signoff/savro.toml that are not met, with their reason from signoff/pending:

| row | pending reason |
|---|---|
| lock_error | not met: typical locks in both ranges at 100 uA (+0.2% fast range, +3.9% economy) and at 200 uA in the fast range (+1.5%), but economy at 200 uA rings with a 10 us period (+12.2% between the halves of its 16 us run's last 8 us; the model gives economy 30 to 41 deg of margin at typical, economy_ringing); the no-load runs race (no light-load mode, K4) and stop once VDD is 60 mV above lock (+97% to +333% where a figure came out); at slow the 12 us wakes end before the ring runs (replica_start), the fast range at 200 uA reads +12.3% after 10 us: its window passes the settling check, but the waveform shows VDD still falling from 488 mV at 2 us to 482.3 mV at 9 us with VP still rising, a drift slower than a 5 us window sees (the model's crossover there is 22 kHz) and economy at 200 uA has not settled; at the fast corner the loop limit-cycles (one converter cycle is too large a packet, K3, and the model's margin is 20 to 43 deg): +458% at 100 uA in the fast range, and the other runs end unsettled or stopped (CI run of cd612fa) |
| relock_enable | not met: the typical wakes take 32.4 us (fast range) and 49.6 us (economy); the slow and fast wakes are cut at 12 us and end before they lock (CI run of cd612fa). The VCO's first edge comes about 4 us after EN (T6), the comparator settles about 8 us after EN (comp_start), the ring starts late at slow (replica_start), and no soft start is built (K5). The model, whose comparator and VCO start at once, wakes in 18.3 to 49.0 us at 100 uA and in 59.8 us at fast in economy (make records, with the comparator's dead time that the cycle model holds since the seventh cut, block data of the CI run of 2bdd9ca) |
| relock_range | not met: 12.6 us at typical (+0.2% after); at slow and fast the runs are cut at 12 us, because the model's 33 kHz crossover (slow) and 28 deg margin (fast) do not let them relock within a run that CI can afford, and their windows have not settled (replica +50.8% and -38.7% between the halves of the last 8 us; CI run of cd612fa) |
| ripple | not met: 34 mV at typical and 14 mV at slow (a window that passed its settling check at +12.3% lock error); at fast the 10 us run at 200 uA has not settled (replica +52.4%, VDD +24.6 mV between the halves), the limit cycle of K3 (CI run of cd612fa) |
| efficiency | not met: 31.4% at typical and 14.5% at fast, where the replica races after the wake; no figure at slow (the 12 us wake ends before the ring runs). At the fast corner the block benches sum to about 16 uA of overhead against the 8.3 uA that 30% leaves, mostly gate drive (DR13), and ls with scclk take 3.1 uA against their 1.5 uA budget (CI run of cd612fa) |
| idle_current | not met: 27.4 uA; the typical no-load economy run races (no light-load mode, K4) and stops 2.5 us in, once VDD is 60 mV above lock. The model finds no operating point at 0 uA: the converter at the VCO's lowest rate delivers 42 uA at typical in economy (CI run of cd612fa) |
| load_step | not met: at typical the rail collapses after the 20 to 200 uA step, because at 20 uA the VCO sits near its clamp and the loop cannot speed the converter up before the replica stops (review P5), so the final window holds no replica edge; at fast the load itself collapses below 0.1 V, and at slow the solver stops at the step (loadstep_stop; CI run of cd612fa) |
| headroom | not met: at slow the 100 uA wake ends before the ring runs (12 us) and gives no figure; the 200 uA run reads 482.9 mV at +12.3% lock error and the no-load run races to 511 mV (CI run of cd612fa); the model puts the fast range's lock at 479.8 mV |
| loop_stability | not met: at 0 uA neither range has an operating point at any corner, because the converter at the VCO's lowest measured rate delivers 13 to 82 uA into the rail (no light-load mode, K4), so the margin at the worst load is not defined and pm_deg is not printed. Where the loop locks, the comparator's own lag (0.3 to 0.6 us dead time, 0.9 to 1.2 us time constant) leaves 29.9 deg at typical and 20.2 deg at fast (both economy, 100 uA) and 52.0 deg at slow (pm_locked_deg, CI run of cd612fa). On the model, the plan of the seventh cut (five sections, clamp at 0.1 MHz, the bleed, Rz x0.85 and CP x5) locks at every load and gives at least 50.7 deg at every load, range and corner (make plan, block data of the CI run of 2bdd9ca), but none of it is in the loop yet |

signoff/comp.toml

| row | limit | corner | condition | figure | verdict | from | run |
|---|---|---|---|---|---|---|---|
| balance | -10 to 10 % | typical |  | +0.42 % | met | extracted comp | `balance/typical` |

signoff/replica.toml

| row | limit | corner | condition | figure | verdict | from | run |
|---|---|---|---|---|---|---|---|
| reach | <= 500 mV | slow |  | 478.9 mV | met | extracted replica | `ring/slow` |

### Reference R·C

| corner | R | C | 1/(R·C), fast range | against 16 MHz | run |
|---|---|---|---|---|---|
| typical | 1246 kΩ | 50.87 fF | 15.78 MHz | -1.4 % | `regulate/typical_eco_0_iload_0` |
| slow | 1364 kΩ | 55.84 fF | 13.13 MHz | -17.9 % | `regulate/slow_eco_0_iload_0` |
| fast | 1130 kΩ | 45.87 fF | 19.29 MHz | +20.6 % | `regulate/fast_eco_0_iload_0` |

Over the 30 mismatch samples of balance at typical:

| quantity | mean | sigma | range about the mean |
|---|---|---|---|
| R (kΩ) | 1246 | 0.05 % | -0.12 to +0.13 % |
| C (fF) | 50.9 | 0.18 % | -0.28 to +0.41 % |
| 1/(R·C), fast range (MHz) | 15.77 | 0.20 % | -0.35 to +0.40 % |
<!-- end of datasheet tables -->

## Spread of the reference

The lock point follows the drawn R·C, so the absolute frequency of the domain moves with the kit's rppd and
cap_cmim corners. The table "Reference R·C" above gives the values that the reference copies in the loop decks
measured at each corner, and the spread over the 30 mismatch samples of the balance bench. These figures are
reported and not bound by any row. The corner spread is far larger than the ±6 % lock error, so a domain whose
timing needs an absolute frequency must allow for it until the trimmed reference of later work is in.

## Plots

The plots are drawn by `make plots BUILD=... RUN=...` (savro/plots.py) from the same run as the tables. Points
that gave no figure are left out, and the legend names them.

![VDD against load](vdd_load.png)

![Lock error against load](lock_error_load.png)

The lock error axis is linear within ±10 % and logarithmic beyond, so the racing no-load runs fit on it. The
dotted lines are the ±6 % limits.

![Efficiency against load](efficiency_load.png)

![Wake, fast range](wake_fast.png)

![Wake, economy](wake_economy.png)

The replica frequency is shown for each of its cycles and averaged over four converter cycles, which is the
average that the relock figures use.

The ring frequency against VDD and the VCO frequency against VP at the three corners come from the model bench's
block decks (model, schematic VCO and converter, extracted replica).

![Ring frequency against VDD](model_ring.png)

![VCO frequency against VP](model_vco.png)

The model's VDD ripple spectrum at 200 µA, fast range, comes from `make records` (savro/records.py).

![Ripple spectrum](model_ripple.png)

The drawn comparator and replica are pictured below (layout/picture.py).

![Comparator layout](comp_layout.png)

![Replica layout](replica_layout.png)

## Lock jitter

The lock jitter is an estimate, not a simulated figure. ngspice has no periodic noise analysis and its devices
are silent in transient, so the estimate comes from `.noise` of the extracted comparator held at its balance
point (design bench comp_noise), with the switched capacitor's kT/C noise added by hand, integrated over a
70 kHz loop bandwidth (the model's crossover lies between 50 and 100 kHz).

| corner | rms replica frequency deviation (ppm, estimate) | rms period jitter (ps, estimate) |
|---|---|---|
| typical | 498 | 31.5 |
| slow | 479 | 36.5 |
| fast | 493 | 25.5 |

The output mirrors and the current limiter give most of it. The replica ring's own device noise, the converter
ripple and the noise of VEX are not included, and the ripple is by far the larger effect on the domain's clock.

## What was not run

- The loop's phase margin at 0 µA, where the model finds no operating point in either range (no light-load mode
  yet), and the model's comparison with the transistors at the fast corner, where their loop limit-cycles.
- Wakes to lock at the slow and fast corners (cut at 12 µs), the change from the fast range to economy, and the
  load step at every corner as a figure.
- Mismatch in the loop. The 30 mismatch samples cover the comparator's balance and the reference devices at
  typical only.
- Cell voltages and temperatures between the corners, and the crossings with the present front chain.
