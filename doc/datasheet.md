# SAVRO datasheet

SAVRO is an on-chip supply for a near-threshold logic domain in IHP SG13G2. A 5:1 series-parallel
switched-capacitor converter steps a 2.9 to 3.3 V lithium cell (VEX) down to a rail VDD of about 0.3 to 0.5 V.
The rail is not regulated to a voltage. A loop moves the converter's clock until a three-stage NAND2 replica ring
on VDD runs at f_ref = 1/(R·C) of an on-chip rppd and cap_cmim reference, so the domain gets the lowest voltage
at which its gates reach that speed at the present process, cell voltage and temperature. The domain should
therefore be timed against f_ref, not against a rail voltage. The lock error is an average over many replica
cycles, and the converter's ripple moves single replica cycles, and with them the domain's gates, far beyond ±6 %
of f_ref at lock (in the CI run of c80e4aa, schematic loop with extracted comp and replica, typical, fast range,
100 µA, the single cycles of the wake's last 8 µs run from 10.6 to 22.4 MHz, −33 % to +42 % of f_ref, as traced
in light grey on the fast-range wake plot under Plots), so the domain must meet timing at the ripple's low point,
not at f_ref alone. The lock error is untrimmed and is taken against the R·C of the drawn reference
at the same corner.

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
100 to 200 µA while SAVRO is enabled, which is the range in which the typical corner locks in the fast range.

## Loop dynamics

The model (savro/model.py), fitted at each corner to block simulations, gives the loop's phase margin where it
locks. The comparator's own response to a rate step, a dead time of 0.3 to 0.6 µs and a lag of about 1 µs,
takes 25 to 35 degrees at the 50 to 85 kHz crossover.

| corner | fast range, 100 / 200 µA | economy, 100 / 200 µA |
|---|---|---|
| typical | 48 / 67 deg | 29 / 41 deg |
| slow | 93 / 103 deg | 52 / 76 deg |
| fast | 27 / 42 deg | 20 / 33 deg |

These are model figures from the CI run of c80e4aa. Where the margin is near 30 degrees or below, the transistor
loop rings (economy at typical) or limit-cycles (the fast corner). At 0 µA there is no operating point in either
range, so the margin there is not defined.

## Start-up

Before EN rises the rail may be at any level down to 0 V. After EN rises the VCO gives its first edge within
about 4 µs at typical and the comparator settles about 8 µs after EN. The replica is held in a defined state
until VDD can run it. No soft start is built yet, so at typical in the fast range the rail overshoots its lock
point by about 85 mV before the loop pulls it back (see the wake plots). At typical the replica is within ±5 % of
f_ref 32 µs after EN in the fast range, which misses the 25 µs of the specification. The domain must not rely on
its clock until that time. In economy the typical wake of the CI run of c80e4aa peaks at 439 mV 12.4 µs
after EN and falls to 193 mV 24.4 µs after EN, where the replica stops for a while, and at the end of its
60 µs run still rings about its lock (+11.5 %, VDD 331 mV), so it gives no time; the CI run of cd612fa, before this cut's changes to scclk
and ls, read 50 µs with a 110 mV overshoot. At the slow and fast corners the wakes are cut at 8 µs in CI and
give no figure.

EN may be tied to VEX, or driven from logic in the domain, while the cell comes up. CP returns to VEX, so P
rises with VEX and the VCO starts from its slow end, as from the preset. With EN tied to VEX through 1 kΩ, VEX
rising in 1 µs, the fast range and 100 µA (powerup, schematic loop with extracted comp and replica), the typical
start of the CI run of c80e4aa stops the solver at 31.9 µs with the rail at 395 mV, near its lock point, and
gives no figure. The CI run of e7c6cf6, whose comp differed only in a Metal5 sheet (under 2 fF between supply
nets), was within ±5 % of f_ref 35.6 µs after VEX began to rise and locked at +0.16 % over the last 8 µs of a
48 µs run. The CI runs at slow and fast are cut at 12 µs and give no figure. 60 µs runs of the
same circuit before CI were within ±5 % after 44.4 µs at slow (+2.2 %, settled) and 37.8 µs at fast, where the
loop then limit-cycles about its lock as the fast corner's wakes do (+4.9 % over 52 to 60 µs, not settled). A rail
driven above the lock point cannot hold the loop there: scclk's phases stay whole at any replica rate, so the
comparator reads a racing replica as fast and slows the VCO (design bench front_race, schematic).

## Range change

ECO can change while the supply runs. The loop then relocks. From economy to the fast range at 100 µA the
replica is back within ±5 % 10.8 µs after the switch at typical. At the slow and fast corners the runs end
6 µs after the switch, before the loop has settled, because the model shows that they cannot settle within a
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
Figures of `CI run of caa266d`. A figure that signoff judged comes from its values.csv; a run in a row that signoff could not judge whole gives the figure it printed in its own log. "from" names what the run simulated.

signoff/savro.toml

| row | limit | corner | condition | figure | verdict | from | run |
|---|---|---|---|---|---|---|---|
| lock_error | -6 to 6 % | typical | fast range, 0 µA | +97.51 % | missed | extracted comp and replica | `regulate/typical_eco_0_iload_0` |
| lock_error | -6 to 6 % | typical | fast range, 100 µA | +0.36 % (window not settled: replica -2.40 %, VDD -0.8 mV between halves) | met | extracted comp and replica | `regulate/typical_eco_0_iload_0.0001` |
| lock_error | -6 to 6 % | typical | fast range, 200 µA | none (TRAN:  Timestep too small; time = 2.28662e-06, timestep = 6.25e-21: trouble with node "xdut.xctrl.ena") | no figure | extracted comp and replica | `regulate/typical_eco_0_iload_0.0002` |
| lock_error | -6 to 6 % | typical | economy, 0 µA | +158.35 % | missed | extracted comp and replica | `regulate/typical_eco_1_iload_0` |
| lock_error | -6 to 6 % | typical | economy, 100 µA | +11.50 % (window not settled: replica +3.75 %, VDD +0.8 mV between halves; no wake time: still outside the band at the end of the run) | missed | extracted comp and replica | `regulate/typical_eco_1_iload_0.0001` |
| lock_error | -6 to 6 % | typical | economy, 200 µA | none (window 8.0 to 16.0 us not settled: replica +8.83 %, VDD +3.8 mV between halves) | no figure | extracted comp and replica | `regulate/typical_eco_1_iload_0.0002` |
| lock_error | -6 to 6 % | slow | fast range, 0 µA | +81.37 % (window not settled: replica +13.85 %, VDD +5.7 mV between halves) | missed | extracted comp and replica | `regulate/slow_eco_0_iload_0` |
| lock_error | -6 to 6 % | slow | fast range, 100 µA | none (0 edges between 4e-06 and 6e-06 s, 3 needed) | no figure | extracted comp and replica | `regulate/slow_eco_0_iload_0.0001` |
| lock_error | -6 to 6 % | slow | fast range, 200 µA | +12.34 % | missed | extracted comp and replica | `regulate/slow_eco_0_iload_0.0002` |
| lock_error | -6 to 6 % | slow | economy, 0 µA | +241.88 % (window not settled: replica +32.59 %, VDD +10.0 mV between halves) | missed | extracted comp and replica | `regulate/slow_eco_1_iload_0` |
| lock_error | -6 to 6 % | slow | economy, 100 µA | none (0 edges between 4e-06 and 6e-06 s, 3 needed) | no figure | extracted comp and replica | `regulate/slow_eco_1_iload_0.0001` |
| lock_error | -6 to 6 % | slow | economy, 200 µA | none (TRAN:  Timestep too small; time = 8.2238e-06, timestep = 6.25e-21: trouble with node "en") | no figure | extracted comp and replica | `regulate/slow_eco_1_iload_0.0002` |
| lock_error | -6 to 6 % | fast | fast range, 0 µA | +157.98 % (window not settled: replica -2.62 %, VDD -1.5 mV between halves) | missed | extracted comp and replica | `regulate/fast_eco_0_iload_0` |
| lock_error | -6 to 6 % | fast | fast range, 100 µA | +96.62 % (window not settled: replica +571.50 %, VDD +138.2 mV between halves; no wake time: still outside the band at the end of the run) | missed | extracted comp and replica | `regulate/fast_eco_0_iload_0.0001` |
| lock_error | -6 to 6 % | fast | fast range, 200 µA | none (window 5.0 to 10.0 us not settled: replica +52.38 %, VDD +24.7 mV between halves) | no figure | extracted comp and replica | `regulate/fast_eco_0_iload_0.0002` |
| lock_error | -6 to 6 % | fast | economy, 0 µA | none (1 edges between 4.96932e-07 and 7.45398e-07 s, 3 needed) | no figure | extracted comp and replica | `regulate/fast_eco_1_iload_0` |
| lock_error | -6 to 6 % | fast | economy, 100 µA | none (2 edges between 3.38832e-06 and 5.08248e-06 s, 3 needed) | no figure | extracted comp and replica | `regulate/fast_eco_1_iload_0.0001` |
| lock_error | -6 to 6 % | fast | economy, 200 µA | none (window 5.0 to 10.0 us not settled: replica +20.49 %, VDD +10.6 mV between halves) | no figure | extracted comp and replica | `regulate/fast_eco_1_iload_0.0002` |
| lock_error_typical | -6 to 6 % | typical | fast range, 100 µA | +0.36 % (window not settled: replica -2.40 %, VDD -0.8 mV between halves) | met | extracted comp and replica | `regulate/typical_eco_0_iload_0.0001` |
| lock_error_typical | -6 to 6 % | typical | economy, 100 µA | +11.50 % (window not settled: replica +3.75 %, VDD +0.8 mV between halves; no wake time: still outside the band at the end of the run) | missed | extracted comp and replica | `regulate/typical_eco_1_iload_0.0001` |
| balance | -10 to 10 % | typical | mismatch | -6.53 % (worst of 30 samples, -6.53 % to +2.89 %) | met | extracted comp | `balance/typical_sample_18` |
| relock_enable | <= 25 µs | typical | fast range, 100 µA | 32.36 µs (window not settled: replica -2.40 %, VDD -0.8 mV between halves) | missed | extracted comp and replica | `regulate/typical_eco_0_iload_0.0001` |
| relock_enable | <= 25 µs | typical | economy, 100 µA | none (no figure printed) | no figure | extracted comp and replica | `regulate/typical_eco_1_iload_0.0001` |
| relock_enable | <= 25 µs | slow | fast range, 100 µA | none (0 edges between 4e-06 and 6e-06 s, 3 needed) | no figure | extracted comp and replica | `regulate/slow_eco_0_iload_0.0001` |
| relock_enable | <= 25 µs | slow | economy, 100 µA | none (0 edges between 4e-06 and 6e-06 s, 3 needed) | no figure | extracted comp and replica | `regulate/slow_eco_1_iload_0.0001` |
| relock_enable | <= 25 µs | fast | fast range, 100 µA | none (no figure printed) | no figure | extracted comp and replica | `regulate/fast_eco_0_iload_0.0001` |
| relock_enable | <= 25 µs | fast | economy, 100 µA | none (2 edges between 3.38832e-06 and 5.08248e-06 s, 3 needed) | no figure | extracted comp and replica | `regulate/fast_eco_1_iload_0.0001` |
| relock_range | <= 25 µs | typical |  | 10.75 µs | met | extracted comp and replica | `relock/typical` |
| relock_range | <= 25 µs | slow |  | none (window 0.0 to 8.0 us not settled: replica +147.16 %, VDD +31.4 mV between halves) | no figure | extracted comp and replica | `relock/slow` |
| relock_range | <= 25 µs | fast |  | none (window 0.0 to 8.0 us not settled: replica +271.37 %, VDD +82.1 mV between halves) | no figure | extracted comp and replica | `relock/fast` |
| relock_enable_stretch (stretch) | <= 10 µs | typical | fast range, 100 µA | 32.36 µs (window not settled: replica -2.40 %, VDD -0.8 mV between halves) | missed | extracted comp and replica | `regulate/typical_eco_0_iload_0.0001` |
| relock_enable_stretch (stretch) | <= 10 µs | typical | economy, 100 µA | none (no figure printed) | no figure | extracted comp and replica | `regulate/typical_eco_1_iload_0.0001` |
| relock_enable_stretch (stretch) | <= 10 µs | slow | fast range, 100 µA | none (0 edges between 4e-06 and 6e-06 s, 3 needed) | no figure | extracted comp and replica | `regulate/slow_eco_0_iload_0.0001` |
| relock_enable_stretch (stretch) | <= 10 µs | slow | economy, 100 µA | none (0 edges between 4e-06 and 6e-06 s, 3 needed) | no figure | extracted comp and replica | `regulate/slow_eco_1_iload_0.0001` |
| relock_enable_stretch (stretch) | <= 10 µs | fast | fast range, 100 µA | none (no figure printed) | no figure | extracted comp and replica | `regulate/fast_eco_0_iload_0.0001` |
| relock_enable_stretch (stretch) | <= 10 µs | fast | economy, 100 µA | none (2 edges between 3.38832e-06 and 5.08248e-06 s, 3 needed) | no figure | extracted comp and replica | `regulate/fast_eco_1_iload_0.0001` |
| relock_range_stretch (stretch) | <= 10 µs | typical |  | 10.75 µs | missed | extracted comp and replica | `relock/typical` |
| relock_range_stretch (stretch) | <= 10 µs | slow |  | none (window 0.0 to 8.0 us not settled: replica +147.16 %, VDD +31.4 mV between halves) | no figure | extracted comp and replica | `relock/slow` |
| relock_range_stretch (stretch) | <= 10 µs | fast |  | none (window 0.0 to 8.0 us not settled: replica +271.37 %, VDD +82.1 mV between halves) | no figure | extracted comp and replica | `relock/fast` |
| ripple | <= 60 mV | typical | fast range, 200 µA | none (TRAN:  Timestep too small; time = 2.28662e-06, timestep = 6.25e-21: trouble with node "xdut.xctrl.ena") | no figure | extracted comp and replica | `regulate/typical_eco_0_iload_0.0002` |
| ripple | <= 60 mV | slow | fast range, 200 µA | 13.6 mV | met | extracted comp and replica | `regulate/slow_eco_0_iload_0.0002` |
| ripple | <= 60 mV | fast | fast range, 200 µA | none (window 5.0 to 10.0 us not settled: replica +52.38 %, VDD +24.7 mV between halves) | no figure | extracted comp and replica | `regulate/fast_eco_0_iload_0.0002` |
| efficiency | >= 30 % | typical | fast range, 100 µA | +31.18 % (window not settled: replica -2.40 %, VDD -0.8 mV between halves) | met | extracted comp and replica | `regulate/typical_eco_0_iload_0.0001` |
| efficiency | >= 30 % | slow | fast range, 100 µA | none (0 edges between 4e-06 and 6e-06 s, 3 needed) | no figure | extracted comp and replica | `regulate/slow_eco_0_iload_0.0001` |
| efficiency | >= 30 % | fast | fast range, 100 µA | +9.88 % (window not settled: replica +571.50 %, VDD +138.2 mV between halves; no wake time: still outside the band at the end of the run) | missed | extracted comp and replica | `regulate/fast_eco_0_iload_0.0001` |
| efficiency_stretch (stretch) | >= 40 % | typical | fast range, 100 µA | +31.18 % (window not settled: replica -2.40 %, VDD -0.8 mV between halves) | missed | extracted comp and replica | `regulate/typical_eco_0_iload_0.0001` |
| idle_current | <= 12 µA | typical | economy, 0 µA | 27.69 µA | missed | extracted comp and replica | `regulate/typical_eco_1_iload_0` |
| shutdown_current | <= 200 nA | fast |  | 57.1 nA | met | extracted comp and replica | `shutdown/fast` |
| load_step | <= 25 µs | typical |  | none (window 0.0 to 8.0 us not settled: replica -55.09 %, VDD -113.5 mV between halves) | no figure | extracted comp and replica | `loadstep/typical` |
| load_step | <= 25 µs | slow |  | none (window 0.0 to 8.0 us not settled: replica -82.37 %, VDD -114.9 mV between halves) | no figure | extracted comp and replica | `loadstep/slow` |
| load_step | <= 25 µs | fast |  | none (window 0.0 to 8.0 us not settled: replica -55.41 %, VDD -116.4 mV between halves) | no figure | extracted comp and replica | `loadstep/fast` |
| headroom | <= 500 mV | slow | fast range, 0 µA | 502 mV (window not settled: replica +13.85 %, VDD +5.7 mV between halves) | missed | extracted comp and replica | `regulate/slow_eco_0_iload_0` |
| headroom | <= 500 mV | slow | fast range, 100 µA | none (0 edges between 4e-06 and 6e-06 s, 3 needed) | no figure | extracted comp and replica | `regulate/slow_eco_0_iload_0.0001` |
| headroom | <= 500 mV | slow | fast range, 200 µA | 482.9 mV | met | extracted comp and replica | `regulate/slow_eco_0_iload_0.0002` |
| converter_drive | >= 500 mV | typical | VEX 2.9 V | 518.8 mV | met | schematic | `convout/typical_vdd_2.9` |
| converter_drive | >= 500 mV | slow | VEX 2.9 V | 524 mV | met | schematic | `convout/slow_vdd_2.9` |
| converter_drive | >= 500 mV | fast | VEX 2.9 V | 512.2 mV | met | schematic | `convout/fast_vdd_2.9` |
| vco_reach | >= 10 MHz | typical |  | 17.44 MHz | met | schematic | `vcof/typical` |
| vco_reach | >= 10 MHz | slow |  | 17.55 MHz | met | schematic | `vcof/slow` |
| vco_reach | >= 10 MHz | fast |  | 16.42 MHz | met | schematic | `vcof/fast` |
| model_agreement | <= 15 mV | typical |  | 1.744 mV | met | model, loop run extracted comp and replica | `model/typical` |
| model_agreement | <= 15 mV | slow |  | 0.8874 mV | met | model, loop run extracted comp and replica | `model/slow` |
| model_agreement | <= 15 mV | fast |  | 3.508 mV | met | model, loop run extracted comp and replica | `model/fast` |
| loop_stability | >= 45 ° | typical |  | none (no figure printed) | no figure | model, loop run extracted comp and replica | `model/typical` |
| loop_stability | >= 45 ° | slow |  | none (no figure printed) | no figure | model, loop run extracted comp and replica | `model/slow` |
| loop_stability | >= 45 ° | fast |  | none (no figure printed) | no figure | model, loop run extracted comp and replica | `model/fast` |
| lock_error_powerup | -6 to 6 % | typical |  | none (TRAN:  Timestep too small; time = 3.18512e-05, timestep = 6.25e-21: trouble with node "vex") | no figure | extracted comp and replica | `powerup/typical` |
| lock_error_powerup | -6 to 6 % | slow |  | none (post powerup: 0 edges between 6e-06 and 9e-06 s, 3 needed) | no figure | extracted comp and replica | `powerup/slow` |
| lock_error_powerup | -6 to 6 % | fast |  | none (post powerup: 2 edges between 6e-06 and 9e-06 s, 3 needed) | no figure | extracted comp and replica | `powerup/fast` |

Rows of signoff/savro.toml that are not met, with their reason from signoff/pending:

| row | pending reason |
|---|---|
| lock_error | not met: at typical the fast range locks at 100 uA (+0.36 %), but the 200 uA run stops the solver at 2.29 us (model_loop_stop), the economy wake rings and ends its 60 us at +11.5 % (see lock_error_typical), and economy at 200 uA rings (+8.8 % between the halves of its 16 us run's last 8 us; the model gives economy 29 to 41 deg of margin at typical, economy_ringing); the no-load runs race (no light-load mode, K4) and stop once VDD is 60 mV above lock (+97 % and +158 %); at slow the 8 us wakes end before the ring runs (replica_start), the fast range at 200 uA reads +12.3 % after 10 us, a window that passes the settling check while VDD still drifts slower than a 5 us window sees (the model's crossover there is 22 kHz), economy at 200 uA stops the solver at 8.22 us (model_loop_stop), and the no-load runs race (+81 % and +242 %); at the fast corner the loop limit-cycles (one converter cycle is too large a packet, K3, and the model's margin is 20 to 43 deg): +96.6 % at 100 uA in the fast range, and the other runs end unsettled or without a ring edge (CI run of c80e4aa) |
| lock_error_typical | not met: the fast range at 100 uA locks (+0.36 %), but the economy wake rings about its lock and ends its 60 us at +11.5 %, outside the band, with VDD at 331 mV (CI run of c80e4aa): VDD peaks at 439 mV 12.4 us after EN (the replica at +646 % over 11 to 15 us after EN), then falls to 193 mV 24.4 us after EN, where the ring stops for a while, and over the last 20 us the replica's 4 us averages still swing from -3 % to +19 %, as the model's 29 deg of margin for economy at typical leads one to expect (economy_ringing). In the CI run of e7c6cf6, whose comp differed only in a Metal5 sheet 0.25 um wider (under 2 fF between supply nets), the same wake stopped the solver at 11.6 us in ls (model_loop_stop). Four sizings of the input latch were run (pull-down stacks of 1, 2 and 3 um, and 2 um with 2 um pull-ups) and two gatings of the inputs: each one stopped a typical wake (economy at 30.7, 11.6 and 35.9 us, or the fast range at 35.9 us) or failed balance. A fifth try, each side's hold on an input device of its own, ran the economy wake through at +9.18 % (a window whose halves differ by 4.31 %) but lost model_agreement at slow and the typical relock's settling (CI run of 0706cca), and was not kept. The economy figure met before this cut (+3.89 %) came from a window whose halves differed by 5.75 %. The long run of lock_error_eco_change shows economy at typical also settling at +11.40 % with the divider losing ring cycles under the ripple (eco_change, div_ripple), so part of what the shorter runs read as ringing may be the loop moving between that state and one near +2 %; more phase margin alone would not remove it |
| relock_enable | not met: the typical fast-range wake takes 32.4 us and the economy wake is still outside the band at the end of its 60 us run (lock_error_typical); the slow and fast wakes are cut at 8 us and end before they lock (CI run of c80e4aa). The VCO's first edge comes about 4 us after EN (T6), the comparator settles about 8 us after EN (comp_start), the ring starts late at slow (replica_start), and no soft start is built (K5). The model, whose comparator and VCO start at once, wakes in 18.3 to 49.0 us at 100 uA and in 59.8 us at fast in economy (make records, with the comparator's dead time that the cycle model holds since the seventh cut, block data of the CI run of 2bdd9ca) |
| relock_range | not met: 10.8 us at typical (-0.2 % after); at slow and fast the 8 us runs end unsettled (replica +147 % and +271 %, VDD +31 and +82 mV between the halves, CI run of c80e4aa; in the CI run of e7c6cf6 they stopped the solver at 7.84 and 3.39 us, model_loop_stop). They are cut at 8 us because the model's 33 kHz crossover (slow) and 28 deg margin (fast) do not let them relock within a run that CI can afford |
| ripple | not met: 13.6 mV at slow (a window that passed its settling check at +12.3 % lock error); at typical the 200 uA run stops the solver at 2.29 us (model_loop_stop), where the CI run of cd612fa read 34 mV; at fast the 10 us run at 200 uA has not settled (replica +52.4 %, VDD +24.7 mV between the halves), the limit cycle of K3 (CI run of c80e4aa) |
| efficiency | not met: 31.2 % at typical and 9.9 % at fast, where the replica races after the wake; no figure at slow (the 8 us wake ends before the ring runs). At the fast corner the block benches sum to about 16 uA of overhead against the 8.3 uA that 30 % leaves, mostly gate drive (DR13), and ls with scclk took 3.1 uA against their 1.5 uA budget in the CI run of cd612fa, before scclk's turn latch (CI run of e7c6cf6) |
| idle_current | not met: 27.7 uA; the typical no-load economy run races (no light-load mode, K4) and stops 2.5 us in, once VDD is 60 mV above lock. The model finds no operating point at 0 uA: the converter at the VCO's lowest rate delivers 42 uA at typical in economy (CI run of e7c6cf6) |
| load_step | not met: at typical the rail collapses after the 20 to 200 uA step, because at 20 uA the VCO sits near its clamp and the loop cannot speed the converter up before the replica stops (review P5), so the 8 us window has not settled (replica -55 %, VDD -114 mV between its halves); at slow and fast the rail falls the same way (-82 % and -55 %; CI run of c80e4aa) |
| headroom | not met: at slow the 100 uA wake ends before the ring runs (8 us) and gives no figure; the 200 uA run reads 482.9 mV at +12.3 % lock error and the no-load run races to 502 mV (CI run of e7c6cf6); the model puts the fast range's lock at 479.9 mV |
| loop_stability | not met: at 0 uA neither range has an operating point at any corner, because the converter at the VCO's lowest measured rate delivers 13 to 82 uA into the rail (no light-load mode, K4), so the margin at the worst load is not defined and pm_deg is not printed. Where the loop locks, the comparator's own lag (0.3 to 0.6 us dead time, 0.9 to 1.2 us time constant) leaves 29.2 deg at typical and 20.3 deg at fast (both economy, 100 uA) and 52.3 deg at slow (pm_locked_deg, CI run of c80e4aa). On the model, the plan of the seventh cut (five sections, clamp at 0.1 MHz, the bleed, Rz x0.85 and CP x5) locks at every load and gives at least 50.7 deg at every load, range and corner (make plan, block data of the CI run of 2bdd9ca), but none of it is in the loop yet |
| lock_error_powerup | not met: the typical start stops the solver at 31.85 us with VDD at 395 mV, near its lock point, and gives no figure (CI run of c80e4aa, model_loop_stop); with the same circuit and comp's Metal5 sheet 0.25 um wider it locked at +0.16 % over the settled window 40 to 48 us (CI run of e7c6cf6). The slow and fast runs are cut at 12 us, before the ring runs at slow and before the loop has settled at fast, and give no figure. 60 us runs of the same circuit before CI locked at slow (+2.22 %, settled) and reached the band at fast after 37.8 us, where the loop then limit-cycles (+4.9 % over 52 to 60 us, not settled, K3); they took 1,610 and 1,564 s of CPU, more than CI can afford. On the model (make powerup) the start is a normal wake from the clamp at every corner |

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
| R (kΩ) | 1246 | 0.07 % | -0.18 to +0.09 % |
| C (fF) | 50.86 | 0.18 % | -0.37 to +0.28 % |
| 1/(R·C), fast range (MHz) | 15.78 | 0.19 % | -0.36 to +0.49 % |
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
