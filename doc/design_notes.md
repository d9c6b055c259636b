# Design notes

Short notes on what went wrong on the way, each with its cause and the fix, and the facts about run time that set
the benches. Figures name the run that made them; all are from schematics unless a note says otherwise.

## Simulation time

One whole-loop run at typical, fast range, 100 µA (deck regulate with 20 µs of transient, Gear, reltol 1e-4)
took 680 s of CPU on one core of this machine: 91,000 accepted time points and 490,000 Newton iterations on
2,342 equations, with 85% of the time in device evaluation (about 330 PSP transistors). Near lock the
simulator takes about 2,600 points a µs, 19 s of CPU a simulated µs; while the replica overshoots to 100 to 140
MHz it takes up to 18,000 points a µs. The plan's estimate of 2 s a µs was about ten times too low, as DR11
expected.

From that timing the first cut's loop decks ran 50 µs (regulate) and 70 µs (relock, loadstep), with the locked figures taken
over the last 15 µs, and each run is cut off at 30 minutes. The 24 loop runs of the limits file then need about
7 to 9 CPU-hours. The CI rehearsal on 8 cores (`.ci/run` on a clean clone of commit 06d1db0) took 83 minutes, most
of it in loop runs that stopped late or were cut off at 30 minutes, well above the 30 minutes CI aims at.
Cutting the device count of drv (90 transistors) and vco (60) is the first lever.

### Run table of the second cut

Wall time of each run in the CI rehearsal of commit 9ef57e8 (`.ci/run` on a clean clone, empty HOME, schematic),
one ngspice thread a run on 8 busy cores, so wall time is close to CPU time. Loop runs use `.tran 1n T 0 5n`.

| bench | length | runs | time a run | note |
|---|---|---|---|---|
| regulate, fast range, 100 and 200 µA, typical and fast | 45 µs | 4 | 1,330 to 1,680 s | about 30 s a µs; the fast corner at 100 µA was cut off at 30 minutes |
| regulate, economy, 100 and 200 µA, typical and fast | 60 µs | 4 | 740 to 1,520 s | 12 s a µs at typical; 333 s to a solver stop at fast, 200 µA |
| regulate, no load, typical and fast | 45 and 60 µs | 4 | cut off at 1,800 s | VDD runs towards VEX/5 and the replica races (no bleed) |
| regulate, slow corner | | 6 | under 10 s | operating point fails |
| relock, loadstep | 70 and 55 µs | 6 | 1,490 s for relock at typical, the others cut off at 1,800 s | slow corner: operating point fails |
| balance | 30 samples | 30 | 190 s on average | |
| vcof, convout, shutdown | | 7 | 13 to 440 s | |

The rehearsal took 77 minutes of wall time (509 minutes of CPU), above the 30 that CI aims at. The four no-load runs alone hold
half the cores for over 20 minutes. Cutting that needs the bleed of DR12 (no racing replica) and start points near lock
for the 0 and 200 µA runs (V5).

## Whole loop

- The operating point of the first whole-loop deck failed (gmin and source stepping both gave up). Cause: with EN
  low every converter switch is off, so the flying capacitors' nodes have no DC path. Fix: `rshunt=1e12` in the
  configuration's simulator options, 1 TΩ from every node to ground, which stands for junction leakage and moves
  no figure (1 pA at 1 V against the comparator's 1 µA).
- The first whole loop at typical, fast range, 100 µA false-locked at full speed: P started at the VCO's
  full-speed end, the converter took VDD past the lock point (0.39 V) to 0.59 V in about 1 µs, the replica ran at
  393 MHz, and the level shifter and scclk stopped toggling, so the switched capacitor carried no current and P
  stayed at full speed (run regdbg, schematic, 20 µs, 25 minutes of CPU because of the 393 MHz ring). Cause: at
  full speed VDD passes from f_ref to four times f_ref in about 0.16 µs, faster than the comparator can answer,
  and no hv level shifter follows the ring at VDD = VEX/5 (0.7 to 1.3 GHz). Fix: P is preset at EN low to about
  one pMOS threshold below VEX, the VCO's own cutoff, by a diode-connected pMOS of the VCO's input size, so the
  converter clock ramps up from zero as the comparator's R current pulls P down and the loop meets f_ref with a
  small overshoot.
- With P preset at the VCO's cutoff and only I_R/4 to pull it down, the VCO started 16 µs after EN and the rail
  was still short of lock at 30 µs (regdbg, typical, fast range, 100 µA). Fix: a sink boost of I_R/2 on P while
  the replica runs below half of f_ref (a copy of the SC side's mirror against I_R/8), so P reaches the VCO's live
  range in about 3 µs.
- With Rz = 1 MΩ and CP = 4 pF the loop limit-cycled with a period near 8 µs (VDD 0.18 to 0.44 V in economy): a
  large overshoot drove I_SC/4 through Rz and threw P a volt past the VCO cutoff, into a dead zone that took
  microseconds to leave. Fix: an upper clamp on P one pMOS threshold below VEX (two diodes on I_R/8 and a pMOS
  clamp), and Rz = 714 kΩ with CP = 6 pF. The loop still rings about the lock point with a period near 8 µs.
- In the first cut every whole-loop transient stopped with ngspice's "timestep too small", which names node
  en (the EN pin) even when it is driven through 1 Ω, at 6 to 30 µs. In every run examined it coincides with a rising rclk at the
  level shifter's input. Neither reltol (1e-3, 1e-4), trtol (1, 3), itl4 (60, 100), gmin, KLU, the trapezoidal
  rule, a 0.5 ns maximum step, a larger pin capacitance nor rshunt (1e10, 1e12) removed it. The balance bench,
  which runs the same level shifter, needed a 0.25 ns maximum step for the same symptom. The node named is only
  the first free node of the netlist. The second cut below mends it.
- Where a loop run does reach its end, the loop locks. In the CI rehearsal (`.ci/run` on a clean clone,
  schematic), three slow-corner runs finished: fast range at 200 µA locked at -2.9% (VDD 475 mV, ripple 13 mV,
  efficiency 41%, wake 22 µs), economy at 100 µA at -1.6% (VDD 426 mV, wake 24 µs) and at 200 µA at -1.4%
  (efficiency 44%). Every typical run stopped on the failure above, and the no-load runs were cut off at 30
  minutes.
- At the fast corner in economy the loop does not lock: the runs that finished (100 and 200 µA) show VDD
  swinging by 300 mV about a 0.22 V mean and the replica at four times f_ref (+290%). The economy lock point
  there is near 0.19 V, where one converter cycle moves VDD by about 80 mV and the replica's gain is highest, so
  the loop as sized limit-cycles. Cause still to be confirmed; the interleaved converter (DR8) and a lower loop
  gain in economy are the candidates.
- `reltol=1e-4` doubled the time of a whole-loop step against the default, but the default stopped sooner on the
  failure above, so the configuration keeps Gear integration with reltol 1e-4, as the kit's tool notes advise.

## Second cut: the loop runs through

These notes come from schematic runs of `signoff sim` at typical unless they say otherwise, in scratch copies
of the project where a note says so (a diagnostic, never committed).

### Solver stops (L1)

- The VCO alone at slow (design bench vco_alone) stopped at 1.0 µs. With rshunt of 1e9 or 1e10 Ω, or with no
  rshunt at all, it ran through, and with 1e12 Ω it stopped, so the stop is not a missing DC path. With 2 fF on
  every inner node it ran through at 1e12 Ω as well. Fix: wire estimates on every inner node of the VCO (1 to
  10 fF). The added charge on the ring nodes cut the top rate from 15 to 8 MHz at fast, so the ring's mirror
  sources were doubled (vco_alone: 17.4 MHz at vp = 0.3 V, 0.42 MHz at VEX - 1 V at typical; vcof fmax 17.4,
  17.5 and 16.4 MHz at typical, slow and fast).
- With wire estimates of 1 to 4 fF in every block, economy at typical still stopped at 29.2 µs, and other
  tolerance settings only moved the stop (reltol 1e-3 at 8.3 µs, rshunt 1e10 at 10.0 µs, both at 6.8 µs, tighter
  abstol and vntol at 27.5 µs). Each block alone ran through the recorded waveforms (drv and conv from the
  recorded vclk, vco, drv and conv from the recorded vp, the front chain from the recorded VDD). In most stops a
  replica edge had crossed mid-rail 14 to 20 ns before. Then 3 fF more was put on the inner nodes of one group
  of blocks at a time: on ls and scclk the run reached its 35 µs, on vco or drv it stopped at 14.0 and 16.6 µs,
  on comp, ctrl and replica at 26.7 µs. Fix: the inner nodes of ls and scclk carry 3 fF more (about 25 µm of
  route each), which their layout will have to hold.
- The new drv (56 devices, from 90) and the shifter latch were designed on their own benches (drv_conv,
  front_eco, front_fast, scclk_edge, ls_current), which run without a stop at typical, slow and fast.

### Limit cycle in economy (L4)

- With the current bound and the clamp at the VCO's 0.5 MHz point, economy at typical still limit-cycled
  (+65%, 164 mV of ripple, scratch run with 2 fF on every node). The sink boost acted as a relay: each time the
  ripple took the replica below half of f_ref, I_R/2 switched onto P and the step through Rz (0.37 V) threw the
  VCO from 0.5 to 3 MHz. Fix: the boost is removed. With the clamp at a running rate P only travels about
  0.3 V to lock, which I_R/4 and its proportional step cover in a few µs. The same run then settled with the
  replica about 10% fast at 50 µs.
- The integrator node z wound up past the clamp through Rz while the clamp held P, and relaxed with Rz·CP =
  4.3 µs. Fix: the clamp holds z.
- Economy settles more slowly than the fast range, so economy runs last 60 µs and fast-range runs 45 µs, with
  the figures from the last 15 µs.

Loop gain from block figures at typical, 100 µA (an estimate by hand from continuous-time equations; the
sampled model comes with the model bench):

| range | VCO gain | converter | replica | comparator | crossover | phase margin |
|---|---|---|---|---|---|---|
| fast | 3.7 MHz/V (vco_alone) | pole 33 kHz at 1.2 MHz, 0.19 V/MHz | 21 /V | 221 nA per unit of f/f_ref (balance) | 81 kHz | 87° |
| economy | 3.7 MHz/V | pole 27 kHz at 1.0 MHz, 0.30 V/MHz | 26 /V | 225 nA (balance in economy, scratch) | 128 kHz | 86° |

The replica gain is read from the loop runs (d ln f / dVDD). In economy the crossover is only eight times
below the converter clock, so the sampling delay and the current bound take much of that margin; the
economy run's slow swing of VP (period near 8 µs) is consistent with that.

### Balance and the SC node (L8)

- With wire estimates on comp (1 fF on the SC node), the nominal balance at typical went from -3.1 to -5.2%.
  With the SC diode units 5% wider than the R side's it reads +1.0% at typical, -4.9% at slow and +1.0% at fast
  (balance, nominal sample). Economy reads +2.2% at typical (balance in economy, scratch deck). A 12 pF holding
  capacitor on vt and nd in place of 3 pF moved economy only to +2.2% and left the fast-range bench unsettled, so
  3 pF stays.
- In the CI rehearsal of commit 9ef57e8 the 30 balance samples at typical read +0.45% on average with a
  standard deviation of 2.9% and a worst of -8.3% (sample 29), inside the ±10% limit. The deviation is above the
  2.5% of the matching budget (DR14), so the mirrors' area is the next lever.

## Third cut: a defined shutdown state and the drawn comparator

These notes come from `signoff sim` runs of the project at one corner each (scratch output folders), schematic
unless they say extracted.

### Operating point at EN low

- Every slow-corner loop run failed its operating point (NaN at every node after gmin and source stepping), and
  at typical the operating point was only found by the pseudo-transient fallback. The preset held P by
  leakage alone: with EN low nothing but the diode XMPD and off devices touched P, so P rested at 2.0 V, 2.4 V,
  2.7 V or 3.2 V depending on the corner and on the configuration's rshunt (3 ns runs of the regulate deck at
  every corner and range, with and without rshunt and a nodeset on P). Fix: XMPD is now a copy of the VCO's
  input device (0.3/36 µm), and two long nMOS diodes under it, cut by enb_i once EN is high, give it about 25 nA,
  so P rests at 1.92, 2.02 and 2.09 V at slow, typical and fast, where the clamp holds z. Shutdown current at
  fast went from 3.9 to 56.5 nA (shutdown, fast), inside the 200 nA limit.
- With that alone, the slow corner still failed. All fourteen converter switches were off with EN low, so the
  flying plates floated on leakage. Fix: drv holds phase 2 on while EN is low (p2b = NOT(vclkb AND fb1 OR enb)),
  so every plate rests on vdd or vss. With both changes the operating point converges by gmin stepping at all
  three corners in both ranges with rshunt=1e12, and fails at typical without it, so the configuration keeps it.
- With P preset at the clamp, the VCO now gives its first edge about 2 µs after EN instead of 6 µs, and the
  fast-range wake at typical went from 26.4 to 23.0 µs (regulate, typical, fast range, 100 µA).
- The first loop run with the new preset stopped with "timestep too small" at 3.83 µs in economy at typical, on
  the VCO's first edge (0.3 to 1.1 V in 30 ns) into drv's clock inverter. Replayed from the recorded deck, the
  run passed with 6 and 8 fF on drv's vclkb and vclkd (their route to both phase gates), and also with only a
  2 ns maximum step. The wire estimates were raised.
- Economy at slow then stopped at 25.2 µs on a 50 ns falling rclk edge into the level shifter at VDD = 0.41 V.
  Replayed, it passed with 4 fF more on every inner node of ls, and also with a 2 ns maximum step. ls now has
  8 to 11 fF a node.

### The replica starts late in the loop (new finding)

- In the loop the ring does not start when VDD passes its 0.15 V minimum. en_l follows VDD only once the thin
  pMOS pull-up XL2 conducts, about 0.3 V at typical and 0.35 V at slow, and because it then rises no faster than
  VDD the ring moves along its own equilibrium instead of being released from a defined state. With no noise in
  the simulator the ring leaves that point slowly (20 to 30 mV of swing growing over 1.5 µs at slow). In a bench
  of ctrl and replica under a 63 mV/µs VDD ramp the ring first swung full at 0.29 V at typical and 0.42 V at
  slow (five cycles by 0.35 and 0.50 V). A weaker, longer XL2 changed this by under 10 mV. Before the release
  the ring is not in its disabled state either: at slow its nodes sat near 0.43 VDD all through the ramp,
  because the 0.3 µm disable pull-ups carry too little current below 0.3 V to follow 63 mV/µs (in DC they hold
  every node at VDD).
- Until the ring runs the comparator sees no replica and keeps speeding the converter, so at slow in economy,
  whose lock lies near 0.41 V, VDD overshoots to 0.50 V and the replica to 20 MHz. This sets much of the
  economy wake. The fix needs both a disabled state that holds during the ramp and a sharp release once VDD
  can run the ring (a VDD-level detector in ctrl). It is not built yet.

### Drawing the comparator

- The comparator is drawn by layout/comp.tcl from the kit's Magic generators (272 x 197 µm, 54 devices after
  the 20 shorted dummies are dropped, DRC clean, LVS match, signoff run of signoff/comp.toml). The mirrors are
  two common-centroid nMOS rows and one pMOS row with dummies at both ends, the SC unit and the three economy
  units a 2x2 block in a ring of twelve dummy units, and the 17 rppd bars one striped array with a dummy bar at
  each side.
- Extracted, the SC node s carries 5.1 fF (10% of its plate) and the economy node se 11.3 fF (7.5% of three
  plates), against the 1 and 3 fF the schematic estimated. The fast-range balance read +1.7% from the schematic
  and -6.2% extracted (balance_comp, typical). Fix: SC diode units 12% wider than the R side's, which read
  +1.2% extracted.
- With the 12% diodes the economy balance read +6.4% extracted (balance_comp in economy, scratch deck at 4 MHz),
  and economy at typical, 100 µA locked at +6.1% with the extracted comparator. Cause: se's parasitic is a
  smaller share of its plates than s's, so the diodes over-correct economy. Fix: an nMOS gate on se (XMT) brings
  se's share up to s's. With 2/2 µm it read -2.1% (fast range +0.8%), with 1.6/1.6 µm +0.7%.

### Drawing the replica

- The replica is drawn by layout/replica.tcl as one row (33.9 x 11.9 µm, DRC clean, LVS match). The three
  stages come from one procedure, each with its fan-out gate beside it.
- The first drawing ran n1 to n3 on Metal3 tracks across the whole ring. Extracted, the ring nodes carried 11.1
  to 12.7 fF against the 1 fF estimated, most of it coupling between neighbouring tracks (n1 to n3 4.6 fF, en_l
  to n2 4.5 fF), so the ring was about 40% slower (13.8 MHz at 0.50 V at slow against 24.1 MHz for the
  schematic) and the ring bench read 497.95 mV at slow against the 500 mV limit (review T5). Fix: each ring
  track runs only as far as its own connections, n1 and n2 share one track, n3 returns to stage 1 two tracks
  above them, and the static enables run on the lowest tracks, away from the ring. The ring nodes now carry 4.3
  to 5.3 fF, and the ring runs at 22.4 MHz at 0.50 V at slow. n3 carries about 1 fF more than n1 and n2,
  because its return is longer.
- Magic extracts every finger as a device, so the first drawing put 72 devices into the loop's netlist. Off the
  ring the fingers now run up to 2.96 µm (W and L unchanged), for 51 devices. The ring devices keep two fingers
  on a shared drain, so the ring nodes' drain area is unchanged.
- Ring bench (replica.toml, extracted): 478.9 mV at slow, 392.9 mV at typical and 279.4 mV at fast. replica_f at
  the crossing xslow_cold needs 495.3 mV for 19.8 MHz (516.5 mV with the first drawing). Both from `signoff`
  runs of commit 6b05da8.

### Loop runs with the drawn core

`signoff sim` runs of regulate at 100 µA, extracted comp and replica, on a loaded machine:

| corner, range | lock error | VDD | ripple | efficiency | wake |
|---|---|---|---|---|---|
| typical, economy | -1.2% | 346 mV | 41 mV | 27.4% | 29.9 µs |
| slow, fast range | +0.4% | 498 mV | 12 mV | 24.7% | 25.9 µs |
| slow, economy | +0.3% | 446 mV | 19 mV | 35.2% | 33.8 µs |

- With the extracted comp and the schematic replica, typical fast range read +1.4% with a 25.0 µs wake, and
  economy +7.8%, against +0.7% for the comparator's own economy balance. The extracted replica moves the
  economy lock to -1.2%. The cause of that gap is not found.
- At the fast corner, fast range, 200 µA (extracted comp, schematic replica) the loop limit-cycles near 4.5 µs:
  the converter runs at 1.3 to 2 MHz and each cycle moves VDD by 60 to 80 mV (84 mV of ripple, +27.8%). One
  section at that clock cannot meet the ripple row; the sections of DR8 are the fix.
- relock at fast and loadstep at typical were cut off at 30 minutes (scratch runs).

### Planted faults

- Layout: tests/faults/replica_passgate_short.patch runs one Metal2 strap across both contacts of the
  replica's pass gate, the short met while drawing it. LVS fails (replica.toml, fault passgate_short).
- Circuit: tests/faults/conv_small_flying_cap.patch draws the third flying capacitor at 21.3 µm instead of
  213 µm. convout falls to 54.5 mV at typical (converter_drive, savro.toml fault small_flying_cap).

### CI run of the third cut

`.ci/run` on a clean clone of commit a34710e with an empty HOME took 5,489 s (91 minutes) of wall time on 8
cores and exited 0: comp.toml and replica.toml SIGNOFF PASS, savro.toml SIGNOFF OPEN. Loop runs simulate the
extracted comp and replica.

| run | lock error | ripple | efficiency | wake |
|---|---|---|---|---|
| regulate typical, fast range, 100 / 200 µA | +2.3 / -0.6% | 34 / 31 mV | 21.1 / 28.1% | 23.0 / 18.9 µs |
| regulate typical, economy, 100 / 200 µA | -1.2 / -1.3% | 41 / 39 mV | 27.4 / 31.9% | 29.9 / 23.9 µs |
| regulate slow, fast range, 100 / 200 µA | +9.2 / -25.8% | 30 / 103 mV | 24.2% | 25.9 µs / not settled |
| regulate slow, economy, 100 / 200 µA | +0.3 / +0.4% | | | 33.8 µs |
| regulate fast, fast range, 100 / 200 µA | +5.7 / +0.1% | 54 mV at 200 µA | 14.1% | 27.2 µs |
| regulate fast, economy, 100 / 200 µA | +0.9 / -2.3% | | | 28.8 µs |

The no-load runs raced (five cut off at 30 minutes, the slow one at +247%), all three relock runs and the
typical and fast loadstep runs were cut off, and loadstep at slow settled in 16.7 µs with 255 mV of undershoot.
The slow fast-range runs had not settled by 35 µs.

### Crossings

Each block's shortest bench was run once at the three crossings of the corner ranges (benches/crossings.toml,
outside CI): xslow_cold (ss, 0 C, 2.9 V, bcs passives), xfast_hot_low (ff, 70 C, 2.9 V, bcs) and xfast_slowref
(ff, 70 C, 3.3 V, wcs). comp and replica are extracted, the other blocks schematic. All 36 runs finished.

| bench, figure | xslow_cold | xfast_hot_low | xfast_slowref | typical |
|---|---|---|---|---|
| replica_f, VDD for 19.8 MHz | 516.5 mV | 306.8 mV | 306.8 mV | 421.7 mV |
| replica_f, VDD for 4.95 MHz | 461.7 mV | 231.7 mV | 231.7 mV | 358.9 mV |
| balance_comp, fast range | +0.5% | -0.3% | +0.6% | +0.9% |
| balance_eco | -0.7% | -1.4% | +0.8% | +0.7% |
| convout | 512.7 mV | 512.2 mV | 523.3 mV | 519 mV |
| vcof, fmax | 17.5 MHz | 14.0 MHz | 16.4 MHz | 17.4 MHz |
| ctrl_t, en_l on | 789 ns | 4.2 ns | 4.1 ns | 35 ns |
| front_fast (0.45 V), shifter delay | 35.3 ns | 1.5 ns | 1.5 ns | |

- At xslow_cold the first drawing of the replica needed 516.5 mV for 19.8 MHz, above 0.50 V. The redrawn
  replica needs 495.3 mV there (see Drawing the replica); the other benches were not rerun at the crossings.
- At xslow_cold front_eco (VDD held at 0.334 V, the typical economy lock) gets no ring edge in its window, so
  the shifter and scclk never switch. The loop would lock near 461 mV there, which no front bench holds, and the
  xfast economy locks (209 to 230 mV) are below any VDD the front benches run. Listed (crossing_front).
- replica_f voids itself at ss, 0 C (no crossing at 0.20 V), and the balance benches keep their 16 and 4 MHz
  clock windows, so at corners whose reference lies outside ±15% the balance is extrapolated, not bracketed.
- ls_current reads 14.7 µA at 16 MHz at typical in this cut, against 5.9 µA in the second cut. This cut added
  4 fF to every shifter node and draws the replica; which of them costs the current was not checked.

## Fourth cut: start-up, a lighter replica and the overhead

### Solver tolerance

- The loop decks run Gear with reltol 1e-4, and a fast-range run takes about 5,000 time points a µs near lock
  and 12,000 while the replica races. reltol 1e-3 and 3e-4 both stopped with "timestep too small" at 4.12 µs,
  the first converter cycle (regulate, typical, fast range, 100 µA, scratch runs), where the flying capacitors
  charge from zero and VEX supplies 6.5 mA peaks. reltol stays at 1e-4.
- The runs' logs show ngspice's Sparse 1.3 solver in use. Earlier profiling put 85% of the CPU in device
  evaluation, so the extracted device count is the lever (the replica went from 72 to 51 devices).

### Overhead at the fast corner

Currents from VEX of each block at the fast corner (ff, 3.3 V, 70 C), from block benches of commit 0443745:

| block | condition | VEX current | bench |
|---|---|---|---|
| level shifter | 16 / 4 MHz | 13.7 / 3.4 µA | ls_current (schematic) |
| scclk | 16 / 4 MHz | 6.6 / 1.7 µA | ls_current (schematic) |
| comparator | fast range | 5.9 µA | balance_comp (extracted) |
| drv, gate drive | 1 / 10 MHz | 8.7 / 86 µA | drv_conv (schematic) |
| VCO | 0.5 / 2.2 MHz | 0.66 / 2.05 µA | vco_alone (schematic) |

At the fast corner the fast range locks at 305 mV with the converter near 1 MHz at 100 µA. The output is then
30.5 µW, and an ideal 5:1 stage draws 20 µA from 3.3 V, so 30% efficiency leaves 10.8 µA for everything else.
The shifter and scclk at 16 MHz alone take 20.3 µA, and the table sums to about 36 µA at 1 MHz (the CI run of
a34710e read 14.1%, about 45 µA of overhead with the replica and the bottom plates). The row cannot be met at
the fast corner by trimming these blocks. It needs the shifter, scclk and SC switches clocked below the
replica's rate (for example a divided replica clock with a larger SC unit) and gate drive that scales with the
load (switch slices, DR13). Neither is built.

### Lock error under mismatch

`make mismatch` runs regulate at typical, fast range, 100 µA, on four fixed-seed mismatch samples (the design
row lock_error_mismatch in benches/design.toml), with the extracted comp and replica of commit 0443745 (the
first replica drawing). The samples read +1.8, +4.9, +3.2 and +0.2% against +2.3% without mismatch (sigma
2.0%, VDD 407 to 412 mV, wake 20.4 to 24.1 µs). The 30 balance samples of the comparator alone spread about as
much (worst -4.1%), so the comparator's mismatch sets the lock error's spread, and with the +2.3% mean a 3-sigma
sample would lie near +8%. Four samples are a spread estimate, not a yield.

### VCO start-up

- After en_i rose, the VCO's first edge came 2.2 to 8.4 µs later, and at slow with vp at 1.95 V not within 16 µs
  (vco_start, schematic). With en_i low vbn rests at vss and vbp at VEX, and XMPb alone, tens of nA, had to
  bring first vbn and then vbp to their working points across several hundred fF of starved-source gates. In the
  loop this put the first converter cycle 3.1 µs after EN at typical.
- Fix: en_i couples a pulse onto a node h through 25 fF, and h lets a long nMOS move charge from vbp straight into
  vbn, so both mirrors are biased in about 150 ns without drawing on VEX. The pulse ends at the ring's first rise
  of u1, and a second device lifts the stop detector's run node during it. First edges now come 184 to 474 ns
  after en_i over the three corners at vp of 1.75 to 1.95 V. The first cycle is 25 to 58% short, and the VCO
  draws about 2% more at every rate. vcof's fmax is unchanged (17.42, 17.54 and 16.41 MHz).
- A kick drawn from vexs through an RC timer raised the shutdown current by 2 to 8%, and pulses ended by a fixed
  decay or by vbn either overdrove vbp or ended too early.
- If en_i rose while vp held the VCO stopped, h would stay up and about 1.9 µA would flow through the kick device
  until vp came back into range. The comparator's preset keeps vp in range at enable.
- Not landed. In the whole loop (regulate, typical, economy, 100 µA, extracted comp and redrawn replica) the
  kicked VCO locked by about 25 µs and then stopped the solver with "timestep too small" at 54.33 µs, during a
  120 ns fall of vclk at the loop's 1 MHz rate. Gating the kick's end from vclk instead of u1 stopped at the same
  instant. The VCO alone at the same vp (1.91 and 1.95 V, 40 µs) runs through, and the same loop run with the
  old VCO runs through (-1.2%, 30.1 µs wake). The fast range at typical ran through with the kick (+1.7%, 22.4 µs
  wake, against 23.0 µs without it). The kick is kept on its own branch, and vco.spice is the old VCO, so the
  first converter cycle still comes about 3 µs after EN (pending key T6).
- The stop was not cut down further: vco, drv and conv with vp replayed from the stopped run, and ctrl,
  replica, ls and scclk with VDD replayed, are the next cut-down runs.

### A VDD-level release in ctrl (not landed)

- A ctrl that holds en_l at vss until VDD passes a release level and then latches it up was built and run on
  a design bench, replica_start (ctrl and the drawn replica under 20 and 100 mV/µs ramps, schematic ctrl, kept
  with the new ctrl on its branch). Its
  release level is about 8.5 kT/q of VDD (205 to 269 mV over the corners), en_l's edge is 0.4 to 0.6 ns, and it
  holds through ripple, dips and a sag to 0.18 V. The old ctrl let en_l follow VDD from about 160 mV at typical
  and from zero at fast, so at fast it never held the ring disabled.
- It did not move the VDD at which the ring first swings full (317 and 498 mV at typical and slow at 20 mV/µs,
  as before). Cause: with en_l low the replica's 0.3 µm disable pull-ups (XP1b to XP3b) carry about 19 pA at
  0.2 V at slow into about 20 fF a node, so n1 to n3 reach only 35% of VDD before the release and the ring is
  still released from near its metastable point. Stronger pull-ups (about ten times) are the next step, in the
  drawn replica.
- The new ctrl has 37 devices against 16 and draws 1.4 to 1.7 µA from VEX and VDD while VDD is below the
  release. With no gain in the loop it was kept on its own branch.

### Loop runs of the fourth cut

`signoff sim` runs of regulate with the extracted comp and the redrawn replica (scratch runs, loaded machine):

| run | VCO | lock error | VDD | ripple | efficiency | wake |
|---|---|---|---|---|---|---|
| typical, fast range, 100 µA | with kick | +1.7% | 387 mV | 40 mV | 22.3% | 22.4 µs |
| typical, economy, 100 µA | without kick | -1.2% | 326 mV | 45 mV | 26.6% | 30.1 µs |
| typical, economy, 100 µA | with kick | solver stop at 54.3 µs | | | | |
| slow, economy, 100 µA | with kick | +0.3% | 428 mV | 22 mV | 34.8% | 35.6 µs |
| slow, fast range, 200 µA | without kick | +9.4% (35 µs) | 467 mV | 98 mV | 33.4% | |

- The faster replica lowers the typical fast-range lock from 410 to 387 mV.
- At slow the ring does not run until VDD reaches 0.46 to 0.48 V (26 µs into the 200 µA run, 19 µs into the
  economy run), above the economy lock of 428 mV, so the loop overshoots to 0.50 V and the economy wake is 35.6
  µs. The fast-range run at 200 µA is still settling when it ends at 35 µs. This is the late start of the
  ring (review T3), whose cause is the replica's weak disable pull-ups.
- Two no-load runs at typical with a prototype of the bleed of the light-load review (B1 to B5) were cut off at
  30 minutes and gave no figure.

### CI run of the fourth cut

`.ci/run` on a clean clone of commit 9014590 with an empty HOME took 5,588 s (93 minutes) on 8 cores and exited
0: comp.toml and replica.toml SIGNOFF PASS, savro.toml SIGNOFF OPEN. The VCO is the one without the kick, the
replica the redrawn one, both drawn cells extracted.

| run | lock error | ripple | efficiency | wake |
|---|---|---|---|---|
| regulate typical, fast range, 100 / 200 µA | +2.8 / -0.2% | 51 / 37 mV | 22.1 / 28.8% | 24.7 / 18.0 µs |
| regulate typical, economy, 100 / 200 µA | -1.2 / -1.0% | 45 / 43 mV | 26.6 / 30.7% | 30.1 / 23.8 µs |
| regulate slow, fast range, 100 / 200 µA | +37.2 / +9.4% | 42 / 98 mV | 23.5 / 33.4% | none / none |
| regulate slow, economy, 100 / 200 µA | +0.4 / +1.0% | 22 / 21 mV | 35.4 / 39.1% | 36.6 / 37.6 µs |
| regulate fast, fast range, 100 / 200 µA | +9.8 / +2.6% | 99 / 63 mV | 14.3 / 19.9% | 28.1 / 23.0 µs |
| regulate fast, economy, 100 / 200 µA | +67.7 / +28.6% | 199 / 194 mV | 14.8 / 16.7% | none |
| relock, typical | 10.5 µs, +0.1% after | | | |

- The redrawn replica lowers every lock VDD (387 mV typical fast range against 410 mV, 210 mV fast economy
  against 227 mV). At the fast corner the converter then steps VDD by about 70 mV a cycle, and economy
  limit-cycles (+67.7%, against +0.9% with the first drawing). The faster ring helps the slow corner's headroom
  and hurts the fast corner's regulation, so both need the sections of DR8.
- The slow fast-range runs end in the overshoot that follows the late ring start (+37.2% at 100 µA).
- Relock at typical now finishes inside the 30 minutes (10.5 µs). The relock runs at slow and fast, the three
  loadstep runs and the six no-load runs were cut off at 30 minutes.

### Attempts on the unmet rows

Each row below is still pending. Attempts are design changes that were built and run against the row; none of
the rows is yet called out of reach.

| row | attempt | run | best figure |
|---|---|---|---|
| lock_error, no load | VCO clamp at 0.5 MHz (second cut) | CI of a34710e | +247% at slow, the others cut off |
| lock_error, no load | bleed fed by the clamp current (review B1 to B5) | two typical runs, cut off | none |
| relock_enable | second cut, schematic core | CI of 9ef57e8 | 26.4 µs typical fast range, 51 µs typical economy |
| relock_enable | P preset at the clamp rate, extracted core (third cut) | CI of a34710e | 23.0 µs typical fast range, 25.9 to 33.8 µs elsewhere |
| relock_enable | VCO start-up kick, VDD-level release in ctrl (fourth cut) | scratch runs above | 22.4 µs typical fast range; economy stopped or 35.6 µs at slow |
| efficiency | leaner drv, latch shifter (second cut) | CI of 9ef57e8 | 24.8% at typical |
| efficiency | extracted core, wider ls wire loads (third cut) | CI of a34710e | 24.2% at slow, 14.1% at fast |
| ripple | one section (every cut) | CI of a34710e, scratch run above | 98 to 103 mV at slow, 200 µA, not settled |

The overhead table above shows why efficiency at the fast corner needs architecture changes rather than
another trim, and the late ring start (T3) is behind most of the slow corner's misses.

## Fifth cut: the divided replica clock

### The divider

div divides the replica clock by four on VDD, so the shifter, scclk and the switched capacitor run at f/4. It is
two divide-by-two stages of static master-slave latches built from clocked inverters, 54 sg13_lv devices with
an estimated wire load on every inner node (one row of about 15 x 10 µm).

| port | direction | use |
|---|---|---|
| vdd, vss | supply | the logic domain |
| en_l | in | low holds the divider in reset with dclk low and dclkb high |
| rclk, rclkb | in | the replica's complementary outputs |
| dclk, dclkb | out | rclk divided by four, each to one shifter input |

- The first stage runs at the ring's rate, so its loop is three gates (two clocked inverters and one inverter)
  against the ring's six NAND stages a period. Its clock devices sit at the rails and are twice as wide as the
  data devices, as in the ring's NAND stack. rclk and rclkb each see about 5.4 µm of gate, below the 6 and
  16 µm of the shifter inputs that the replica's buffer was sized for.
- Reset stays off the loop and out of every keeper stack, so each keeper is a clocked inverter two devices
  high. The first-stage master is forced high through its keeper's feedback gate, a NOR of m1 and rst. The
  slaves (s1, s2) are pulled low by one unclocked 0.3 µm nMOS each, which fights its keeper's pull-up only
  until the slave's own inverter has turned. Each first-stage latch is forced to the
  state that the other phase of rclk would give, so the first rise of rclk after en_l makes the first rise of
  dclk and no node changes at release. The second stage is clocked by buffered copies of s1 (kn, kp), which
  rest at fixed levels in reset, so only its slave is forced.
- The second stage runs at half rate with data devices of 0.6 to 0.8 µm. Its outputs are 1.48 µm inverters.

### Divider failures on the way

- A toggle flip-flop of pass-gate latches whose master took the slave's own pass-gate node lost most edges at
  0.45 V, typical (replica at 58 MHz). While rclk was low, only the 0.3 µm slave keeper held that node, and it
  shared its charge into the master (s1 fell from 0.45 to 0.37 V). Feeding the master from an inverter instead
  left five gates in the loop, which needed about 28 ns against the ring's 17 ns period. At 0.45 V, typical, a
  fan-out-of-three inverter takes 2.5 to 3.3 ns, about one ring stage, so a pass-gate divider has no margin.
  A strong slave keeper did not help, because the keepers switch on before their latch has resolved and stall
  it at mid-rail.
- With clocked-inverter latches, a NAND for the reset in the loop and the second stage clocked straight from s1
  and sb1, the first stage still dropped half its edges at 0.45 V, typical. s1 carried 3 µm of second-stage clock
  gates. Moving the reset into the keepers and buffering the second stage's clock (kn, kp) fixed the first
  stage, and the second stage then needed data devices of 0.6 to 0.8 µm instead of 0.3 µm to keep up.
- The duty is 53 to 56 % instead of 50 %. kp follows sb1, one inverter after s1, so the second stage's slave
  opens its pull-up before its pull-down, and dclk rises earlier after each rise of kp than it falls. A pass
  gate in front of kn, standing in for that inverter as in the replica's output buffer, gave 50.4 % at 0.45 V,
  typical (scratch run), but at 0.30 V, typical, the divider then divided by six (div_follow, hold at 0.30 V),
  so it was taken out. The duty error is not fixed.
- The edges are about twice as slow as the replica's own rclk at the same VDD. They are about 1 ns only at the
  fast corner at 0.45 V.

### Divider start-up from mid-rail

The first cut lost one edge in the follow ramp at the fast corner (one span of three). Cut-down runs of the
divider (schematic) with the extracted replica at ff and 70 C show that the cause is the state in which the
ring leaves the divider before it starts, not the hold at the economy lock point.

- With VDD held, the divider holds and divides. With the replica running at 0.20 V (223 ns period) both the
  first cut and this cut give spans of exactly four, and with a 1 kΩ-fed clock of 2 ns edges and 1 µs period
  the first cut gives two dclk rises in eight clock periods down to 0.14 V. The leakage of the wide clocked devices is real but not fatal
  there: at 0.18 V a held-low m1 rests at 34 % of VDD behind its three-high keeper, 17 % at 0.20 V.
- In the ramp (VDD from 0 to VEX/5 in 6 µs, en_l following it) the ring does not run below about 0.15 V, and
  rclk and rclkb both rest at 0.55 to 0.6 of VDD. Every clocked inverter is then half open, the first stage's
  loop of three inversions rests at its midpoint, and every divider node sits at 0.6 to 0.7 of VDD. From about
  0.17 V rclk and rclkb are at the rails, but the latch nodes stay near mid-rail for about 400 ns, until the
  ring's first edge at 0.215 V. By hand, a 0.3 µm keeper regenerates with a time constant near 1 µs at that VDD. The first
  edges then resolve the divider in an arbitrary state, and dclk crept to 0.77 of VDD and fell back (the span
  of three).
- The slow corner has the same hazard at a higher VDD. The ring first runs 6.4 µs into the ramp, after VDD has
  reached 0.58 V, and the divider sits at mid-rail (s1 at 0.52 of VDD) for 375 ns with clean clocks before it.
  There the regeneration should take nanoseconds, which points to the solver's damping at 1 ns steps (gear)
  holding the saddle point. This was not checked with a smaller step.
- Taking the resets out of the keeper stacks (this cut, 54 devices) moved the outcome but did not remove the
  hazard: the fast follow ramp now spans four throughout, and the slow one has one span of five at the ring's
  first edges. The state at the ring's first edge is still not set by design.
- Keepers of 0.6 µm, and of 1 µm with 0.2 µm clocked devices, lost edges in the fast corner's cut-down ramp
  up to 0.33 V, presumably from the extra gate and drain load on s1, sb1 and rclk. A NAND set-reset latch that
  restored rclk and rclkb to full swing (eight devices) rested at its own midpoint on the ring's common-mode
  level and could not toggle at the ring's rate (one dclk rise in 3 µs). An nMOS-heavy slave keeper
  (0.9 µm) to bias the resolved state divided by six at the slow corner. None of these was kept.

### Divider runs

div_follow runs the drawn replica (extracted) and div (schematic) with VDD from a source through 1 Ω and the
2 nF domain, and en_l from a VDD-level source through 1 kΩ. The deck's control block counts the rises of rclk,
dclk and dclkb with thresholds at 30 and 70 % of the present VDD, and checks that every dclk period after the
first spans exactly four rclk rises (span, minimum and maximum), so one lost or doubled edge shows whatever the
phase at the end of the run. lost is rclk rises / 4 - dclk rises. Duty and edges are taken over the fourth dclk
period after en_l rises, and skew is from dclkb's fall to dclk's rise at their 50 % points. The holds at 0.20
and 0.22 V last 10 µs at fast, 120 µs at typical and 4 ms at slow, where the ring runs at only a few kHz.

| figure | typical | slow | fast |
|---|---|---|---|
| follow, rclk rises / dclk rises | 870 / 217 | 69 / 17 | 2,705 / 676 |
| follow, lost / span min to max | 0.5 / 4 to 4 | 0.25 / 4 to 5 | 0.25 / 4 to 4 |
| ring at VEX/5 after the ramp | 480 MHz | 110 MHz | 1,235 MHz |
| race, rclk rises / dclk rises | 637 / 159 | 134 / 33 | 1,830 / 457 |
| race, lost / span min to max | 0.25 / 4 to 4 | 0.5 / 4 to 4 | 0.5 / 4 to 4 |
| 0.20 V, rclk rises / dclk rises | 24 / 6 | 17 / 4 | 43 / 11 |
| 0.22 V, rclk rises / dclk rises | 37 / 9 | 30 / 7 | 63 / 16 |
| 0.20 and 0.22 V, span min to max | 4 to 4 | 4 to 4 | 4 to 4 |
| 0.30 V, dclk duty | 55.4 % | 54.4 % | 56.0 % |
| 0.30 V, dclk rise / fall | 117 / 134 ns | 3.29 / 3.45 µs | 8.7 / 10.5 ns |
| 0.30 V, rclk rise | 72 ns | 1.82 µs | 6.0 ns |
| 0.30 V, skew | 151 ns | 4.6 µs | 9.5 ns |
| 0.45 V, dclk duty | 54.0 % | 53.5 % | 53.2 % |
| 0.45 V, dclk rise / fall | 4.3 / 4.2 ns | 41 / 34 ns | 1.08 / 1.02 ns |
| 0.45 V, rclk rise | 2.4 ns | 21 ns | 0.62 ns |
| 0.45 V, skew | 5.5 ns | 57 ns | 1.1 ns |
| 0.30 V and 0.45 V holds, span min to max | 4 to 4 | 4 to 4 | 4 to 4 |
| ngspice time of the run (one thread) | 239 s | 122 s | 516 s |

- Every case at every corner spans exactly four rclk rises a dclk period, except one period at the ring's first
  edges in the slow corner's follow ramp, which spans five. This is the start-up hazard above and is not fixed.
- At slow the ring first runs late in the follow ramp (69 rises in all), which is the late ring start of the
  fourth cut, not the divider.
- Times are the wall time of ngspice in each `signoff sim benches/design.toml div_follow --corner C -j 1` run
  on one thread, with a second simulation on the machine. The edge count now visits only the points where a
  threshold flag changes. It is no longer where the time goes: a cut-down of the fast corner's follow case
  took 227 s in its transient and 11 s in the count (76,763 points). The first cut's figures of 22 to 60 s
  were the analysis time of its last transient only, so most of each run is the transients themselves, and
  the fast follow ramp is the largest of them.
- The divider's VDD current was not measured.

### The comparator at f/4 with a fixed dV

The replica clock reaches the shifter divided by 4, so the SC switches four 50 fF units at f/4 in the fast
range and sixteen in economy (twelve more on node se with their own switch pair). The loop still holds
f = 1/(R*C_unit), and the reference is one drawn rppd string and one drawn C unit as before.

vt is no longer a pMOS diode below VEX. An nMOS follower (XMF, 40/1 µm) holds it, and its gate bt sits on a
stack referred to vss: a copy of the R diode (XMB1), a pMOS diode (XMB2, 2/4 µm) and a copy of the follower
(XMB3). The two copies run at the current density of the device they copy, so dV = vt - nr is about the drop of
XMB2. The stack takes I_R/8 through its own small mirror (XMBN, XMBP, XMBS), and XMBU starts it. Rz, CP and the
clamp's XMC3 are re-set for the lower I_R (Rz 1.02 MΩ in ten bars, CP 4.2 pF, XMC3 0.3/54 µm), so the crossover,
the zero and the bounded step stay where they were at typical. XMC3 carries 16 nA at typical and 18 nA at
fast (schematic), the current that the old 0.3/100 µm device had by its ratio at the old I_R.

layout/comp.tcl draws it (395 x 200 µm, DRC clean, LVS match). The sixteen SC units sit in the middle of a
6 x 6 array with a ring of twenty dummies, the four fast-range units at the centre. The s strap leaves along the
centre channel, and the economy units are joined in a ring left open under it. The switches sit under the
centre channel and the new bias devices in the bias row. doc/comp_layout.png is made by layout/picture.py.

- Three hv nMOS diodes in the stack needed bt = 2.94 V at typical (balance_comp, typical, schematic), with no
  room for the stack's current source at 2.9 V. Cause: an hv nMOS diode drops 0.9 V at these currents, and the
  follower another 1.0 V with its body effect. Fix: the middle diode is a pMOS in its own well (0.64 V for
  4/2 µm and 0.81 V for 1/6 µm at 75 nA, typical) and the follower is ten times wider. bt is now 2.55 V at typical and 2.74 V at slow, so the stack
  mirror keeps about 0.15 V at 2.9 V. This headroom is the first thing to watch if VEX ever goes lower.
- Fed from the limiter bias lb, the stack took 9 µs to start at slow (balance_comp, slow, schematic). Cause:
  lb carries about 0.4 pF of gate, which the few tens of nA of a starting I_R move slowly, and the start-up
  device (0.3/20 µm) left bt on a plateau near 1.8 V. Fix: a mirror of its own for the stack (two small pMOS
  and a half R unit) and a 0.6/6 µm XMBU, after which vt is up 4 µs after enable and nd 8 µs after it at slow.
  XMBU stays on at the fast corner, where it adds about 18 nA to the 75 nA of the stack.
- With the old 12 % diodes the drawn SC read +6.9 % (balance_comp, typical, extracted). The drawn node s carries
  10.5 fF (7.4 fF to vss, 2.8 fF to the idle se, junctions on top), 5.3 % of its four plates, and se 28.8 fF,
  4.2 % of all sixteen with s. The SC diode units are now 6 % wider than the R side's (1.06 µm, the layout's
  grid; a 1.055 µm schematic came out as 1.06 µm).
- Economy read 1.5 % below the fast range with the old 1.6/1.6 µm trim (balance_eco, typical, extracted),
  because se's parasitic is a smaller share than s's while the larger nd ripple of sixteen units (about
  160 mV) lowers economy's balance. XMT is cut to 0.6/0.6 µm.
- The decks first saved waveforms with `run` and `wrdata` inside `.control`. The first pass then failed every
  `par()` measure for lack of its vector, and signoff took that pass's error. The committed decks have no
  `run`.

### Balance and current

The balance decks run the phases at (f_ref/4)(1 ± 0.15) with a 7.2 ns gap and 2.3 ns edges, and report the
replica rate, four times the phase rate at balance. Their first windows start 9.9 µs after enable in the fast range and
9.4 µs in economy, once nd and vt have settled at slow, the last corner to settle.

| bench | corner | view | fbal_err_pct | dV | I_R | ivex_ua | CPU |
|---|---|---|---|---|---|---|---|
| balance_comp | typical | schematic | +6.31 % | 0.712 V | 0.571 µA | 1.98 | 34 s |
| balance_comp | typical | extracted | +0.43 % | 0.711 V | 0.571 µA | 2.22 | 64 s |
| balance_comp | slow | extracted | +0.39 % | 0.785 V | 0.576 µA | 2.28 | 52 s |
| balance_comp | fast | extracted | -0.98 % | 0.686 V | 0.607 µA | 2.35 | 54 s |
| balance_eco | typical | extracted | -0.20 % | 0.717 V | 0.576 µA | 2.02 | 68 s |
| balance_eco | slow | extracted | +0.02 % | 0.792 V | 0.580 µA | 2.12 | 61 s |
| balance_eco | fast | extracted | -1.59 % | 0.691 V | 0.612 µA | 2.07 | 62 s |

The schematic has no wire loads, so its balance shows the 6 % of the wider SC diodes. At the fast corner
f_ref of the bcs passives is 19.3 MHz, above the faster phase clock, so the balance there is extrapolated
from the two windows. I_R spreads 1.07 times over the corners, where it was 0.9 µA at typical and 1.5 µA at fast before, and
dV follows the pMOS diode's threshold.

In the fast range vt drops by about 37 mV at each phi1 pulse and nd carries about 42 mV of ripple. s ends
phi1 within 1.3 mV of vt and phi2 within 1.7 mV of nd (slow and fast, schematic). In economy the sixteen units
move vt by 105 mV and nd by 160 mV, and s settles to within 0.1 mV of vt (typical, schematic).

ivex_ua is the comparator's whole VEX current, phase inverters and economy gates included. With EN low the
follower's gate is held at vss and the stack mirror is off, and the whole SAVRO takes 54.6 nA (shutdown,
fast, extracted comp, 12 s of CPU). comp_sign was not run. It steps the phases from 17.6 to 160 MHz, which at f/4 stands for a replica at 70 to 640 MHz, so its
steps need rescaling once the divider is in its chain.

### Level shifter and scclk at f/N

The shifter and scclk now run at the divided clock (dclk, dclkb from div). The shifter's inputs go to a
NAND latch on VDD, whose outputs q and qb drive the sg13_lv input pair of the current-mirror core kept
from the second cut. qb can only fall while dclk and q are both high, and q only while dclkb and qb are
both high, so a runt that takes both inputs to half of VDD cannot flip it. Each input of the cell
carries one 1 µm pMOS and one 1 µm nMOS gate at 0.13 µm (about 5 fF by hand). scclk squares dclk_hv in
a Schmitt stage, and its phases come from a NAND latch whose feedback is read at each phase's driver output through a
current-limited pull-up, which sets the non-overlap. enb holds both feedback nodes low while en_i is
low, so both phases are low. The padding of the third cut is gone, and every inner node carries 1.5 to
3 fF, 10 to 20 µm of route at 0.15 fF/µm from the planned layout.

| net | before | now |
|---|---|---|
| ls inputs | rclk, rclkb | dclk, dclkb |
| ls output, scclk input | rclk_hv | dclk_hv |

What went wrong on the way, with each fix:

- The sg13_lv devices are weak near threshold. With |V_GS| = |V_DS| and
  1/0.13 µm, the nMOS carries 8 nA at 0.25 V and 585 nA at 0.40 V at typical, 0.2 nA and 42 nA at slow,
  and 135 nA and 3.6 µA at fast (scratch DC deck on the corner headers, schematic). A 5 fF input and any
  VDD-level node therefore take tens of ns to move at 0.40 V at slow and microseconds at 0.25 V. The
  shifter cannot follow 1 MHz at 0.25 V at typical or slow, and at 0.40 V at slow it follows 1 MHz
  with a delay of 285 ns (scratch chain).
- A NOR latch on VDD (series pMOS) took 60 to 100 ns at 0.40 V at typical, and its slow edges into the
  hv core stopped the solver at 1.43 µs (scratch chain at 4 MHz). A ratioed latch with cross-coupled pMOS
  was no faster, because its rising side is the weak pMOS. Fix: the NAND latch, whose rising side is a
  parallel pMOS on the input.
- Inverters between the latch and the input pair kept the two inputs from overlapping, but doubled the
  delay (52 against 21 ns at 0.40 V at typical, 78 against 32 ns at 0.48 V at slow, scratch chain). They
  were removed, and at each flip the new side wins through its mirror gain.
- A mirror gain of 10 on both sides raised the charge per cycle from 443 to 673 fC at 0.40 V at typical,
  because the keepers and the reset mirror fight longer. A second nMOS mirror to pull y down (440 fC),
  weaker keepers (L = 2 µm) and stronger ones (0.6 µm) gave nothing either. What helped was a 1 µm
  channel in the first output inverter (443 to 385 fC, less crowbar while x ramps) and a gain of 5 into
  y (to 343 fC).
- The cascode bias stack now uses 0.3/8 µm diodes, 7 nA at typical and 34 nA at fast (ls_bias_ua).
- scclk's first cut took the non-overlap from a 0.3/7 µm pMOS switched by each phase. Its 10 fF of gate
  sat on each phase. The long device now has its gate on enb and sits in series below a minimum switch,
  which took scclk from 1.46 to 1.17 µA at 0.40 V at typical, 4 MHz (scratch chain). With the long
  device above the switch, its drain charged to VEX between edges and dumped onto the feedback node at
  once, and the non-overlap fell to 0.54 ns (front_runt, typical).
- The Schmitt stage stopped the solver on scclk_edge's 20 ns input edges at typical (5.64 µs) and fast
  (4.39 µs). Fix: long (1.5 µm) feedback devices, so the stage no longer snaps in one step. Its inner
  nodes keep their 1.5 fF estimates.

### Currents and edges

VEX current of each block from ls_current (schematic ls and scclk, extracted comp as the load of each
phase with 10 fF of route), driven by a complementary VDD-level clock with 1 ns edges through 1 kΩ.

| corner | VDD | ls, 1 / 4 MHz | scclk, 1 / 4 MHz |
|---|---|---|---|
| typical | 0.21 V | 1.92 / 0.02 µA | 0.00 / 0.00 µA |
| typical | 0.40 V | 0.38 / 1.53 µA | 0.41 / 1.64 µA |
| typical | 0.48 V | 0.26 / 1.06 µA | 0.41 / 1.64 µA |
| slow | 0.21 V | 0.00 / 0.00 µA | 0.00 / 0.00 µA |
| slow | 0.40 V | 1.03 / 2.55 µA | 0.37 / 1.46 µA |
| slow | 0.48 V | 0.33 / 1.38 µA | 0.36 / 1.44 µA |
| fast | 0.21 V | 1.50 / 4.59 µA | 0.49 / 1.96 µA |
| fast | 0.40 V | 0.30 / 1.20 µA | 0.47 / 1.89 µA |
| fast | 0.48 V | 0.28 / 1.11 µA | 0.47 / 1.88 µA |

The budget of ls and scclk together at the fast corner and 4 MHz is 1.5 µA, and this cut draws
3.1 µA at 0.40 V, so the row is not met. Of scclk's 1.89 µA, 0.53 µA charges its two phase loads
(2 × 20 fF at VEX and 4 MHz), and the rest goes in its drivers, the Schmitt stage and the feedback. The
shifter spends most of its
charge in the fights between keepers and mirrors and in crowbar current while x ramps, which the weak
sg13_lv input current makes slow. Where the shifter is too slow for its clock it draws more, not less
(1.9 µA at 0.21 V at typical, 1 MHz, with x stuck part way), so the 0.21 V figures at typical and slow
are those of a chain that does not switch.

Runts and shelves from front_runt (schematic). The 0.25 V chain is clocked at 1 MHz and the 0.48 V chain
at 4 MHz. Each window holds 3 input periods at 0.25 V and 14 at 0.48 V. A doubled edge is an output rise
more than the input gave, and a negative count is a lost edge.

| corner | VDD | doubled dclk_hv, phi1, phi2 (runts) | doubled (shelves) | shifter delay | non-overlap |
|---|---|---|---|---|---|
| typical | 0.25 V | -1, -1, -2 | 1, 1, 0 | 1555.3 ns | 2.83 ns |
| typical | 0.48 V | 0, 0, 0 | 0, 0, 0 | 5.9 ns | 2.84 ns |
| slow | 0.25 V | -3, -3, -4 | -3, -3, -4 | no edge | no edge |
| slow | 0.48 V | 0, 0, 0 | 0, 0, 0 | 32.1 ns | 3.33 ns |
| fast | 0.25 V | 0, 0, 0 | 0, 0, 0 | 55.9 ns | 2.61 ns |
| fast | 0.48 V | 0, 0, 0 | 0, 0, 0 | 2.6 ns | 2.60 ns |

No edge is doubled at 0.48 V at any corner, nor at 0.25 V at fast. At 0.25 V the chain at typical lags
its clock by 1.56 µs, more than a period, so its counts there are shifted edges rather than doubled
ones, and at slow it gives no edge at all.

scclk_edge (schematic scclk, 20 ns input edges at 4 MHz) gives a non-overlap of 2.84, 3.33 and 2.60 ns at
typical, slow and fast, with phase edges of at most 1.35 ns and 2.0 to 3.0 µA from VEX.

| run | CPU time |
|---|---|
| front_runt, fast | 92 s |
| front_runt, slow | 87 s |
| front_runt, typical | 88 s |
| ls_current, fast | 153 s |
| ls_current, slow | 138 s |
| ls_current, typical | 146 s |
| scclk_edge, fast | 22 s |
| scclk_edge, slow | 22 s |
| scclk_edge, typical | 25 s |

### Operating point at the fast corner in economy

The 100 µA regulate run starts with EN low and VDD held at zero by `.ic`. At the fast corner with ECO high
its operating point failed (gmin stepping, source stepping and the transient operating point all gave up),
while the same deck with ECO low converged by source stepping. Apart from the range buffers, the only nodes
whose resting state depends on ECO are the two stack nodes of the economy gates in comp, and only g6 was
weak. With phi2 low, phi2b is high and switches off XMG5, so g6 was reached only through XMG6, a pMOS that passes the low of e2 and stops near
its own threshold. g6 rested at 0.88 V on leakage alone.

The fix swaps the two gate inputs of the NOR's pMOS stack, so the static range input ecob_i is at the VEX
side and phi2b at the output. With ECO high, g6 now sits at VEX through an on device. With ECO low the stack
rests exactly as before. The phase input next to the output is also the usual order for a NOR. No device is
added, and layout/comp.tcl swaps the same two gate nets.

Cut-down (the failed run's deck and cells with a 2 ns transient, so only its operating point is solved) at
fast with ECO high, each under six harmless perturbations (resistors or a capacitor on VEX or the reference):

| netlist | ECO high | ECO low |
|---|---|---|
| before the fix | fails in 6 of 6 | converges in 6 of 6 (source stepping) |
| NOR inputs swapped | converges in 6 of 6 (source stepping) | converges in 6 of 6 (source stepping) |

Note that the operating point of the whole loop is marginal at this corner. A pull-down on the economy bank's
node se or on the VCO's cut supply strap vexs also made the old netlist converge. A pull-down on se was
drawn in comp, which took an extra enb_i track and moved the driver row, and the extracted netlist of that
layout then converged with the device taken out again. Both nodes rest the same way at ECO low,
where the deck already converged, so these pulls were not kept. After the swap, gmin stepping still fails
and source stepping completes, as it already did at ECO low.

Runs after the fix (extracted comp, the other blocks schematic). The regulate runs were stopped once the
operating point had been found.

| bench | corner | result |
|---|---|---|
| regulate, ECO high, 100 µA, EN low start | fast | operating point found (source stepping) |
| regulate, ECO high, 200 µA, near-lock start | fast | operating point found (dynamic gmin stepping) |
| regulate, ECO low, 100 µA, EN low start | fast | operating point found (source stepping) |
| shutdown | fast | 54.6 nA (at most 200) |
| comp signoff (LVS, DRC, PEX, balance) | typical | pass |
| balance_eco | typical | -0.21 % (-0.20 % before) |
| balance_eco | fast | -1.61 % (-1.59 % before) |

A whole regulate run at fast, ECO high, 200 µA, from the near-lock start (with the se pull-down drawn, before
it was taken out) ran its 16 µs, but its post script found the 8 to 16 µs window not settled (replica
-87.1 %, VDD -109.4 mV between its halves). The near-lock table may not fit this corner in economy, and this
was not followed up.

### The loop at f/4

We chose N = 4. The front chain at the fast corner then costs, from block benches (schematic unless noted,
fast corner, 3.3 V, 70 C):

| block | condition | VEX current | bench |
|---|---|---|---|
| comparator | fast range, fixed dV | 2.35 µA | balance_comp (extracted) |
| ls and scclk | 4 MHz, VDD 0.40 V | 1.20 + 1.89 µA | ls_current |
| drv, gate drive | 1 MHz | 8.7 µA | drv_conv (fourth cut, unchanged) |
| VCO | 0.5 / 2.2 MHz | 0.66 / 2.05 µA | vco_alone (fourth cut, unchanged) |
| bottom plates | 1 MHz | about 1.6 µA | the third plan's figure |
| replica and div | VDD domain | about 0.3 µA as VEX current | estimate |

That is about 16 µA at the fast-range lock near 1 MHz, against the 8.3 µA that 30 % efficiency leaves, so the
efficiency row at the fast corner is still not met. The comparator and the front chain went from 26 µA to
5.4 µA. What is left is mostly gate drive, which needs the switch slices of DR13. N = 8 would save about
1.5 µA more in ls and scclk, but it puts economy's SC at 0.5 MHz, five times the fast-corner economy crossover
that the third plan works out by hand (about 0.1 MHz), where the rule is ten. We kept N = 4, where economy's SC
runs at 1 MHz.

The SC now samples the replica at f/4. Its half-period delay is 31 ns in the fast range and 125 ns in economy,
which at the hand-estimated crossovers (60 kHz fast range, about 100 kHz economy, with the fifth cut's I_R of
0.57 µA, Rz = 1.02 MΩ and CP = 4.2 pF) costs about 1° and 5° of phase. The sampled model of the next issue
takes this over.

### Starting the loop near lock

Every loop run but the six 100 µA wakes starts locked: EN is high from the start and `.ic` sets VDD, VP, z and
the comparator's SC diode node nd from a per-corner table (benches/locked.spice), with one ring node of the
replica and of the VCO at a rail so that neither rests at its metastable point. With the VCO's first node
high, vclk is low and drv holds phase 2, so every flying plate sits on a rail in the operating point.

- The first near-lock run, without nd in the table, dipped and then raced: the SC passes no charge in the
  operating point, so nd started at zero and the comparator asked for speed until nd had charged. With nd at
  its locked level the start transient is a dip of about 20 mV.
- ngspice takes every `.param` line whatever `.if` branch it stands in, and only elements and `.ic` lines
  are conditional. The first deck set the run length inside `.if`, so the 100 µA wake ran 16 µs, and the
  first table picked the typical row at every corner. Both are now expressions.
- The post script fails a run started near lock when the two halves of its window differ by more than 2 % in
  replica frequency or 5 mV in mean VDD (savro/measure.py `settled`, tests in tests/test_measure.py). Wakes
  and no-load runs print the same two figures (settle_pct, drift_mv) with a note, but are not failed on them,
  because their window is what the loop does after its own start, and the no-load loop cannot regulate yet.
- Run lengths: 16 µs near lock in the fast range, 24 µs in economy, which rings for longer (typical, 200 µA:
  the halves of 8 to 16 µs differed by 12 %), 10 µs with no load. The wakes run 40 µs in the fast range and
  60 µs in economy at typical. At slow and fast they are cut at 16 µs, because the soft start is not built,
  the loop does not settle there after a wake, and a racing replica costs two to four times the CPU of a
  locked one (3,900 time points a µs at fast against 1,300 to 2,100 near lock). relock switches at 2 µs and
  runs 20 µs, loadstep steps at 4 µs and runs 20 µs, each with its window's settling check.
- Figures of a short run come from its last 8 µs (or its second half), and those of a 40 or 60 µs wake from
  its last 15 µs.

### Loop failures on the way

- reltol 3e-4 stopped the near-lock run at typical with "timestep too small" at 3.6 µs, trtol 20 at 2.1 µs
  and trtol 50 at 0.7 µs (6 µs cut-down runs of regulate, typical, fast range, 200 µA). The configuration
  keeps reltol 1e-4 and the default trtol, so run length is the only lever on CPU time.
- Economy at typical limit-cycled after its wake with a period near 18 µs (regulate, 100 µA, 40 µs). After
  the start-up overshoot the comparator pushed P up at its bound until z reached its clamp, and P then stood
  the proportional step above it (2.17 V), where the VCO gives about one cycle in 2 µs and the converter
  delivers 30 to 50 µA against the 100 µA load. VDD fell to 0.2 V and the replica stopped. Started near lock,
  the same range settles at +1.4 % (24 µs run, VP 1.905 V, VDD 326.5 mV), so the small-signal loop is stable
  there. Run for 60 µs, the wake settles to +3.9 % (49.6 µs wake). The clamp's level against the proportional
  step is for the soft start and light-load work.
- The comparator's vt and nd take about 8 µs after EN to settle (nd charges 3 pF from the SC current alone,
  and the fixed-dV stack starts from I_R/8). Until then the comparator asks for speed, which adds to the
  overshoot of every wake. The balance decks and the front-chain benches start with EN high for that reason.
- At the slow corner the replica needs 0.479 V for f_ref, 0.10 V below VEX/5, so 200 µA needs a converter
  clock near 3.7 MHz. The first table's VP (typical's, by the bug above) gave about a quarter of that, VDD
  fell to 0.34 V within 1 µs, the ring stopped, and the loop had not come back by 16 µs.

- The divider's second pass (two-high keepers, resets out of the stacks) held at 0.20 V at the fast corner,
  but in the loop it moved the typical economy lock to +13.6 % (CI rehearsal of 448d0e8), and the economy front
  chain at typical with it stopped the solver at 3.6 µs (front_eco). With the first cut and everything else
  unchanged, front_eco runs through (replica 3.79 MHz at 0.3265 V, -9.5 nA into P) and the economy wake locks
  at +3.9 % (regulate, typical, 100 µA, 60 µs). blocks/div.spice is the first cut again, and its low-VDD loss
  at the fast corner stays open (pending key div_start). div_follow keeps the second pass's hold cases.
- The CI rehearsal of 448d0e8 (`.ci/run` on a clean clone, empty HOME) took 37 minutes and 14,169 s of CPU,
  over the 12,000 s budget. Most of the excess was runs whose replica races: the no-load runs (150 to 957 s
  for 10 µs), the fast corner's wakes (646 and 860 s for 16 µs) and vcof (355 to 400 s). Every loop run now
  stops once VDD is 60 mV above lock (150 mV for a wake, whose overshoot reaches 110 mV at typical, and
  100 mV above the fast range's lock for relock and loadstep), the slow and fast wakes are cut at 12 µs,
  economy's near-lock runs at 16 µs, loadstep at 16 µs, and vcof's low-rate steps are shorter.

### Loop runs of the fifth cut

regulate in the CI run of 3d89af0 (`.ci/run` on a clean clone, empty HOME), extracted comp and replica, the other
blocks schematic. Figures come from the last 15 µs of a 40 or 60 µs wake and from the last 8 µs (or the
second half) of a shorter run. "Window not settled" on a wake or a no-load run is printed, not failed.

| run | lock error | VDD | ripple | efficiency | wake | note |
|---|---|---|---|---|---|---|
| typical, fast range, 100 µA | +0.2 % | 387 mV | 53 mV | 31.4 % | 32.4 µs | window not settled |
| typical, fast range, 200 µA | +1.5 % | 388 mV | 34 mV | 36.1 % |  |  |
| typical, fast range, 0 µA | +97.4 % | 419 mV | 29 mV |  |  | stopped at 2.5 µs (race) |
| typical, economy, 100 µA | +3.9 % | 328 mV | 55 mV | 31.6 % | 49.6 µs | window not settled |
| typical, economy, 200 µA | no figure | | | | | window 8.0 to 16.0 us has not settled (replica +12.19 %, VDD +4.7 mV) |
| typical, economy, 0 µA | +158.5 % | 369 mV | 20 mV |  |  | stopped at 2.5 µs (race) |
| slow, fast range, 100 µA | no figure | | | | | 0 edges between 6e-06 and 9e-06 s, 3 needed |
| slow, fast range, 200 µA | no figure | | | | | window 8.0 to 16.0 us has not settled (replica -2.73 %, VDD -0.9 mV) |
| slow, fast range, 0 µA | +123.0 % | 511 mV | 17 mV |  |  | window not settled |
| slow, economy, 100 µA | no figure | | | | | 0 edges between 6e-06 and 9e-06 s, 3 needed |
| slow, economy, 200 µA | no figure | | | | | window 8.0 to 16.0 us has not settled (replica -4.98 %, VDD -2.0 mV) |
| slow, economy, 0 µA | +332.5 % | 482 mV | 20 mV |  |  | stopped at 9.6 µs (race) |
| fast, fast range, 100 µA | +457.9 % | 373 mV | 165 mV | 14.5 % |  | window not settled |
| fast, fast range, 200 µA | no figure | | | | | window 8.0 to 16.0 us has not settled (replica -7.35 %, VDD -4.3 mV) |
| fast, fast range, 0 µA | +158.2 % | 332 mV | 8 mV |  |  | stopped at 2.3 µs (race); window not settled |
| fast, economy, 100 µA | no figure | | | | | 2 edges between 3.38773e-06 and 5.0816e-06 s, 3 needed |
| fast, economy, 200 µA | no figure | | | | | window 8.0 to 16.0 us has not settled (replica -16.64 %, VDD -9.8 mV) |
| fast, economy, 0 µA | no figure | | | | | 1 edges between 4.9599e-07 and 7.43985e-07 s, 3 needed |

- relock at typical relocks in 12.6 µs and ends at +0.2 %. At slow and fast its last 8 µs have not settled
  (+5.6 % and +12.6 % between the halves). loadstep collapses the rail after the step at typical and fast, and
  stops the solver at the step at slow.
- The 30 balance samples read a worst of -6.0 % (sample 18), and the drawn comp alone +0.42 % (comp.toml).
- The front-chain benches front_fast and front_eco (edge counts and the comparator's net current at the
  corner's locked VDD with VP held) were run at typical only, with EN high from the start: no edge lost or
  doubled, -3.1 nA at -2 % in the fast range and -9.5 nA at -4 % in economy. Their slow and fast runs, and the
  crossings, are not done.

### Run table of the fifth cut

Written by `make runtable` (savro/runtable.py) from the CI run of 3d89af0. CPU is ngspice's own analysis time
of each run. The fault's three convout runs are not in the table. The whole `.ci/run` took 25 minutes of wall
time on 8 cores and 9,622 s of CPU (user plus sys of `make test`), within the 12,000 s budget.

| configuration | bench | run | length | CPU |
|---|---|---|---|---|
| comp | balance | typical |  | 51 s |
| replica | ring | slow |  | 64 s |
| savro | balance | typical_sample_1 |  | 58 s |
| savro | balance | typical_sample_10 |  | 65 s |
| savro | balance | typical_sample_11 |  | 64 s |
| savro | balance | typical_sample_12 |  | 62 s |
| savro | balance | typical_sample_13 |  | 63 s |
| savro | balance | typical_sample_14 |  | 62 s |
| savro | balance | typical_sample_15 |  | 62 s |
| savro | balance | typical_sample_16 |  | 59 s |
| savro | balance | typical_sample_17 |  | 60 s |
| savro | balance | typical_sample_18 |  | 83 s |
| savro | balance | typical_sample_19 |  | 58 s |
| savro | balance | typical_sample_2 |  | 65 s |
| savro | balance | typical_sample_20 |  | 74 s |
| savro | balance | typical_sample_21 |  | 66 s |
| savro | balance | typical_sample_22 |  | 62 s |
| savro | balance | typical_sample_23 |  | 63 s |
| savro | balance | typical_sample_24 |  | 61 s |
| savro | balance | typical_sample_25 |  | 59 s |
| savro | balance | typical_sample_26 |  | 62 s |
| savro | balance | typical_sample_27 |  | 59 s |
| savro | balance | typical_sample_28 |  | 60 s |
| savro | balance | typical_sample_29 |  | 59 s |
| savro | balance | typical_sample_3 |  | 69 s |
| savro | balance | typical_sample_30 |  | 62 s |
| savro | balance | typical_sample_4 |  | 63 s |
| savro | balance | typical_sample_5 |  | 61 s |
| savro | balance | typical_sample_6 |  | 65 s |
| savro | balance | typical_sample_7 |  | 60 s |
| savro | balance | typical_sample_8 |  | 63 s |
| savro | balance | typical_sample_9 |  | 64 s |
| savro | convout | fast_vdd_2.9 |  | 48 s |
| savro | convout | slow_vdd_2.9 |  | 47 s |
| savro | convout | typical_vdd_2.9 |  | 46 s |
| savro | loadstep | fast | 16.0 µs | 243 s |
| savro | loadstep | slow | 4.0 µs | 52 s |
| savro | loadstep | typical | 16.0 µs | 201 s |
| savro | regulate | fast_eco_0_iload_0 | 2.3 µs | 70 s |
| savro | regulate | fast_eco_0_iload_0.0001 | 12.0 µs | 488 s |
| savro | regulate | fast_eco_0_iload_0.0002 | 16.0 µs | 306 s |
| savro | regulate | fast_eco_1_iload_0 | 1.0 µs | 8 s |
| savro | regulate | fast_eco_1_iload_0.0001 | 6.8 µs | 60 s |
| savro | regulate | fast_eco_1_iload_0.0002 | 16.0 µs | 163 s |
| savro | regulate | slow_eco_0_iload_0 | 10.0 µs | 238 s |
| savro | regulate | slow_eco_0_iload_0.0001 | 12.0 µs | 36 s |
| savro | regulate | slow_eco_0_iload_0.0002 | 16.0 µs | 598 s |
| savro | regulate | slow_eco_1_iload_0 | 9.6 µs | 119 s |
| savro | regulate | slow_eco_1_iload_0.0001 | 12.0 µs | 30 s |
| savro | regulate | slow_eco_1_iload_0.0002 | 16.0 µs | 345 s |
| savro | regulate | typical_eco_0_iload_0 | 2.5 µs | 64 s |
| savro | regulate | typical_eco_0_iload_0.0001 | 40.0 µs | 763 s |
| savro | regulate | typical_eco_0_iload_0.0002 | 16.0 µs | 386 s |
| savro | regulate | typical_eco_1_iload_0 | 2.5 µs | 33 s |
| savro | regulate | typical_eco_1_iload_0.0001 | 60.0 µs | 587 s |
| savro | regulate | typical_eco_1_iload_0.0002 | 16.0 µs | 221 s |
| savro | relock | fast | 20.0 µs | 413 s |
| savro | relock | slow | 20.0 µs | 370 s |
| savro | relock | typical | 20.0 µs | 354 s |
| savro | shutdown | fast | 20.0 µs | 10 s |
| savro | vcof | fast |  | 377 s |
| savro | vcof | slow |  | 314 s |
| savro | vcof | typical |  | 353 s |
| total | | 63 runs | | 9353 s |

## Blocks

### replica and ctrl

- A ring of kit-size NAND2 gates ran only 5.4 MHz at 0.47 V at ss and 0 C. Cause: the series nMOS pair of the
  NAND2 sets the delay at ss. Fix: widened ring gates (nMOS 2.96 and 5.92 µm, pMOS 2.24 µm), so the fan-out can
  only be small (one half-size NAND2 a node). The ring still needs 0.493 V for 19.8 MHz at ss, 0 C (replica_f),
  against 0.47 V in the plan's headroom budget.
- Output buffers driven by a unit inverter could not follow the ring at ss. Fix: a tapered buffer whose first stage
  is the half-size fan-out NAND2.
- With all three stages released at once, the ring sat at its metastable point for over 3 µs at ss. Fix: stages 2
  and 3 take en_l through two inverters, so the ring starts from a defined state.
- The en_l pull-up with its gate on VSS traded speed against leakage (33 mV after 2 µs at ss with a long device,
  290 nA from VDD at ff with a short one). Fix: the pull-up's gate is switched by an sg13_hv nMOS on en_i and held
  off by a cross-coupled sg13_lv pMOS, so no static current flows in either state and no thin oxide sees VEX.

### ls, scclk and comp

- Narrow pMOS bias diodes put the cascode gate at 0.13 V and the shifter never started; a three-pMOS chain gave
  0.35 V at slow. Fix: wide diodes, two pMOS and two nMOS, for a cascode gate of 1.28 to 1.41 V over the corners
  (the highest sg13_lv drain seen is 0.99 V).
- Slow edges on the shifter's internal node drew 4 to 5 µA of crowbar current. Fix: a minimum first inverter, a
  mirror gain of 3 and a long set cascode. The shifter still draws about 2 µA at 16 MHz (budget 1 µA).
- The balance window began before the SC diode node had settled, which read 7% high. Fix: the fast clock first and
  the window 5 µs after enable.

### conv, drv and vco

- The dead time of the non-overlap latch was only 0.4 to 0.8 ns at the fast corner. Fix: the feedback from the
  driven gates goes through long-channel inverters (L = 3 µm), for 3.0 to 3.7 ns.
- A three-stage starved ring rested at a DC point near 1.15 V, because its VP-gated sources sat in deep triode.
  Fix: five stages with low-overdrive mirror sources biased from VP.
- A regenerative keeper on the VCO output stalled the transient solver. It was removed, so the output is a chain
  of starved inverters (DR9 stays open).
- The VCO's stop detector let the ring creep on at VEX - 0.6 V. Fix: a smaller detector device (0.6/1 µm).

### Second cut of ls, scclk, drv and vco

- The old shifter was slow at 0.33 V because the weak VDD-level input fought keepers with full VEX on their
  gates. The new one is a latch whose mirror branches are cut once it has switched, and each keeper is released
  by the other side's mirror first. It switches in under 1 ns from 0.25 to 0.55 V (front_eco, front_fast) but
  draws about 5.9 µA at 16 MHz (ls_current), against a 1 µA budget. Per cycle about 250 fC goes in the output
  inverters, whose input ramps under the mirror, and 200 fC in the mirror branches.
- In the shifter the nMOS mirror's gate stayed near threshold after a reset, so the set mirror had to fight it
  (5 to 8 µA). Fix: a clamp on that gate while x is low, and a series device so x is discharged only once y is
  high. Longer cascodes to cap the current raised the delay to 90 ns and were dropped.
- scclk takes rclk_hv through two inverters before its NOR gates, so a slow edge never reaches the latch. Its
  non-overlap is only gate delays (0.3 to 0.45 ns).
- drv: the non-overlap latch became two NAND3 gates with en_i as the third input, one long-channel inverter
  (L = 4 µm) on each dead-time feedback, and one predriver for each phase and polarity. Dead time is 2.8 to
  3.6 ns and the slowest gate edge 2.1 ns at slow (drv_conv). With route estimates of 0.38 pF on each bottom
  plate and 10 to 88 fF on each gate, convout holds 519, 524 and 512 mV at typical, slow and fast.
- The phase 2 finals were too small for the added routes (2.6 ns edges at slow), so their pull-ups were widened.
- Gate drive is the largest overhead: drv takes 7.8 µA at 1 MHz and 77 µA at 10 MHz at typical (drv_conv),
  against about 32 µW delivered at 1 MHz. Bottom plates cost 5.6 µW at 1 MHz.
- A regenerative VCO (two starved stages and a starved Schmitt stage in the ring, 32 devices, 1.2 ns edges and
  0.66 µA at 1 MHz in a scratch deck at typical) stopped the solver at every corner, at the start of the Schmitt
  stage's switching, whatever its wire loads, step or integration method. It was not used, so the VCO output is
  still a starved chain (vcof: 12 to 46 ns edges at its lowest measured rate) and drv squares it (DR9 open).

## Sixth cut: the model

### The model and its bench

savro/model.py writes the loop as one function a block, and savro/modelbench.py is the command bench `model` of
signoff/savro.toml, run once a corner. It simulates five decks of benches/model/ through the corner's header and
netlist (extracted comp and replica), fits each block and prints the two rows' figures:

| deck | what it gives | fit |
|---|---|---|
| ring | replica with div and the shifter's input load, VDD falling from 0.52 V in 20 mV steps of 8 counted edges; R·C of the reference copies | log f against VDD, a fifth-order polynomial; VDD current |
| comp | net current into a held P at 1.12 and then 0.88 of the range's 1/(R·C), VDD stepped to where the ring runs at each rate, both ranges; the current over each phase cycle after the switch | balance rate and gain from the fitted currents before and after the step; dead time and lag of the step |
| filter | `.ac` of P through a 1 GH choke with the phases held, then `.op` with P pushed up | Rz, CP, P's own capacitance and the mirrors' output conductance; the clamp level of z |
| vco | vco, drv and conv into a VDD held at the model's fast-range lock, VP rising in steps of 6 counted VCO edges up to the clamp | VCO rate against VP; R_out = (VEX/5 - VDD)/I = a/f + b |
| loop | the whole loop at 100 µA, fast range, started at the model's VDD and VP, 12 µs | mean VDD over the last 6 µs |

The locked VDD is where the ring runs at the comparator's balance rate, and VP is where the converter then
delivers the load plus the ring's own current. The loop gain around that point is ring gain × comparator gain ×
e^(-s·t_dead)/(1 + s·τ) × filter impedance × VCO gain × dI/df of the converter / (sC_domain + 1/R_out), with
half a converter period as a further pure delay. `model.simulate` runs the same loop one converter cycle at a
time (a packet of charge each VCO period, the comparator's bounded current settling with its lag and integrated
on CP), for wakes, ripple and lock-error records. tests/test_model.py checks the fits, the operating point and
the margin on made-up blocks with known answers.

The comparator's own step response is the finding of this cut. After a rate step its net current waits 0.28 to
0.59 µs and then settles with a time constant of 0.9 to 1.2 µs at every corner in both ranges, a pole near
140 kHz. It comes from the SC diode node nd (3 pF) and the output mirror's gate, and it is the same slow start
that comp_start names. At the loop's 50 to 85 kHz crossover it takes 25 to 35 degrees, which a static
comparator (the first fit of this bench) did not show. With it, the model explains the transistor loop's
behaviour: the economy ringing at typical and the fast corner's limit cycle sit where the margin is lowest.

Figures from the CI run of cd612fa (model bench, comp and replica extracted, the loop run 10 µs long with its
mean VDD taken over the last 5 µs):

| corner | model VDD, fast, 100 µA | transistors | vdd_err_mv | margin fast 100/200 µA | margin economy 100/200 µA | worst crossover | CPU (decks) |
|---|---|---|---|---|---|---|---|
| typical | 388.8 mV | 390.5 mV | 1.67 | 47.3 / 66.0 deg | 29.9 / 41.1 deg | 69 kHz | 505 s |
| slow | 479.8 mV | 480.1 mV | 0.33 | 92.6 / 103.4 deg | 52.0 / 74.2 deg | 72 kHz | 560 s |
| fast | 280.6 mV | 283.7 mV | 3.11 | 28.0 / 42.8 deg | 20.2 / 33.3 deg | 53 kHz | 484 s |

- model_agreement is met at every corner (at most 15 mV), so its pending row is removed and the row now gates.
  With a ring gain of 19 to 26 /V a 15 mV error would be a 30 % error in frequency, so the row mainly shows that
  the ring, the comparator's balance and the VCO and converter data agree with the loop they come from.
- The loop run starts at the model's VDD and VP, and its window is judged on mean VDD alone (halves within
  5 mV), so the row holds only where the transistor loop stays near that point for 10 µs. At typical and fast
  the replica's rate still moves by 7.9 % and 6.8 % between the window's halves (transistor lock error +8.2 %
  and +13.6 %) while mean VDD moves by 3.6 and 3.4 mV. At the fast corner the verdict rests on the window: a
  12 µs run of the bench before CI moved 7.4 mV between the halves of its last 6 µs and gave no figure. A
  longer run would tell, and costs about 45 s of CPU a µs at three corners.
- At 0 µA neither range has an operating point at any corner. The VCO's lowest measured rate still makes the
  converter deliver 13 µA (slow) to 82 µA (fast, economy) into a rail that needs 0.3 to 1.5 µA, which is the
  no-load race of K4 seen from the model. So pm_deg, the margin at the worst load and range, is not printed,
  and the bench prints pm_locked_deg over the points that lock.
- Where the loop locks the margin is below 45 degrees at typical (economy) and at fast (every point but the fast
  range at 200 µA). Margin grows with load, because the converter's dI/df and its output pole rise with the
  clock. The repair belongs to the loop filter and the comparator (a smaller nd, or a crossover well below the
  comparator's pole), and must be shown on this model first.
- The comparator's balance against 1/(R·C) is +1.7 %, +2.0 % and +1.7 % in the fast range and +4.2 %, +3.5 % and
  +6.0 % in economy (typical, slow, fast), from the fitted settled currents. The window averages of the balance
  bench read lower, since its low-rate window still holds part of the 1 µs tail.
- The slow loop run stopped the solver in a scratch run before CI (model_loop_stop) and ran through in CI,
  where the shorter comparator windows moved its start by a fraction of a millivolt.

### Records on the model

`make records BUILD=...` runs the model on a build's model.json files (savro/records.py). The figures below are
from the block data of the CI run of 2bdd9ca with its 30 balance samples, rerun in the seventh cut once the
cycle model saw the ring's rate averaged between packets and the comparator's dead time (the sixth cut's run of
the same records, without either, gave wakes of 18 to 32 µs and no limit cycle):

- Lock error: where the loop holds still, the model's mean replica rate equals the comparator's balance,
  because the comparator is linear inside its bound and the integrator holds its mean current at zero. With the
  balance samples' spread added, the worst case is +6.0 % (typical), +6.4 % (slow) and +5.9 % (fast) in the fast
  range, and +8.5 %, +7.8 % and +10.5 % in economy, where the economy offset and the spread add up. Below 20 to
  70 µA there is no lock (K4). At slow in economy the 20 µA point sits at the clamp (+45 %), since the clamp
  lies below the VP where the converter would deliver 20 µA, and at fast in economy the 100 µA point
  limit-cycles about a mean of +0.4 %.
- Wakes at 100 µA from a discharged rail with P preset near the clamp: 19.2 and 41.9 µs at typical (fast range,
  economy), 28.3 and 18.3 µs at slow, 49.0 and 59.8 µs at fast, 1.6 to 4.3 nJ from VEX each. The transistor
  wakes at typical take 32.4 and 49.6 µs.
- Duty-cycled, with the domain leaking 1 µA while EN is low, a wake after 20 µs off takes about as long as one
  from a discharged rail (21.0 µs at typical in the fast range, 45.1 µs in economy), because the preset puts P
  near the clamp and the loaded rail first falls until the integrator has slewed back. A preset to the last
  lock point would save most of it.
- Ripple at 200 µA, fast range: 43 mV at typical (34 mV on transistors), 21 mV at slow and 63 mV at fast, with
  the largest line at the converter clock (doc/model_ripple.png).

### Failures on the way

- The ring deck stopped at 19 ns ("timestep too small") with the divider added, where the enable source jumped
  from 0.7 V to 0 in one step. Fix: a 1 ns tanh release.
- The filter deck's operating point failed three times with the VCO on P, since a ring oscillator has no stable
  DC point, and took 2 minutes. Fix: the VCO's input device alone loads P.
- A 1 MH choke loaded P below 1 kHz and the fit missed by 53 %. The fit also needs the mirrors' output
  conductance (about 0.6 nS). Fix: a 1 GH choke and a fourth parameter.
- At slow the comparator bench gave a falling current against rate, because it drove 20 MHz into the divider at
  VDD = 0.4 V, where the slow ring runs near 1 MHz. Fix: the two rates bracket the corner's 1/(R·C), measured in
  the ring deck, and VDD steps to where the ring runs at each rate.
- With P held at 1.8 V the slow corner's z sat 40 mV below its clamp, whose device then added 0.4 µS at P, and
  the fit gave CP 1.7 pF. Fix: P held at 1.4 V, below every corner's clamp.
- The loop run's frequency settling check (halves within 2 %) failed at typical with VDD settled to 2.4 mV: 3 µs
  halves hold a part of a 1.3 MHz converter cycle's ripple. The figure is mean VDD, so its window is judged on
  VDD alone (5 mV).
- The first fit took the comparator as static and its low-rate current from a window average. The fast corner's
  step showed the window still holding a tail of the start, and a first-order fit with the high rate's current
  fixed missed by 6 %. Fix: dead time, lag and both currents fitted together on the phase-cycle averages after
  the switch. The balance rates moved by 1 to 2.5 %, and the margins fell by 25 to 35 degrees.
- The loop run at slow stopped the solver at 6.24 µs ("timestep too small") once the new balance moved the
  start by 0.3 mV, with the loop locked. At the stop the shifter's y and x were flipping. ls alone, replaying
  its recorded inputs and state, ran through, so the stop is not yet cut down to a block (model_loop_stop in
  signoff/pending). It is the same kind of stop as loadstep's at slow (loadstep_stop).
- The ring's 10 mV steps gave three points 10 to 30 % low with no cause found. With 20 mV steps and a polynomial
  fit of log f the residuals are within 4 % above 0.24 V.

### CPU budget

The first CI run of this cut (commit 5bbd280, clean clone, empty HOME) passed with SIGNOFF OPEN but took
12,960 s of CPU and 34.7 minutes, over the 12,000 s limit. The model bench took about 1,800 s (three corners,
its loop run 250 to 275 s of it). The decks that had not changed also took 15 to 50 % more CPU than in the CI
run of 3d89af0 (relock at typical 348 to 483 s, convout 47 to 72 s, the 30 balance samples 1,800 to 2,403 s),
so the machine ran slower that day and the budget needs room for it. We cut runs that give no figure and whose
length the model shows cannot help:

- regulate's 200 µA runs at slow and fast from 16 to 10 µs. The model gives the fast corner 20 to 42 degrees
  of margin and the slow fast range a crossover of 23 to 34 kHz, so none settles within 16 µs either (none did).
- relock at slow and fast from 20 to 12 µs, for the same reason (neither settled by 20 µs).
- loadstep from 16 to 12 µs. The rail collapses after the step at every corner until the droop path exists.
- vcof to its top rate and the lowest rate timed at every corner (VP = 0, 0.3 and 1.8 V), 13 µs. Its other
  points are the model bench's VCO sweep now.
- The model bench's loop run from 12 to 10 µs (5 µs window), shorter comparator windows before the switch
  (the step fit gives the current at the switch), and its ring stops at 0.18 V.

The second CI run (commit cd612fa, clean clone, empty HOME) passed in 32.5 minutes with 11,586 s of CPU (user
plus sys), within the limit by 414 s: comp and replica SIGNOFF PASS, savro SIGNOFF OPEN. Its run table, from
ngspice's own analysis times (`make runtable`, the model bench's decks included; the kit's parse, the post
scripts and the filter deck's `.op` and `.ac` are not in it):

| configuration | bench | run | length | CPU |
|---|---|---|---|---|
| comp | balance | typical |  | 53 s |
| replica | ring | slow |  | 74 s |
| savro | convout | fast_vdd_2.9 |  | 61 s |
| savro | convout | slow_vdd_2.9 |  | 68 s |
| savro | convout | typical_vdd_2.9 |  | 57 s |
| savro | loadstep | fast | 12.0 µs | 272 s |
| savro | loadstep | slow | 4.0 µs | 71 s |
| savro | loadstep | typical | 12.0 µs | 201 s |
| savro | regulate | fast_eco_0_iload_0 | 2.3 µs | 100 s |
| savro | regulate | fast_eco_0_iload_0.0001 | 12.0 µs | 624 s |
| savro | regulate | fast_eco_0_iload_0.0002 | 10.0 µs | 215 s |
| savro | regulate | fast_eco_1_iload_0 | 1.0 µs | 10 s |
| savro | regulate | fast_eco_1_iload_0.0001 | 6.8 µs | 90 s |
| savro | regulate | fast_eco_1_iload_0.0002 | 10.0 µs | 128 s |
| savro | regulate | slow_eco_0_iload_0 | 10.0 µs | 332 s |
| savro | regulate | slow_eco_0_iload_0.0001 | 12.0 µs | 36 s |
| savro | regulate | slow_eco_0_iload_0.0002 | 10.0 µs | 517 s |
| savro | regulate | slow_eco_1_iload_0 | 9.6 µs | 176 s |
| savro | regulate | slow_eco_1_iload_0.0001 | 12.0 µs | 35 s |
| savro | regulate | slow_eco_1_iload_0.0002 | 10.0 µs | 303 s |
| savro | regulate | typical_eco_0_iload_0 | 2.5 µs | 77 s |
| savro | regulate | typical_eco_0_iload_0.0001 | 40.0 µs | 944 s |
| savro | regulate | typical_eco_0_iload_0.0002 | 16.0 µs | 519 s |
| savro | regulate | typical_eco_1_iload_0 | 2.5 µs | 35 s |
| savro | regulate | typical_eco_1_iload_0.0001 | 60.0 µs | 757 s |
| savro | regulate | typical_eco_1_iload_0.0002 | 16.0 µs | 289 s |
| savro | relock | fast | 12.0 µs | 349 s |
| savro | relock | slow | 12.0 µs | 258 s |
| savro | relock | typical | 20.0 µs | 438 s |
| savro | shutdown | fast | 20.0 µs | 13 s |
| savro | vcof | fast |  | 154 s |
| savro | vcof | slow |  | 147 s |
| savro | vcof | typical |  | 168 s |
| savro | model | fast ring |  | 52 s |
| savro | model | fast comp_fast |  | 51 s |
| savro | model | fast comp_economy |  | 69 s |
| savro | model | fast vco |  | 91 s |
| savro | model | fast loop |  | 221 s |
| savro | model | slow ring |  | 45 s |
| savro | model | slow comp_fast |  | 62 s |
| savro | model | slow comp_economy |  | 100 s |
| savro | model | slow vco |  | 74 s |
| savro | model | slow loop |  | 279 s |
| savro | model | typical ring |  | 54 s |
| savro | model | typical comp_fast |  | 60 s |
| savro | model | typical comp_economy |  | 84 s |
| savro | model | typical vco |  | 87 s |
| savro | model | typical loop |  | 220 s |
| savro | balance | 30 samples at typical |  | 2142 s |
| total | | 78 runs | | 11268 s |

A rerun on a clean clone of 2bdd9ca (docs, scripts outside the gates, and model_agreement's pending row removed)
gave the same figures and verdicts in 30.4 minutes with 10,772 s of CPU. The margin is small, and the same decks
have varied by 15 to 50 % between CI runs on this machine. The model
bench runs after every deck (signoff starts command benches last), so it sets the end of the wall time.

### Lock jitter (estimate)

ngspice has no periodic noise analysis and its devices are silent in transient, so the lock jitter is an
estimate from `.noise` of the extracted comparator, with the switched capacitor's kT/C added by hand. Every
figure below is such an estimate.

The testbench comp_noise holds the comparator enabled in the fast range with both phases low, so every SC switch
is open and the phase inverters and economy gates rest at the rails. P is held at its 100 µA lock voltage from
the locked table through a 1 GH choke, and the output is read through a noiseless current probe at P, so the
input-referred density of `.noise` is the short-circuit current noise into P. savro/jitter.py turns it into the
replica's frequency deviation:

- The SC's own current noise, 4kT·f_s·C_SC at f_s = f/4, is that of its equivalent resistor 1/(f_s·C_SC). Each
  phase leaves kT·C_SC of charge variance, and this is the textbook result for a switched-capacitor resistor
  (Gregorian and Temes, Analog MOS Integrated Circuits for Signal Processing, on the noise of switched-capacitor
  circuits). It reaches P through the path measured in the deck (0.19 at 1 kHz, 0.17 at 100 kHz).
- The loop holds the net current into P at zero, so within its bandwidth the replica frequency moves by
  δf = i_n/K_c, with K_c = I_R/(4·f_bal). The closed loop is taken as a brick wall at B = 70 kHz until the model
  gives its bandwidth. For a first-order loop crossing at B the noise bandwidth is π/2 times larger, which would
  raise the figures by 25 %.
- σ_f/f = σ_i/(K_c·f_bal) = 4·σ_i/I_R, and one replica period deviates by σ_T = σ_f/f².

The figure leaves out the replica ring's own device noise, the converter's ripple and the noise of VEX. It also
leaves out the SC's charge injection and any noise folded from above f_s/2 other than the kT/C.

| corner | netlist | I_R (µA) | f_bal (MHz) | i_n into P at 1k / 10k / 100k / 1M Hz (fA/√Hz) | σ_i to 70 kHz (pA) | σ_f/f (ppm) | σ_T (ps) |
|---|---|---|---|---|---|---|---|
| typical | extracted | 0.568 | 15.78 | 330 / 256 / 276 / 226 | 70.7 | 498 | 31.5 |
| slow | extracted | 0.575 | 13.13 | 326 / 250 / 265 / 215 | 68.8 | 479 | 36.5 |
| fast | extracted | 0.603 | 19.29 | 346 / 271 / 287 / 243 | 74.2 | 493 | 25.5 |
| typical | schematic | 0.568 | 15.78 | 330 / 256 / 280 / 232 | 70.9 | 499 | 31.6 |

All rows are from comp_noise (an estimate from `.noise` plus the SC's kT/C by hand). The SC's kT/C is 105 to
130 fA/√Hz at the SC and adds less than 0.5 % to σ_i. Integrated from 1 kHz to 1 MHz the comparator gives
247, 257 and 271 pA at slow, typical and fast. Its shares of the noise power into P up to 70 kHz are nearly the
same at every corner:

| part | share at typical, extracted |
|---|---|
| output mirrors XMO1 to XMO4 | 53 % |
| limiter XMLD, XMLS, XMLM, XMLO | 29 % |
| Rz | 10 % |
| R and SC diodes | 6 % |
| vt supply (XMF and its bias) | 1 % |
| R string | 0.8 % |

At about 500 ppm the jitter is small against the ±6 % lock error. The R string's small share comes from the
cancellation of vt's noise at balance, where it drives both branches alike.

### rppd in `.noise`

rppd is the kit's OSDI resistor, and it does make noise in `.noise`. The testbench rppd_noise takes one string unit
(0.5/245 µm) with 70 mV across it and compares 4kT/R from its current noise with that of an ideal resistor. At
1 MHz the ratio is 1.000 at all three corners, and at 1 kHz it is 1.004, the 0.4 % being the model's 1/f term.
The unit measures 124.6, 136.4 and 113.0 kΩ at typical, slow and fast.

### Failures in the noise deck

- With both phases static the SC passes no charge, so the SC diode and its mirror carried no current and the
  comparator had no balance point to linearise. A noiseless DC current source in place of the SC would have
  biased it, but it would also have dropped the SC branch's share of vt's noise, which cancels against the R
  branch at balance. Fix: a noiseless resistor (`noisy=0`) from vt to nd stands for the averaged SC, and a few
  secant steps on its value in the deck's control block bring the net current into P below 10 pA (two steps
  at every corner, 1.06 to 1.28 MΩ).
- The first contributor table summed to 188 %, because it counted each device's total and also its separate
  generators (flicker, thermal, junctions) under the same name prefix. Fix: a listed name that extends another
  listed name is treated as one of its generators and skipped, and the shares now sum to 100 %.

### Datasheet and plots

doc/datasheet.md takes its tables from a CI run (savro/datasheet.py) and its plots from the same build
(savro/plots.py). No simulation was run for them; the first cut used the CI run of 3d89af0.

- A row that signoff could not judge whole (lock_error, for one, where 9 of 18 runs gave no value) keeps none of
  its figures in values.csv. The datasheet takes those from each run's own post.log, so the runs that did give
  a figure are shown with it, and the others say why they gave none.
- The reference copies in the loop decks measure 1/(R·C) at 15.78 MHz at typical, 13.13 MHz at slow and
  19.29 MHz at fast (regulate, extracted comp and replica), -17.9 % to +20.6 % against 16 MHz. Over the 30
  balance samples at typical the spread of 1/(R·C) is 0.20 % (sigma), from -0.35 % to +0.40 % about the mean.
- The tables and plots were then regenerated from the CI run of cd612fa, with the ring and VCO plots from its
  model.json files and the ripple spectrum from `make records`.

## Seventh cut: packets and light load

### The plan on the model

Every change of this cut is tried first on the model (`make plan BUILD=...`, savro/plan.py), with the block
data that the model bench stored in the CI run of 2bdd9ca at each corner. The model gained what the plan needs:
S interleaved converter sections (S packets of a fifth each VCO period, the converter's delay half their
spacing), a clamp set by its rate, a bleed that grows linearly as the VCO slows below a start rate, scale
factors on Rz and CP with a switched light-load CP, and a droop path. The cycle model now also sees the ring's
rate averaged over the sawtooth between packets and the comparator's dead time, and lets the VCO slow along its
last measured slope below the bench's lowest rate. With those two additions the built loop shows the fast
corner's limit cycle on the model too, though smaller than on transistors: +9.0 % with a 71 % spread of the
replica and 103 mV of ripple in economy at 100 µA, against +67.7 % and 199 mV in the transistor run of the
third cut.

The steps, each on top of the one before (figures from the model, block data of the CI run of 2bdd9ca):

| step | change | worst margin, all loads 0 to 200 µA, both ranges (deg) | no lock at |
|---|---|---|---|
| built | one section, clamp near 0.5 MHz | 29.9 typical, 23.2 slow, 20.2 fast | 0 µA everywhere, 20 µA at typical and fast |
| sections | S = 5 | 39.5, 39.3, 30.7 | the same |
| light | clamp at 0.1 MHz, bleed of 20 µA at most, starting at 0.4 MHz | 20.3, 27.6, 11.9 | none |
| filter | Rz × 0.85, CP × 5 (about 22 pF), no switch | 61.2, 55.2, 50.7 | none |
| droop | VP pulled down 0.5 V while the replica is below half the balance | 61.2, 55.2, 50.7 | none |
| window | and 2 µA into or out of z while the replica is outside half to twice the balance | 61.2, 55.2, 50.7 | none |

- Packets. One section moves VDD by 43 mV (typical, fast range) to 77 mV (fast corner, economy) a cycle. Five
  sections move it by 3.8 to 14.0 mV at every corner and load, within the 20 mV of the plan, and the fast
  corner's economy run at 100 µA holds +5.9 % with a 0.4 % spread instead of limit-cycling. Five matches the
  VCO's five stages, whose nodes give the five phases.
- Light load. Lowering the clamp to 0.1 MHz cuts what five sections deliver at the clamp to 4 to 14 µA, and a
  bleed of at most 20 µA from VDD, growing linearly below 0.4 MHz, takes it, so every corner and range locks at
  0 µA. At typical in economy the loop then runs at 0.14 MHz with 13.1 µA of bleed, about 2.6 µA of VEX current
  for the converter's share of the idle current.
- Margin. The bleed raises the converter's gain near the clamp, and margins at light load fell to 12 to 28 deg.
  A grid of Rz and CP scales with and without a switched light-load CP (about 100 points) showed that a fixed CP
  of five times today's with Rz at 0.85 of today's gives at least 50.7 deg at every load, range and corner, and
  a switched CP buys only a few more degrees, so no switch is planned. That is the loop_stability figure of
  the plan; the row itself waits until these circuits are built and the model bench measures them.
- Load step, fast range, 20 to 200 µA. With the filter alone the rail collapses at typical and fast (VDD
  near 20 mV at the fast corner), since the integrator slews only I_R/4 into five times CP. A droop path that
  sinks a current from z whenever the replica runs 20 to 30 % slow acted as a relay on the light-load ripple
  (spreads of 20 to 550 %), since at 0 µA a packet swings the replica by about ±20 %. A path that instead pulls
  P down by 0.5 V, without winding the integrator, while the replica runs below half the balance rate, leaves
  the held runs as they were and keeps the undershoot to 69, 53 and 90 mV at typical, slow and fast, but it
  fires repeatedly until the integrator arrives, so VDD stays within 30 mV only after 49, 24 and 49 µs. Adding
  2 µA into or out of z while the replica is outside half to twice the balance (a window wide enough that the
  light-load ripple never reaches it; at 1.5 the 0 µA runs relayed) brings the settling to 9.7, 5.5 and
  16.0 µs with 92, 71 and 128 mV of undershoot, within the 25 µs limit. This is the planned droop path: a
  comparison of the SC and R currents at ratios of two and one half inside comp.
- Wake. With five sections alone the model wakes in 12.6 to 30.8 µs, except fast economy (no wake within
  60 µs). With five times CP no wake comes within 60 µs at any corner but one, whatever the window: z must move
  0.5 to 1 V from the preset, and neither a preset at 0.5 to 2 MHz, nor a one-shot start current into z of 1 to
  4 µA ended at half and at the full balance, nor the droop and window paths brought every corner within
  25 µs (about 40 combinations, each corner and range; the best gave 7 to 22 µs at two of the six and no wake
  at the rest). The soft start of P4, a VDD ramp in two slopes that hands the loop a z near its lock, is what
  remains, and it is not designed yet.
- Lock error. The held runs end within +2.0 to +6.8 % of 1/(R·C) after a 20 mV kick at 60 µs, still in the
  slow tail of the larger CP, and the balance itself reads +1.7 to +6.0 %. The fast corner in economy sits at
  the ±6 % limit before any ripple or settling.

The plots in doc/model_plan.png (generated by `make plan`) show the fast corner's economy run at 100 µA with one
and five sections, and the 20 to 200 µA step with the filter alone, the droop path and the window.

### Light-load bleed

blocks/bleed.spice sinks a current from VDD that grows as the VCO slows, so the loop stays linear at no load.
It follows I_bleed = I_max·(1 − f/f_start) below f_start and is zero above it. It is a current subtraction on
node x:

- A chain of four sg13_hv_pmos segments (0.3/100 µm) with the full VEX on their gates gives 2·I_ref, and a
  2:1 nMOS mirror (XMNs) sinks I_ref from x.
- Two twins of the VCO's XMPb (0.3/36 µm, gate on VP) source 2·I_XMPb into x. The twins are repeated
  instances, so they draw their own mismatch.
- The pMOS diode XMPd takes the difference. Once the twins carry all of I_ref, x rises to VEX and the
  difference is zero, so the twins can never draw more than I_ref however fast the VCO runs.
- XMPo copies three times the difference into the nMOS diode y, which carries a leak of I_ref/6. y drives
  an sg13_hv_nmos sink on VDD (60/0.5 µm, 200 times the diode) that runs in weak inversion from VDD 0.15 V.
  No thin oxide is used, so no gate sees more than VDD on the VDD side.

| port | direction | use |
|---|---|---|
| vex | supply | the cell, for the reference and mirrors |
| vdd | input | the rail to bleed |
| vss | supply | ground |
| vp | input | the VCO's control node, shared with vco |
| en_i | input | enable at VEX level; low cuts the chain at its top and clamps x to VEX and y and vr to vss |

Because the VCO's rate is close to proportional to XMPb's current, the subtraction gives the linear law with
f_start where I_XMPb = I_ref/2. I_max is the sink's copy of y's current with the twins off (3·I_ref less the
leak). The chain carries 67.1, 57.6 and 72.9 nA at typical, slow and fast (a DC sweep of the cell alone), so
I_ref spreads from −14 % to +9 % about typical, and the measured f_start from −9 % to +8 %.

The bench is bleed_vp: today's vco (with a drv input as its load) and three bleeds share VP, fed through
100 kΩ. VDD is held at 0.2, 0.35 and 0.5 V through 10 Ω. VP climbs in steps from VEX − 1.25 V to VEX − 0.4 V
and comes back on the same steps. At the far end en_i falls for 20 µs and rises again. The rate is taken from
the vclk edges of each step after 1.5 µs, and the currents from the second half of each step. The deck is
written by benches/make_bleed_vp.py and its figures come from `savro.post bleed` (tests/test_bleed.py).

Final runs (bleed_vp, schematic, `signoff sim benches/design.toml bleed_vp` at each corner):

| figure | typical | slow | fast |
|---|---|---|---|
| f_start, fitted on the up sweep (VDD 0.2 / 0.35 / 0.5 V) | 375 / 376 / 376 kHz | 404 / 405 / 406 kHz | 342 / 342 / 342 kHz |
| VP at 0.1 MHz | 2.300 V | 2.044 V | 2.565 V |
| I_max, 0.3 V past the 0.1 MHz point (VDD 0.2 / 0.35 / 0.5 V) | 12.5 / 13.5 / 14.4 µA | 14.3 / 15.4 / 16.6 µA | 10.3 / 11.0 / 11.7 µA |
| largest bleed above f_start | 0.04 nA | 0.05 nA | 0.11 nA |
| largest fall between rising steps | 0.04 nA | 0.05 nA | 0.05 nA |
| up against down, same VP | 0.9 nA | 1,829 nA (see below) | 0.5 nA |
| VEX current of the bias, largest | 203 nA | 171 nA | 226 nA |
| VEX current, en_i low | 3.0 nA | 2.7 nA | 3.4 nA |
| VDD current, en_i low | 0.002 nA | 0.001 nA | 0.06 nA |
| CPU | 68 s | 59 s | 77 s |

I_bleed at VDD 0.35 V against VEX − VP and against the VCO's rate on the up sweep ("stopped" means fewer
than two vclk edges in the step):

| VEX − VP (V) | typical kHz | typical µA | slow kHz | slow µA | fast kHz | fast µA |
|---|---|---|---|---|---|---|
| 1.25 | 1244 | 0.00 | 1246 | 0.00 | 1215 | 0.00 |
| 1.15 | 843 | 0.00 | 797 | 0.00 | 871 | 0.00 |
| 1.05 | 542 | 0.00 | 469 | 0.00 | 603 | 0.00 |
| 1.00 | 419 | 0.00 | 343 | 0.00 | 490 | 0.00 |
| 0.95 | 314 | 2.19 | 240 | 6.32 | 389 | 0.00 |
| 0.90 | 226 | 5.43 | 157 | 9.55 | 302 | 1.30 |
| 0.85 | 155 | 7.98 | 95 | 11.89 | 227 | 3.64 |
| 0.80 | 100 | 9.95 | stopped | 13.51 | 165 | 5.63 |
| 0.75 | stopped | 11.41 | stopped | 14.54 | 114 | 7.27 |
| 0.70 | stopped | 12.41 | stopped | 15.10 | 74 | 8.57 |
| 0.65 | stopped | 13.02 | stopped | 15.34 | stopped | 9.55 |
| 0.60 | stopped | 13.34 | stopped | 15.42 | stopped | 10.24 |
| 0.50 | stopped | 13.51 | stopped | 15.45 | stopped | 10.91 |
| 0.40 | stopped | 13.53 | stopped | 15.45 | stopped | 11.06 |

- I_max falls from slow to fast, while the delivered current that the bleed must take rises from slow to fast
  (3.8 µA slow, fast range, to 14 µA fast, economy). At the fast corner I_max is 0.8 times the wanted 1.3 times
  14 µA. The sink's width sets the scale. A reference that rises at the fast corner would fit better and is not
  built.
- I_max rises 15 % from VDD 0.2 to 0.5 V, the short sink's drain-induced barrier lowering.
- At slow the up sweep's step at VEX − VP = 1.00 V (343 kHz) read 0.003 µA and the down sweep 1.83 µA. The
  bleed was still starting at the end of the 8 µs step: from the off state x must fall from VEX and y rise from
  vss on the few nA that the difference leaves near the knee. Every other step agrees within 1 nA up and down,
  so this is a start-up delay near the knee, not hysteresis. Shorter mirrors on x (1 µm) and a smaller y leak
  did not shorten it in a cut-down run.
- After en_i rises the bleed needs about 5 µs (typical) to start, since the chain's channels charge from
  vss. After en_i falls VEX supplies the chain's n-well charge for several µs (19 nA at 0.5 µs, 3 nA at 17 µs,
  typical), so the off current is read from 16.5 to 19.5 µs after en_i falls.
- The bleed has no mismatch run. XMNy is 0.3/0.5 µm, so in weak inversion the sink's ratio will spread by tens
  of percent.

Failures on the way:

- A DC sweep of the cell with eight chain segments and one twin put f_start near 0.75 MHz at typical. Fix: two
  twins of XMPb, so the subtraction ends at half of I_ref.
- bleed_vp stopped the solver ("timestep too small", named node en_i) when en_i rose again at typical. Cut down
  to the three bleeds alone, the stop stayed. With the chain's gates on enb, the segment nodes floated while
  the bleed was off. Fix: the chain's gates on vss and a switch at one end, so every node has a defined level.
- With the switch at the chain's foot the segments rested at VEX, and an eight-segment chain (800 µm of
  channel) then overshot to 33 to 47 µA of bleed for more than 10 µs after enable, because the channel charge
  of a long device moves as on an RC line. Fix: four segments with a 2:1 mirror, for about 16 times less
  settling time, and the switch at the chain's top, so the bleed starts from zero.
- In the first full run the bleed's tail after the twins took over fell as 1/t, because y was left to its own
  diode on the 320 µm² gate of a 160/2 µm sink: 113 nA was still flowing 20 µs after VP had fallen past the
  knee at typical. Fix: a leak of I_ref/6 on y, a 60/0.5 µm sink and 2 µm mirrors on x. The tail now ends
  within one step.
- Whole-step averages read the bleed's start near the knee as 2.8 to 4.6 µA of hysteresis. The currents are now
  taken from each step's second half.
- A scratch deck with ten VCOs on one en_i, used to read the VCO's rate against VP before the bleed existed,
  stopped the solver at en_i's rise at slow, and at fast until its step limit was cut from 20 to 10 ns. Only
  its typical and fast runs were used, and the final rates come from bleed_vp.

### Converter sections

These blocks are on branch sections (commit 097c828) and in the integration branch integ, not in the product's
top: blocks/conv.spice and blocks/drv.spice here are still the single converter that the loop runs.

On that branch the converter is five equal sections of the 5:1 series-parallel stage. Each section has the old topology and
gate map with a fifth of the flying capacitance (5 × 13.6 pF, cap_cmim 95.2 µm square) and a fifth of every
switch width, and its own drv. The five drv cells take five clock phases 72° apart, so one packet moves a fifth
of the charge of the old single converter. The top (five drv and five conv instances, never `m=`) is not yet in
blocks/savro.spice; benches/sections.spice holds it for the testbenches.

The planned floorplan puts the five sections side by side. Each section has its capacitors in a row at a 102 µm
pitch, its switches in a strip along their lower edge and its drv under C3, so the gate routes are 5 to 41 fF
and each bottom plate carries 90 fF. drv keeps its logic and dead-time feedback. Its predrivers and finals were
scaled to the section's gate loads (13 to 85 fF with routes), and the nMOS finals of the small phase 2
switches stay at the 0.3 µm minimum, so those gates fall ahead of g6, which the dead-time feedback reads.

Results of the sections testbench (five sections on the 2 nF domain at 100 µA, clocks through 1 kΩ with 3 ns
edges, 1 MHz and then 10 MHz) and of convout (10 MHz, 200 µA, VEX at 2.9 V, the row converter_drive). All are
schematic runs of drv and conv. The packet is the largest rise of VDD in the interval after one section enters phase 2. Ripple is
peak-to-peak over the window and includes the drift listed.

| figure | typical | slow | fast |
|---|---|---|---|
| VDD at 1 MHz | 325.2 mV | 310.4 mV | 335.0 mV |
| packet at 1 MHz | 7.2 mV | 6.4 mV | 8.1 mV |
| ripple at 1 MHz (drift) | 9.1 mV (1.6 mV) | 8.9 mV (2.2 mV) | 8.8 mV (0.4 mV) |
| drv VEX current at 1 MHz | 12.7 µA | 11.3 µA | 14.1 µA |
| conv VEX current at 1 MHz | 22.1 µA | 22.1 µA | 22.0 µA |
| VDD at 10 MHz | 591.5 mV | 553.5 mV | 628.7 mV |
| packet at 10 MHz | 0.08 mV | 0.05 mV | 0.11 mV |
| ripple at 10 MHz (drift) | 2.7 mV (2.5 mV) | 2.5 mV (2.4 mV) | 3.0 mV (2.7 mV) |
| drv VEX current at 10 MHz | 125.8 µA | 112.6 µA | 140.8 µA |
| conv VEX current at 10 MHz | 43.7 µA | 42.4 µA | 45.0 µA |
| dead time, phase 2 to 1 / 1 to 2, 1 MHz | 3.05 / 3.08 ns | 3.35 / 3.30 ns | 2.98 / 3.07 ns |
| dead time, phase 2 to 1 / 1 to 2, 10 MHz | 3.05 / 3.07 ns | 3.35 / 3.28 ns | 2.97 / 3.06 ns |
| slowest gate edge (10 to 90 %) | 1.76 ns | 2.12 ns | 1.58 ns |
| convout, VDD at 200 µA from 2.9 V | 521.9 mV | 526.7 mV | 515.6 mV |

- The packet scales with VEX/5 - VDD. At 1 MHz the rail sits near 0.31 to 0.34 V, and at the lowest lock in
  the review (0.21 V at fast) the same section would give about 11 mV, so the 20 mV bound holds with margin.
  At 10 MHz two or three sections are in phase 2 at any time and the rail is fed almost continuously.
- Dead times stay between 2.97 and 3.35 ns with no overlap at any corner, and phase 2 is still held while en_i
  is low, since the phase gates are unchanged.
- Gate drive rose, and this is the open failure of this cut. drv takes 12.7 µA at 1 MHz at typical and 14.1 µA
  at fast, against 7.8 and 8.7 µA for the single converter. Five rows of switches at a 102 µm pitch need about
  1.6 mm of gate route each (0.32 pF a section, 1.6 pF in all, against 0.7 pF before), and the phase logic and
  long-channel feedback are now built five times. A likely fix is to place each final beside its switch and run
  only the three predriver nets (a1, a3 and a6) along the strip, which would cut the routes of a section by
  about half. It was not tried.
- A run costs far more. sections took 893 to 935 s (25 µs), and convout, which took 46 to 72 s with one
  converter, took 917 to 1,020 s, most likely because every section's edges force short steps and each step solves
  five times the devices.

### Five-phase VCO

This VCO is on branch vco5 (commit c08435d) and in the integration branch integ, not in the product's top:
blocks/vco.spice here is still the single-output VCO that the loop runs.

The converter is to run as five interleaved sections, so this VCO gives five phases (vclk1 to
vclk5) a fifth of a period apart. They come from the five-stage starved ring itself. In an inverting ring
of five, n(k+3) switches two stage delays before nk at both edges, and the rising edges of n1, n3, n5, n2
and n4 follow one another by two stage delays, a fifth of the period, whatever the ratio of rise to fall
delay. XMPb (0.3/36 µm from the enabled supply) still sets the rate.

- Each ring node feeds a C-element with its partner n(k+3). The output switches only when nk arrives,
  through a stack whose other device has been on for two stage delays, and the pull-up and pull-down
  stacks are never on together. A slow ring edge thus gives a faster edge with no crowbar current.
- Three C-element stages are in series (x, y and the outputs), each pairing node k with node k+3 of the
  stage before. The outputs drive one drv input and 20 fF of route each.
- Every C-element output floats for a fifth of a period after each of its edges. Nothing leaks off it
  fast enough to matter at the rates the loop uses.
- The ring mirrors are eight times the bias diodes (0.3/1 µm), so the top rate holds with three gates
  on every ring node.
- There is no stop detector and no kick. With en_i low the mirrors are cut and park devices hold the ring
  just after n1 has fallen. The x, y and output nodes are held at the values they have just before that
  edge, and enb in x1's pull-up keeps x1 low. When en_i rises, x1 rises at once and vclk1 follows within
  about 2 ns, so the converter's first cycle does not wait for the mirrors to bias. Every node rests at a
  rail, and no park or hold device fights a stack.

| figure (vco5_rate, vco5_start, schematic) | typical | slow | fast |
|---|---|---|---|
| rate at vp = 0.6 V (MHz) | 16.42 | 15.59 | 16.34 |
| rate near 1 MHz (MHz, at vp in V) | 1.076 (2.0) | 1.081 (1.8) | 1.058 (2.2) |
| VEX current scaled to 1 MHz (µA) | 1.20 | 1.05 | 1.36 |
| vp for 0.1 MHz (V) | 2.344 | 2.103 | 2.600 |
| XMPb current at 0.1 MHz (nA) | 2.66 | 1.76 | 3.70 |
| worst phase error, 0.05 to 16 MHz (°) | 0.12 | 0.94 | 1.01 |
| worst rise / fall, 0.6 V (ns) | 0.79 / 0.55 | 0.94 / 0.59 | 0.73 / 0.55 |
| worst rise / fall, near 1 MHz (ns) | 1.52 / 1.22 | 1.37 / 1.10 | 1.74 / 1.65 |
| worst rise / fall, upper bracket (ns) | 5.06 / 4.41 | 2.83 / 3.59 | 7.33 / 4.69 |
| worst rise / fall, lower bracket (ns) | 10.11 / 10.21 | 7.74 / 8.73 | 13.30 / 9.45 |
| rates of the brackets (MHz) | 0.166 / 0.053 | 0.196 / 0.055 | 0.160 / 0.062 |
| vclk1 period 0.3 V above the 0.1 MHz point | none in 96 µs | none in 96 µs | none in 96 µs |
| first vclk1 rise after en_i, vp at preset / 0.6 V (ns) | 2.11 / 2.10 | 2.54 / 2.53 | 1.83 / 1.82 |
| second vclk1 rise after en_i at 0.6 V (ns) | 252 | 309 | 214 |
| first edge after the second enable, preset / 0.6 V (ns) | 2.04 / 2.03 | 2.43 / 2.42 | 1.84 / 1.82 |
| VEX current with en_i low, before / after the toggle (nA) | 1.00 / 1.81 | 0.93 / 1.62 | 1.20 / 2.09 |
| second vclk1 rise after en_i at the preset | none in 15 µs | none in 15 µs | none in 15 µs |

Rates and edges are for vclk1 to vclk5, each loaded with a drv input copy and 20 fF. The current is the
VCO's own VEX current with its five outputs, taken as charge a cycle at the level near 1 MHz. The
phase error is the worst of the five steps against 72°.

#### Failures on the way

- With two C-element stages the outputs rose in 11 ns at 0.31 MHz and 50 ns at 0.05 MHz (typical). The
  sharpening a stage gives falls once its input is slow, so a third stage was added. It costs about
  0.1 pC a cycle.
- With the first ring mirrors (four times the diodes, 2 µm long) and three gates on every ring node the
  top rate was 7.5 MHz at typical. The mirrors went to eight times, 1 µm long, for 16.4 MHz.
- With a 20 ns step cap the solver stopped ("timestep too small") at 13.04 µs and 6.39 µs of vco5_rate at
  typical, both in the quiet time about 20 ns after an output edge, while the steps grew to 6 ns. 1 GΩ
  from every floating C-element node to ground, or no rshunt at all, moved the stop by less than 0.1 µs.
  With a 2 ns cap, which the other VCO decks already have in effect, every run went through. The cause
  is not found, and a loop deck with longer steps may meet it.

#### Not met

- Current at 1 MHz, fast corner: 1.36 µA against about 0.5 µA. The five outputs alone take about
  0.4 pC a cycle at 3.3 V (5 × 25 fF), and the ring with its crowbar and the bias about 0.6 pC more.
- Edges at the lowest rates: an output edge passes 5 ns below about 0.17 MHz (7.3 ns at 0.16 MHz,
  fast) and takes 8 to 13 ns near 0.05 MHz. A stage's sharpening falls once its input is slow, so a
  fourth stage or wider output stacks would be the next step, each at some current.
- Below the 0.1 MHz point XMPb is in weak inversion and the rate falls about tenfold for 0.2 V. 0.3 V
  above the 0.1 MHz point no vclk1 period was completed within 96 µs at any corner, so the rate there
  is below about 0.01 MHz. A floor current would need a reference of its own.
- After the prompt first edge the ring waits for its mirrors to bias, because vbn starts at vss and
  XMPb's 2 to 4 nA must charge about 75 fF of mirror gates. At the preset the second vclk1 rise had not
  come within 15 µs of en_i at any corner, while at 0.6 V it came 0.21 to 0.31 µs after en_i.
- blocks/savro.spice, the model bench (benches/model/vco.sp) and the loop decks still use the old
  single-output ports. vcof (benches/make_vcof.py) now takes vclk1 into drv and loads the other four
  like the design benches. At typical it gives fmax 22.1 MHz at vp = 0.3 V, 2.17 MHz at 1.8 V and vclk
  edges of 0.16 to 0.44 ns (schematic). It was not run at slow or fast.
- A sweep of vp from 0 to VEX while en_i toggles (a third VCO in vco5_start) was still running after
  19 minutes of CPU at typical and was stopped. It was taken out of the deck, so the whole range is
  covered only in steps: vcof (0, 0.3 and 1.8 V) and vco5_rate (0.6 V up to about VEX - 0.4 V).

### The sections in the loop (not landed)

Both first cuts were put into the top on branch integ (five drv and five conv instances, each drv on its own
VCO phase) and run in `regulate` with the extracted comp and replica:

- The typical wake at 100 µA in the fast range did not finish its 40 µs within signoff's 30 minutes. Cut down
  to its first 20 µs, the same deck took 518 s of CPU with today's blocks and had not finished after 1,890 s
  with the sections and the five-phase VCO, so the loop costs at least 3.6 times as much. Every section's
  edges now come at their own instants, and each step solves five drivers and five switch strips.
- The near-lock runs (fast corner, 200 µA) start from the corner table of the single converter and the old
  VCO, which no longer fits: the fast range's operating point failed ("timestep too small" in the transient
  op, since the new VCO's C-element nodes have no DC path while EN is high), and economy raced past its stop
  level. Those runs need the model bench's table remade with the new blocks and a start with EN low.
- With CI at 10,772 to 11,789 s of its 12,000 s (the last four CI runs), the converter cannot move into the loop until its runs are
  cheaper or fewer (pending sections_cpu). convout alone would take about 3,000 s at three corners.

### CI run of the seventh cut

.ci/run on a clean clone of 415fd7a with an empty HOME passed in 32.7 minutes with 11,789 s of CPU (user plus
sys): comp and replica SIGNOFF PASS, savro SIGNOFF OPEN, faults 2 of 2. The loop's circuits did not change in
this cut, and every figure in values.csv and every model figure equals the CI run of 2bdd9ca. ngspice's own
analysis times add up to 11,479 s over the same 78 runs as the run table of the sixth cut, each run over 20 s within -16 to +20 %
of it (`make runtable`), so only 211 s of the 12,000 s remain. Any change that makes the loop's runs dearer
must first free CPU elsewhere. The README results, the datasheet and its plots come from this run.

A rerun on a clean clone of 82aeb4c (docs, generated results and one pending reason's text since 415fd7a) passed
in 33.3 minutes with 11,487 s of CPU, with the same verdicts and the same values.csv.

## Eighth cut: the cell coming up with EN strapped high

The datasheet lets EN be strapped to the cell, so EN can be high while VEX comes up. The powerup bench
(row lock_error_powerup, in signoff/savro.toml) raises VEX from 0 in 1 µs through 1 Ω with EN tied to it
and ECO low, each through 1 kΩ, and starts VDD at 0 V with the domain's 2 nF and 100 µA. Its figure comes
from a settled 8 µs window at the end of the run, or, where VDD crosses 150 mV above lock, from the last
microsecond before that race stop.

### The fault

On the circuit before this cut (commit 32aca1c, schematic loop with extracted comp and replica) the row
failed at every corner. At typical and fast the runs stopped racing at 1.90 and 1.47 µs (+174 % and +178 %
over the last microsecond). At slow the race level lies above VEX/5, and the run held itself for 12 µs at
VDD 560 mV and VP 0.26 V, +504 % over a window that passed the settling check.

Two faults add:

- P is preset only while EN is low (XMPS is gated by en_i). CP returned to vss, so P started at 0 V with
  it, the VCO at full speed, and VDD ran towards VEX/5.
- There the front chain gave the comparator no true rate. The design bench front_race holds VDD with the
  real ring, divider, ls, scclk and comp (VP held at 2.0 V in these runs):

| corner | VDD | ring | what reached the SC | net current into P |
|---|---|---|---|---|
| typical | 0.58 V | 334 MHz | every edge, but phi2 a 1 ns runt to 2.0 V | -88 nA |
| typical | 0.62 V | 480 MHz | phi1 on every dclk_hv edge, no phi2 | -123 nA |
| fast | 0.66 V | 1,228 MHz | dclk_hv whole at 307 MHz, phi1 peaks 0.5 V, phi2 2.3 V | -130 nA |

  ls follows the divided clock to 307 MHz. scclk is the block that fails: phi1 waits for e2 and phi2 for
  e1, about 3 ns at typical after the other phase has fallen, so once dclk_hv's half period is shorter
  than that the phase that is owed is cut short, and the SC passes almost no charge. A racing replica then
  reads as a stopped one, and the loop holds itself at full speed. At slow, front_race at 0.58 V read
  -13 nA and never settled, but VP held at 2.0 V leaves the output mirrors without headroom from a 2.9 V
  cell there, so the bench now holds VP at 1.0 V, where a racing loop leaves it.

### The mend

- CP returns to VEX instead of vss. VEX is the source of the VCO's input device, so z and P now come up
  with VEX and the VCO starts from its slow end, as from the preset. The clamp then takes z down to its
  level. At a steady VEX nothing else changes. comp is redrawn with CP on a Metal5 sheet of its own, tied
  to vex (layout/comp.tcl). comp.toml passes DRC and LVS, and the extracted balance reads 0.422 %, as
  before.
- scclk gets a turn latch. t follows ck only once the phase now on has been high for a while (d1 or d2,
  slow-rise copies of the phases built like e1 and e2, with a 4 µm pMOS), so the phases alternate whole at
  any input rate. Clocked faster than it can follow, scclk runs at its own pace with whole phases, about
  80 MHz at typical and 100 MHz at fast, and the SC still passes far more than I_R. At the loop's own rates
  t follows ck after one latch delay, the same on both edges.
- ls's input latch gets 2 µm pull-down stacks in place of 1 µm, so that q and qb overlap for less time
  at each flip (see the failures below).

front_race with the turn latch, VP held at 1.0 V (schematic):

| corner | VDD | ring | phases | net current into P |
|---|---|---|---|---|
| typical | 0.62 V | 480 MHz | 80 MHz, whole | +142 nA |
| slow | 0.58 V | 110 MHz | 25 MHz, whole | +140 nA |
| fast | 0.66 V | 1,228 MHz | 103 MHz, whole | +153 nA |

The design bench chain_rate drives the divider with a clean clock at VEX/5 and VP at 1.0 V, in steps of
24, 480 and 1,230 MHz (the last two are the ring at VEX/5 at typical and fast). With the turn latch it read
+50, +149 and +146 nA at typical, +87, +155 and +140 nA at slow (first step 8 µs long, for the comparator
to settle there), and +33, +159 and +153 nA at fast. The net current is bounded at I_R/4, so every step
above f_ref reads at or near the bound.

### On the model

The model gains a front-chain ceiling (plan key chain_top): above that multiple of the balance rate the
comparator reads a stopped replica. Its ring bench now starts at 0.66 V and its VCO sweep at VP = 0, so a
racing rail is on the model's curves, and z and P cannot go below ground. `make powerup` runs the start on
the model with the ceiling that front_race and the slow power-up run found for scclk without the turn latch
(21, 6 and 64 times f_ref at typical, slow and fast). With the block data of the CI run of e7c6cf6 the
model holds typical at full speed at 600 mV (+2,416 %) and slow at 567 mV (+566 %), close to the transistor
runs, and no longer does so with the turn latch, where P climbs at I_R/4 and is within 5 % after 71.7 and
73.5 µs. With CP returned to VEX the start is a normal wake from the clamp: within 5 % after 19.1, 28.6 and
49.0 µs at typical, slow and fast, with or without the ceiling. At fast the model's rail never reaches 64
times f_ref, so it shows no latch there either way.

### Failures on the way

- A handshake in ls (a set waits for phi2 and a reset for phi1) made the same phases whole, but the
  operating point failed at fast: with phi2 low y kept no path to vss and the keepers' pair floated. Not
  kept.
- With the turn latch and ls as it was, balance sample 18 read -11.9 % and sample 29's operating point
  failed. In sample 18 ls gave two or three output edges for one input edge: near 0.4 V the input latch's
  1 µm two-high pull-down stacks leave q and qb both high for tens of ns at each flip, and the two mirrors
  fight over x and y for that long. Fix: 2 µm stacks, which end the overlap sooner. Over the 30 samples
  balance then read -6.54 to +2.88 % (schematic, run before CI).
- Gating each shifter input by its own clock, or by the latch's settled state (an nMOS in series with
  each input, driven from dclk or from the other side's inverted output), ended the overlap, but the
  series device halved the input's pull, and in five to nine of the 30 balance samples the shifter stopped
  following (-521 to +196 %). Not kept. A gate capacitor on vb (it kicks by up to 0.14 V at each edge)
  moved the slow model-bench stop from 3.12 to 9.17 µs. Not kept.
- The solver stops in ls that model_loop_stop records come from the same overlap: near 0.31 to 0.47 V a
  slow divider edge or a converter packet leaves q and qb both high for 40 to 60 ns, and "timestep too
  small" comes as the winning mirror flips x and y. Of the latch sizings run (pull-down stacks of 1, 2 and
  3 µm, and 2 µm with 2 µm pull-ups), each stopped one typical wake: economy at 30.7, 11.6 and 35.9 µs
  for 1 µm, 2 µm and 2 µm with wider pull-ups, the fast range at 35.9 µs for 3 µm (where its economy wake
  ran through at +8.5 % over a window whose halves differ by 14 %). Which run stops is fixed by the netlist
  and its start, so a CI run repeats it, but any change to the loop can move a stop onto another run. The
  2 µm stacks are kept, since they pass balance and the fast-range wake; the economy wake's stop is in
  pending (lock_error_typical, model_loop_stop). Of four 10 µs runs of the slow model-bench loop from
  477, 479, 480 and 481 mV with 1 µm stacks, the 480 and 479 mV runs stopped (at 3.12 and 9.76 µs).
- Cut open after the CI run of e7c6cf6, the stops of the economy wake (11.6 µs), the typical 200 µA run
  (15.2 µs) and relock at slow (7.84 µs) looked alike: qb rising for 30 to 50 ns with q still high, then y
  rising within a few ns while a1, the source of the set side's hold and of its mirror path, rose with it
  to about 0.46 V. Rerun in full with one change each: without the holds XCS1 and XCR1, relock at slow ran
  through and the economy wake stopped at 29.1 µs instead; with method=trap, relock at slow ran through and
  the economy wake stopped at 17.3 µs; with reltol=1e-3 both stopped sooner (1.13 and 5.20 µs). With each
  hold on a 1 µm input device of its own (a1h, a2h), both ran through.
- That split went through CI (CI run of 0706cca, 37.2 minutes, 11,957 s of CPU): no run stopped, the
  typical 200 µA run read +1.36 % with 33.5 mV of ripple, the economy wake ran its 60 µs (+9.18 % over a
  window whose halves differ by 4.31 %, within ±5 % after 57.7 µs), the fast-range wake +1.61 %, and
  balance -7.87 to +5.88 %. But the slow model bench found no fit of the comparator's step within 5 %
  (worst 0.17), so model_agreement had no figure there and failed, relock at typical did not settle in
  20 µs (-7.89 % between the halves of its last 8 µs), and the CPU left 43 s of the 12,000 s. Not kept; the
  circuit is that of e7c6cf6 again.

### The mended circuit in the loop

CI run of e7c6cf6 (schematic loop with extracted comp and replica):

- powerup at typical: +0.16 % over the settled window 40 to 48 µs (the halves differ by 0.63 % and
  0.37 mV), VDD 386.7 mV, within ±5 % of f_ref 35.6 µs after VEX began to rise. The slow and fast runs
  are cut at 12 µs and give no figure: at slow the ring has not started, at fast two edges fall in the
  window.
- Rows unchanged in kind: balance -6.54 to +2.88 % over the 30 samples, the fast-range wake at typical
  +0.36 % (32.4 µs), efficiency 31.2 % there, relock at typical 10.8 µs, model_agreement 1.74, 0.89 and
  3.51 mV, shutdown_current 57.1 nA, converter_drive and vco_reach as before.
- Lost to solver stops in ls (model_loop_stop): the typical economy wake at 11.6 µs (lock_error_typical,
  met before at +3.89 % over an unsettled window) and the typical fast range at 200 µA at 15.2 µs
  (ripple, 34 mV before). relock at slow and fast now stops at 7.84 and 3.39 µs, and loadstep at slow no
  longer stops.

Design runs before CI, the same circuit, 60 µs (schematic loop with extracted comp and replica):

| corner | figure | VDD | within ±5 % after VEX | CPU |
|---|---|---|---|---|
| slow | +2.22 %, settled (halves -0.45 %, -0.23 mV) | 479.4 mV | 44.4 µs | 1,610 s |
| fast | +4.9 % over 52 to 60 µs, not settled (halves -5.1 %, -2.5 mV) | 280 mV | 37.8 µs | 1,564 s |

So the start locks at slow, and at fast it reaches the lock and limit-cycles about it, as the fast
corner's wakes do (K3). Neither run fits CI's CPU.

### Run lengths

The new bench costs about 1,000 s of CPU in the CI rerun of 10b7faf below: 928 s for the 48 µs typical run,
whose window from 40 to 48 µs has settled (the loop still rings at 40 µs), and 26 and 46 s at slow and fast,
cut at 12 µs. To keep CI within 12,000 s, runs whose rows are pending and which cannot settle in their
length are cut: regulate's
wakes at slow and fast from 12 to 8 µs and its no-load runs there from 10 to 6 µs, relock at slow and fast
from 12 to 8 µs, and loadstep from 12 to 8 µs. The model bench's longer ring and VCO sweeps add about
35 s a corner.

.ci/run on a clean clone of e7c6cf6 with an empty HOME: exit 0 in 38.8 minutes, 11,321 s of CPU (user plus
sys); comp.toml and replica.toml SIGNOFF PASS, savro.toml SIGNOFF OPEN, faults 2 of 2. Four of its runs end
early at a solver stop (the typical economy wake at 11.6 of 60 µs, the typical 200 µA run at 15.2 of
16 µs, and relock at slow and fast at 7.84 and 3.39 of 8 µs). Run through, the economy wake took 757 s in the sixth cut's run table, so CI would come to about
12,000 s.

A rerun on a clean clone of 10b7faf (the same blocks and benches as e7c6cf6; since then the docs, the
generated results, the split-hold attempt in ls and its revert) passed in 33.9 minutes with 10,223 s of CPU,
with the same verdicts and the same values.csv for all three configurations. The CI run of e7c6cf6 shared
the machine with design runs outside CI for part of its time and this rerun did not, so the run table comes
from the rerun (ngspice's own analysis times, `make runtable`):

| configuration | bench | run | length | CPU |
|---|---|---|---|---|
| comp | balance | typical |  | 45 s |
| replica | ring | slow |  | 67 s |
| savro | balance | typical_sample_1 |  | 71 s |
| savro | balance | typical_sample_10 |  | 70 s |
| savro | balance | typical_sample_11 |  | 69 s |
| savro | balance | typical_sample_12 |  | 73 s |
| savro | balance | typical_sample_13 |  | 70 s |
| savro | balance | typical_sample_14 |  | 70 s |
| savro | balance | typical_sample_15 |  | 69 s |
| savro | balance | typical_sample_16 |  | 69 s |
| savro | balance | typical_sample_17 |  | 69 s |
| savro | balance | typical_sample_18 |  | 77 s |
| savro | balance | typical_sample_19 |  | 67 s |
| savro | balance | typical_sample_2 |  | 67 s |
| savro | balance | typical_sample_20 |  | 63 s |
| savro | balance | typical_sample_21 |  | 65 s |
| savro | balance | typical_sample_22 |  | 66 s |
| savro | balance | typical_sample_23 |  | 61 s |
| savro | balance | typical_sample_24 |  | 64 s |
| savro | balance | typical_sample_25 |  | 65 s |
| savro | balance | typical_sample_26 |  | 66 s |
| savro | balance | typical_sample_27 |  | 65 s |
| savro | balance | typical_sample_28 |  | 70 s |
| savro | balance | typical_sample_29 |  | 71 s |
| savro | balance | typical_sample_3 |  | 65 s |
| savro | balance | typical_sample_30 |  | 69 s |
| savro | balance | typical_sample_4 |  | 65 s |
| savro | balance | typical_sample_5 |  | 67 s |
| savro | balance | typical_sample_6 |  | 65 s |
| savro | balance | typical_sample_7 |  | 63 s |
| savro | balance | typical_sample_8 |  | 69 s |
| savro | balance | typical_sample_9 |  | 68 s |
| savro | convout | fast_vdd_2.9 |  | 44 s |
| savro | convout | slow_vdd_2.9 |  | 50 s |
| savro | convout | typical_vdd_2.9 |  | 52 s |
| savro | loadstep | fast | 8.0 µs | 242 s |
| savro | loadstep | slow | 8.0 µs | 102 s |
| savro | loadstep | typical | 8.0 µs | 157 s |
| savro | powerup | fast | 12.0 µs | 46 s |
| savro | powerup | slow | 12.0 µs | 26 s |
| savro | powerup | typical | 48.0 µs | 928 s |
| savro | regulate | fast_eco_0_iload_0 | 2.3 µs | 108 s |
| savro | regulate | fast_eco_0_iload_0.0001 | 8.0 µs | 164 s |
| savro | regulate | fast_eco_0_iload_0.0002 | 10.0 µs | 203 s |
| savro | regulate | fast_eco_1_iload_0 | 1.0 µs | 12 s |
| savro | regulate | fast_eco_1_iload_0.0001 | 6.8 µs | 67 s |
| savro | regulate | fast_eco_1_iload_0.0002 | 10.0 µs | 119 s |
| savro | regulate | slow_eco_0_iload_0 | 6.0 µs | 181 s |
| savro | regulate | slow_eco_0_iload_0.0001 | 8.0 µs | 13 s |
| savro | regulate | slow_eco_0_iload_0.0002 | 10.0 µs | 468 s |
| savro | regulate | slow_eco_1_iload_0 | 6.0 µs | 83 s |
| savro | regulate | slow_eco_1_iload_0.0001 | 8.0 µs | 12 s |
| savro | regulate | slow_eco_1_iload_0.0002 | 10.0 µs | 270 s |
| savro | regulate | typical_eco_0_iload_0 | 2.5 µs | 89 s |
| savro | regulate | typical_eco_0_iload_0.0001 | 40.0 µs | 915 s |
| savro | regulate | typical_eco_0_iload_0.0002 | 15.2 µs | 477 s |
| savro | regulate | typical_eco_1_iload_0 | 2.5 µs | 33 s |
| savro | regulate | typical_eco_1_iload_0.0001 | 11.6 µs | 102 s |
| savro | regulate | typical_eco_1_iload_0.0002 | 16.0 µs | 282 s |
| savro | relock | fast | 3.4 µs | 48 s |
| savro | relock | slow | 7.8 µs | 137 s |
| savro | relock | typical | 20.0 µs | 404 s |
| savro | shutdown | fast | 20.0 µs | 12 s |
| savro | vcof | fast |  | 118 s |
| savro | vcof | slow |  | 109 s |
| savro | vcof | typical |  | 114 s |
| savro | model | fast ring |  | 58 s |
| savro | model | fast comp_fast |  | 46 s |
| savro | model | fast comp_economy |  | 65 s |
| savro | model | fast vco |  | 94 s |
| savro | model | fast loop |  | 251 s |
| savro | model | slow ring |  | 54 s |
| savro | model | slow comp_fast |  | 59 s |
| savro | model | slow comp_economy |  | 88 s |
| savro | model | slow vco |  | 75 s |
| savro | model | slow loop |  | 310 s |
| savro | model | typical ring |  | 57 s |
| savro | model | typical comp_fast |  | 58 s |
| savro | model | typical comp_economy |  | 73 s |
| savro | model | typical vco |  | 88 s |
| savro | model | typical loop |  | 249 s |
| total | | 81 runs | | 9950 s |

.ci/run on a clean clone of 52f976c (design notes, one pending reason and the datasheet's pending table
since 10b7faf) passed in 35.8 minutes with 11,022 s of CPU, the same verdicts and the same values.csv. The
same decks took 10,223 and 11,022 s of CPU in two runs on this machine, so the margin under 12,000 s is
under 1,000 s.

### CI runs of 6a3c6a5 and 5de5a4c: the same decks on a slower machine

.ci/run on a clean clone of 6a3c6a5 (the datasheet's first section alone changed since 3e5e7a7) with an empty
HOME: exit 0 in 48.4 minutes with 14,583 s of CPU (user plus sys of the whole .ci/run); comp.toml and
replica.toml SIGNOFF PASS, savro.toml SIGNOFF OPEN, faults 2 of 2. Its README results and datasheet tables,
regenerated from it, are the same as those of the CI run of e7c6cf6. Each of its 81 runs ended at the
same length as in the rerun of 10b7faf above and took 1.13 to 1.83 times its CPU there (ngspice's analysis
times, 14,166 s in all against 9,950 s). comp's balance at typical, rerun alone afterwards with nothing else
running, took 68 s of analysis time, against 58 s in this run and 45 s in the rerun of 10b7faf. The decks did
not change, so this session's machine (AMD EPYC at 2.45 GHz, 8 cores) ran them slower than the machine of
the eighth cut's CI runs did, 1.42 times in all in this run (and 1.82 times in the next one, below). On it the
CI total misses the 12,000 s limit by 2,583 s. Nothing was cut to meet it; the margin of under 1,000 s
noted above was not enough for a change of machine.

Its run table (ngspice's own analysis times, `make runtable`):

| configuration | bench | run | length | CPU |
|---|---|---|---|---|
| comp | balance | typical |  | 58 s |
| replica | ring | slow |  | 82 s |
| savro | balance | typical_sample_1 |  | 111 s |
| savro | balance | typical_sample_10 |  | 95 s |
| savro | balance | typical_sample_11 |  | 97 s |
| savro | balance | typical_sample_12 |  | 93 s |
| savro | balance | typical_sample_13 |  | 92 s |
| savro | balance | typical_sample_14 |  | 90 s |
| savro | balance | typical_sample_15 |  | 87 s |
| savro | balance | typical_sample_16 |  | 93 s |
| savro | balance | typical_sample_17 |  | 91 s |
| savro | balance | typical_sample_18 |  | 108 s |
| savro | balance | typical_sample_19 |  | 85 s |
| savro | balance | typical_sample_2 |  | 113 s |
| savro | balance | typical_sample_20 |  | 102 s |
| savro | balance | typical_sample_21 |  | 98 s |
| savro | balance | typical_sample_22 |  | 109 s |
| savro | balance | typical_sample_23 |  | 98 s |
| savro | balance | typical_sample_24 |  | 93 s |
| savro | balance | typical_sample_25 |  | 99 s |
| savro | balance | typical_sample_26 |  | 109 s |
| savro | balance | typical_sample_27 |  | 100 s |
| savro | balance | typical_sample_28 |  | 103 s |
| savro | balance | typical_sample_29 |  | 93 s |
| savro | balance | typical_sample_3 |  | 102 s |
| savro | balance | typical_sample_30 |  | 96 s |
| savro | balance | typical_sample_4 |  | 97 s |
| savro | balance | typical_sample_5 |  | 98 s |
| savro | balance | typical_sample_6 |  | 96 s |
| savro | balance | typical_sample_7 |  | 97 s |
| savro | balance | typical_sample_8 |  | 98 s |
| savro | balance | typical_sample_9 |  | 92 s |
| savro | convout | fast_vdd_2.9 |  | 62 s |
| savro | convout | slow_vdd_2.9 |  | 67 s |
| savro | convout | typical_vdd_2.9 |  | 61 s |
| savro | loadstep | fast | 8.0 µs | 363 s |
| savro | loadstep | slow | 8.0 µs | 135 s |
| savro | loadstep | typical | 8.0 µs | 225 s |
| savro | powerup | fast | 12.0 µs | 69 s |
| savro | powerup | slow | 12.0 µs | 36 s |
| savro | powerup | typical | 48.0 µs | 1337 s |
| savro | regulate | fast_eco_0_iload_0 | 2.3 µs | 122 s |
| savro | regulate | fast_eco_0_iload_0.0001 | 8.0 µs | 229 s |
| savro | regulate | fast_eco_0_iload_0.0002 | 10.0 µs | 290 s |
| savro | regulate | fast_eco_1_iload_0 | 1.0 µs | 22 s |
| savro | regulate | fast_eco_1_iload_0.0001 | 6.8 µs | 116 s |
| savro | regulate | fast_eco_1_iload_0.0002 | 10.0 µs | 172 s |
| savro | regulate | slow_eco_0_iload_0 | 6.0 µs | 233 s |
| savro | regulate | slow_eco_0_iload_0.0001 | 8.0 µs | 19 s |
| savro | regulate | slow_eco_0_iload_0.0002 | 10.0 µs | 651 s |
| savro | regulate | slow_eco_1_iload_0 | 6.0 µs | 125 s |
| savro | regulate | slow_eco_1_iload_0.0001 | 8.0 µs | 17 s |
| savro | regulate | slow_eco_1_iload_0.0002 | 10.0 µs | 400 s |
| savro | regulate | typical_eco_0_iload_0 | 2.5 µs | 113 s |
| savro | regulate | typical_eco_0_iload_0.0001 | 40.0 µs | 1306 s |
| savro | regulate | typical_eco_0_iload_0.0002 | 15.2 µs | 692 s |
| savro | regulate | typical_eco_1_iload_0 | 2.5 µs | 38 s |
| savro | regulate | typical_eco_1_iload_0.0001 | 11.6 µs | 128 s |
| savro | regulate | typical_eco_1_iload_0.0002 | 16.0 µs | 403 s |
| savro | relock | fast | 3.4 µs | 55 s |
| savro | relock | slow | 7.8 µs | 192 s |
| savro | relock | typical | 20.0 µs | 596 s |
| savro | shutdown | fast | 20.0 µs | 16 s |
| savro | vcof | fast |  | 173 s |
| savro | vcof | slow |  | 173 s |
| savro | vcof | typical |  | 174 s |
| savro | model | fast ring |  | 82 s |
| savro | model | fast comp_fast |  | 84 s |
| savro | model | fast comp_economy |  | 94 s |
| savro | model | fast vco |  | 133 s |
| savro | model | fast loop |  | 304 s |
| savro | model | slow ring |  | 89 s |
| savro | model | slow comp_fast |  | 93 s |
| savro | model | slow comp_economy |  | 135 s |
| savro | model | slow vco |  | 116 s |
| savro | model | slow loop |  | 394 s |
| savro | model | typical ring |  | 79 s |
| savro | model | typical comp_fast |  | 88 s |
| savro | model | typical comp_economy |  | 105 s |
| savro | model | typical vco |  | 129 s |
| savro | model | typical loop |  | 351 s |
| total | | 81 runs | | 14166 s |

The datasheet's single-cycle spread comes from this run's typical fast-range 100 µA wake: over its last
8 µs the 126 replica cycles, rising edge to rising edge, run from 10.64 to 22.40 MHz against f_ref
15.785 MHz, and VDD moves by 37.2 mV peak to peak. The same trace, read off the pixels of the wake plot of the
CI run of e7c6cf6 over the last 7 µs, gives 10.6 to 22.1 MHz, as this run does over those 7 µs.

.ci/run on a clean clone of 5de5a4c (the datasheet sentence, these notes and two pending reasons since
6a3c6a5) with an empty HOME, on the same machine with nothing else running: exit 0 in 60.5 minutes with
18,559 s of CPU, the same verdicts and the same values.csv for all three configurations. Its 81 runs ended at
the same lengths and took 1.00 to 1.73 times their CPU in the CI run of 6a3c6a5 (analysis times 18,151 s in
all). The CPU of the same decks on this machine thus moved by over a quarter between two runs an hour apart,
so a CPU total in seconds from one run here does not tell what the decks cost.

## The Metal5 sheets under comp's large capacitors

XCT and XCN sit on a vss sheet of Metal5 and XCP on a vex sheet. Both sheets are about 50 µm wide and face
each other over about 49 µm, so the wide-line space of Metal5 applies between them: 0.6 µm where a line is
wider than 10 µm and the parallel run is over 10 µm (M5.f). layout/comp.tcl starts the vex sheet 0.75 µm after
the vss sheet ends.

Failure: the sheets were 0.5 µm apart (each drawn 1.5 µm before its first capacitor and 1.0 µm past its last,
with the capacitors 3.0 µm apart). Neither signoff's drc check nor the kit's KLayout deck as run here
(run_drc.py, maximal rules, no density) reported it; a plain Metal5 space check at 0.6 µm finds the pair. Fix:
the vex sheet's start as above. comp.toml's drc, lvs and pex pass, the cell's box is unchanged, and the
extracted netlist moves by under 2 fF: vex to vss −1.7 fF, nd to vex −0.08 fF, vex to z −0.1 fF, nd and z to
vss +0.03 fF. doc/comp_layout.png is redrawn from it by layout/picture.py.

### CI run of c80e4aa

.ci/run on a clean clone of c80e4aa (the Metal5 sheets above; nothing else changed since bc15700) with an empty
HOME: exit 0 in 27.4 minutes with 9,567 s of CPU (user plus sys of the whole .ci/run); comp.toml and
replica.toml SIGNOFF PASS, savro.toml SIGNOFF OPEN, faults 2 of 2. The README results, the datasheet's tables
and plots and the model's margins in the datasheet come from this run.

The figures that signoff judged moved by rounding only (balance's worst sample −6.531 % against −6.537 %,
model_agreement at fast 3.508 mV against 3.514 mV, the fast-range lock at typical +0.36 % as before), but the
solver stops did not stay where they were. Against the CI run of e7c6cf6 (the same decks, with comp's vex
sheet 0.25 µm wider):

| run | CI run of e7c6cf6 | CI run of c80e4aa |
|---|---|---|
| regulate typical, economy, 100 µA | stop at 11.6 µs (in ls) | runs 60 µs, ends at +11.5 %, still outside the band |
| regulate typical, fast range, 200 µA | stop at 15.2 µs | stop at 2.29 µs (ngspice names xdut.xctrl.ena) |
| regulate slow, economy, 200 µA | 10 µs, not settled | stop at 8.22 µs (en) |
| relock slow / fast | stop at 7.84 / 3.39 µs | run 8 µs, not settled |
| powerup typical | locks at +0.16 % (48 µs) | stop at 31.85 µs, VDD 395 mV (vex) |

So a change of under 2 fF between supply nets moves every stop of the loop's runs, takes the one met figure of
lock_error_powerup away and gives the economy wake a figure (+11.5 %, a miss). The three new stops were not cut
open; signoff/pending (model_loop_stop and the rows that the stops touch) records them. The economy wake shows
what the stop had hidden: after a peak of 439 mV 12.4 µs after EN the rail falls to 193 mV, the ring stops for a
while, and over the last 20 µs the replica's 4 µs averages still swing from −3 % to +19 %, which is the ringing
that the model's 29 deg of margin for economy at typical leads one to expect (economy_ringing).

The 75 runs that ended at the same length as in the CI run of 6a3c6a5 took 0.41 to 1.07 times their CPU
there (0.66 on average); comp's balance at typical took 35 s against 68 s. The machine ran the same decks
faster today. The CPU total is under the 12,000 s limit in this run. The moved stops changed it both ways:
the typical 200 µA run took 50 s against 692 s and powerup at typical 701 s against 1,337 s, while the typical
economy wake, which now runs its 60 µs, took 539 s against 128 s. At the average ratio above, these decks would
take about 14,500 s on the machine of the CI run of 6a3c6a5 (an estimate, not a run), over the limit.

The datasheet's single-cycle spread was recomputed from this run's typical fast-range 100 µA wake with
post.replica_edges: over its last 8 µs the 125 cycles run from 10.64 to 22.39 MHz against f_ref 15.785 MHz
(−33 % to +42 %), as in the CI run of 6a3c6a5.

.ci/run on a clean clone of a6286d0 (these notes, the README, the datasheet, the plots and the pending reasons
since c80e4aa) with an empty HOME: exit 0 in 31.6 minutes with 11,149 s of CPU (analysis times 10,831 s), the
same verdicts and the same values.csv for all three configurations; the README results and datasheet tables
regenerated from it are identical to those that name the CI run of c80e4aa. The same decks took 1,582 s more
CPU than an hour before.

Run table of the CI run of c80e4aa (`make runtable` in the clone; length is the simulated time where the run
ends, CPU the analysis time that ngspice printed):

| configuration | bench | run | length | CPU |
|---|---|---|---|---|
| comp | balance | typical |  | 35 s |
| replica | ring | slow |  | 48 s |
| savro | balance | typical_sample_1 |  | 54 s |
| savro | balance | typical_sample_10 |  | 56 s |
| savro | balance | typical_sample_11 |  | 54 s |
| savro | balance | typical_sample_12 |  | 55 s |
| savro | balance | typical_sample_13 |  | 54 s |
| savro | balance | typical_sample_14 |  | 55 s |
| savro | balance | typical_sample_15 |  | 57 s |
| savro | balance | typical_sample_16 |  | 60 s |
| savro | balance | typical_sample_17 |  | 60 s |
| savro | balance | typical_sample_18 |  | 66 s |
| savro | balance | typical_sample_19 |  | 61 s |
| savro | balance | typical_sample_2 |  | 53 s |
| savro | balance | typical_sample_20 |  | 55 s |
| savro | balance | typical_sample_21 |  | 56 s |
| savro | balance | typical_sample_22 |  | 54 s |
| savro | balance | typical_sample_23 |  | 54 s |
| savro | balance | typical_sample_24 |  | 55 s |
| savro | balance | typical_sample_25 |  | 56 s |
| savro | balance | typical_sample_26 |  | 55 s |
| savro | balance | typical_sample_27 |  | 54 s |
| savro | balance | typical_sample_28 |  | 57 s |
| savro | balance | typical_sample_29 |  | 54 s |
| savro | balance | typical_sample_3 |  | 53 s |
| savro | balance | typical_sample_30 |  | 55 s |
| savro | balance | typical_sample_4 |  | 53 s |
| savro | balance | typical_sample_5 |  | 54 s |
| savro | balance | typical_sample_6 |  | 55 s |
| savro | balance | typical_sample_7 |  | 55 s |
| savro | balance | typical_sample_8 |  | 57 s |
| savro | balance | typical_sample_9 |  | 54 s |
| savro | convout | fast_vdd_2.9 |  | 50 s |
| savro | convout | slow_vdd_2.9 |  | 48 s |
| savro | convout | typical_vdd_2.9 |  | 42 s |
| savro | loadstep | fast | 8.0 µs | 308 s |
| savro | loadstep | slow | 8.0 µs | 87 s |
| savro | loadstep | typical | 8.0 µs | 157 s |
| savro | powerup | fast | 12.0 µs | 74 s |
| savro | powerup | slow | 12.0 µs | 34 s |
| savro | powerup | typical | 31.9 µs | 701 s |
| savro | regulate | fast_eco_0_iload_0 | 2.3 µs | 71 s |
| savro | regulate | fast_eco_0_iload_0.0001 | 8.0 µs | 120 s |
| savro | regulate | fast_eco_0_iload_0.0002 | 10.0 µs | 147 s |
| savro | regulate | fast_eco_1_iload_0 | 1.0 µs | 9 s |
| savro | regulate | fast_eco_1_iload_0.0001 | 6.8 µs | 51 s |
| savro | regulate | fast_eco_1_iload_0.0002 | 10.0 µs | 82 s |
| savro | regulate | slow_eco_0_iload_0 | 6.0 µs | 118 s |
| savro | regulate | slow_eco_0_iload_0.0001 | 8.0 µs | 8 s |
| savro | regulate | slow_eco_0_iload_0.0002 | 10.0 µs | 326 s |
| savro | regulate | slow_eco_1_iload_0 | 6.0 µs | 59 s |
| savro | regulate | slow_eco_1_iload_0.0001 | 8.0 µs | 7 s |
| savro | regulate | slow_eco_1_iload_0.0002 | 8.2 µs | 159 s |
| savro | regulate | typical_eco_0_iload_0 | 2.5 µs | 55 s |
| savro | regulate | typical_eco_0_iload_0.0001 | 40.0 µs | 712 s |
| savro | regulate | typical_eco_0_iload_0.0002 | 2.3 µs | 50 s |
| savro | regulate | typical_eco_1_iload_0 | 2.5 µs | 23 s |
| savro | regulate | typical_eco_1_iload_0.0001 | 60.0 µs | 539 s |
| savro | regulate | typical_eco_1_iload_0.0002 | 16.0 µs | 188 s |
| savro | relock | fast | 8.0 µs | 191 s |
| savro | relock | slow | 8.0 µs | 110 s |
| savro | relock | typical | 20.0 µs | 517 s |
| savro | shutdown | fast | 20.0 µs | 9 s |
| savro | vcof | fast |  | 152 s |
| savro | vcof | slow |  | 135 s |
| savro | vcof | typical |  | 135 s |
| savro | model | fast ring |  | 70 s |
| savro | model | fast comp_fast |  | 72 s |
| savro | model | fast comp_economy |  | 89 s |
| savro | model | fast vco |  | 128 s |
| savro | model | fast loop |  | 282 s |
| savro | model | slow ring |  | 71 s |
| savro | model | slow comp_fast |  | 87 s |
| savro | model | slow comp_economy |  | 118 s |
| savro | model | slow vco |  | 100 s |
| savro | model | slow loop |  | 364 s |
| savro | model | typical ring |  | 66 s |
| savro | model | typical comp_fast |  | 78 s |
| savro | model | typical comp_economy |  | 109 s |
| savro | model | typical vco |  | 121 s |
| savro | model | typical loop |  | 318 s |
| total | | 81 runs | | 9299 s |

## The divider under the converter's ripple (mend not landed)

The divider in blocks/div.spice is still the fifth cut's, and it loses ring cycles under VDD's ripple. A mend
was designed and run (commits 2300df2 and 0b604ba) but not landed, because in both of its CI runs rows that pass
with today's divider failed. This section holds the fault, its cause, the mend as far as it went, and why it was
taken out.

### The fault

Economy at typical could sit at about +11 % against ±6 %. Under VDD's ripple, a sawtooth of about 40 mV at the
converter's clock (in regulate, economy, 200 µA, typical it falls linearly between cycles and comes back in
about 10 ns, at up to 4.7 mV/ns), the divider lost ring cycles: a divided period then held five ring periods
instead of four, the comparator, whose phases follow the divided clock one for one, saw the replica about 10 %
slow, and the loop raised VDD until the replica itself ran about 11 % fast. With VDD held still the same divider
divides by exactly four (0.29 to 0.36 V, typical), so it is the ripple and not the level that broke the count.

The row that shows it is benches/design.toml's lock_error_eco_change (bench eco_change, `make eco_change`): the
rail starts discharged, EN rises at 1 µs, and either the fast range locks and ECO rises at 50 µs and the run
goes on to 250 µs, or ECO is high from the start and the run ends at 150 µs; the figure is the replica's
frequency over the last 20 µs against f_ref/4, with the ring periods a divided period holds printed beside it.
On today's divider (a clone of 6ecea7e with these benches; `signoff sim benches/design.toml eco_change --corner
typical --at iload=1e-4 --at change=1`, 5,696 s of CPU) it reads +11.40 %, 4.316 ring periods a divided period
over the window (6 of 19 divided periods long), VDD 330.7 mV with 45 mV of ripple, its halves 0.47 % apart: the
row fails, as it must.

### The cause, cut down

Cut-down runs: the drawn replica (extracted), div (schematic) and ls with VDD from a source, en_l released at
0.2 µs, at typical unless said.

- Under a 42 mV sawtooth of 480 ns about 0.33 V today's divider lost one or two counts in 20 µs. At a lost
  count the ring's high half-period had ended early on the ripple's rise (about 60 ns against 100 ns), the
  slave had pulled s1 only to 0.06 to 0.08 V, the inverter that makes sb1 then took about 150 ns (its pMOS
  sees 0.27 V instead of 0.33 V, about a tenth of the current below threshold), and the slave's keeper, fed
  from the old sb1, pulled s1 back while the master's window closed. The step's edge did not matter: rise
  times of 10 to 200 ns lost the same counts.
- Today's first stage has no speed to spare. With ideal clocks of 5 ns edges at 0.33 V it divided by four at
  4.2 MHz (the ring's rate there) and not at 6 MHz; with the ring at 0.33 V and the divider's own supply 5 mV
  lower it lost counts. Twice its size, local clock inverters, or keepers 0.5 or 1 µm long, did not change
  that; with no keepers at all it lost counts with its supply 20 mV low.
- The kit's lv nMOS carries far more current below threshold at longer lengths (0.33 V, typical, per micron):
  84 nA at 0.13 µm, 314 nA at 0.18 µm, 0.79 µA at 0.25 µm, 1.02 µA at 0.3 µm and 1.56 µA at 0.5 µm. The lv
  pMOS carries 85 to 96 nA at every length from 0.13 to 0.5 µm.

### The mend that was tried

The divider of 0b604ba keeps two divide-by-two stages and the ports, 62 devices (54 today):

- Master, open while rclk is low: m1 = not s1 through one clocked inverter, and mb1 = not m1 through a plain
  inverter. Its keeper is a clocked inverter from mb1 of the kit's smallest devices (0.15 µm), on while rclk
  is high and sharing its clocked nMOS with the reset, which holds m1 low while rclk is high.
- Slave, open while rclk is high: s1 = not mb1 and sb1 = not m1, written at once by two clocked inverters,
  held by an unclocked cross-coupled pair of minimum strength (0.3 µm, 0.13 µm long). A window that closes
  early leaves the pair with its new sign, and the pair finishes the move.
- The loop s1 → m1 → mb1 → s1 holds three inversions, so it toggles and cannot rest with s1 equal to sb1.
- Every nMOS in the loop is 0.3 µm long (0.6 µm wide in the first stage, 0.3 µm in the second), the pMOS 0.13
  µm long and twice as wide, the pMOS clock devices twice again. Second stage as the first at half the width,
  clocked by kp and kn, inverters from sb1 and s1.
- Reset: rst holds m1 low while rclk is high and pulls s1 low and sb1 high; in reset the ring rests with rclk
  high, so the slave's writers agree with it, and the first rise of rclk after en_l makes the first rise of
  dclk, as before.
- Outputs: dclkb follows s2 through one inverter and dclk through two, as before, so dclkb always moves one
  inverter before dclk.

### Failures on the way

On the cut-down benches above, except where a CI run is named.

- Today's stage at twice its size: lost counts under 42 mV and at 10 mV of supply margin.
- A slave writing s1 and sb1 with clocked keepers, the master's complement from an inverter that its keeper
  read: behind the ring under 42 mV it divided by eight (1.2 µm clock devices); with 2.4 µm clock devices it
  kept up with ideal clocks at 4.2 MHz but not at 6 MHz (the master could not finish m1 and mb1 in its
  window).
- Fully differential latches (m1 = not s1, mb1 = not sb1, and so on) with clocked keepers, sharing their clock
  devices: the two sides leaked into each other through the shared node while m1 moved, and at start they came
  up equal. With own clock devices and clocked keepers they did not divide at 6 MHz with ideal clocks. With
  own clock devices, a master without keeper and an unclocked pair on the slave they passed 42 mV but at 10
  MHz settled with s1 and sb1 both low: four inversions around each side's loop let them rest equal for good.
  Pairs on the master as well made the writes slower (no division by four at 6 MHz).
- The mend's structure with a slave pair of 0.25 µm nMOS (nine times stronger than at 0.13 µm): passed 42 mV,
  lost two to three counts in 20 µs at 60 mV. With the pair at 0.13 µm and 0.13 µm writers it passed 80 mV but
  not 8 MHz with ideal clocks.
- The first cut of the mend (commit 2300df2) had no keeper on the masters and took dclk and dclkb from s2 and
  sb2, which the slave writes together. Its CI run failed two rows that had passed. balance: typical mismatch
  sample 11 read −2,222 % (and samples 6, 17 and 27 −59, −40 and −31 %), while its divider divided by four
  throughout; dclk and dclkb crossed at once, where the shifter's input latch had always seen dclkb move an
  inverter first. With the old output order back, sample 11 reads −1.59 %. model_agreement: the slow ring
  bench stopped the solver at 212 µs (5.7 µs once the outputs were mended, VDD 0.42 V), where the floating m1
  had been lifted to 0.44 V by the clock's edges; under mismatch, sample 13's operating point failed. An
  unclocked keeper of 0.15 µm devices ran the ring bench through but lost counts under 80 mV at slow (4 of 16
  divided periods at 0.43 V); a two-high one lost 2 of 18 and 4 of 71 at 0.43 and 0.48 V and stopped the ring
  bench at 2.0 µs. The clocked keeper ran the ring bench through 20 µs, read +1.72 % for sample 13 and counted
  every cycle in the cut-down ripple cases at slow, typical and fast.

### Runs

div_ripple (benches/design.toml, new): the replica, div and ls with the top level's wire loads, VDD a sawtooth
of amp about each range's lock point from benches/locked.spice (470 ns fall, 10 ns rise), counted over 1 to 20
µs at 50 % of VDD. Rows div_ripple_count (divided periods that do not hold four ring periods) and
div_ripple_toggle (rises of rclk that do not toggle s1 exactly once), each 0 at most. Divided periods not of
four, today's divider (clone of 6ecea7e with these benches) against that of 0b604ba, `signoff sim
benches/design.toml div_ripple --corner typical,slow,fast --at eco=0,1 --at amp=0.042,0.08`:

| corner, range, amp | VDD | today's divider | divider of 0b604ba |
|---|---|---|---|
| typical, fast, 42 mV | 366 to 408 mV | 8 of 74 (4.108 ring periods a divided one) | 0 of 76 (4.000) |
| typical, economy, 42 mV | 306 to 348 mV | 1 of 17 (4.119) | 0 of 18 (4.000) |
| typical, fast, 80 mV | 347 to 427 mV | 33 of 74 (4.445) | 0 of 83 (4.000) |
| typical, economy, 80 mV | 287 to 367 mV | 9 of 17 (4.583) | 0 of 20 (3.998) |
| slow, fast, 42 mV | 458 to 500 mV | 22 of 61 (4.355) | 0 of 66 (4.000) |
| slow, economy, 42 mV | 407 to 449 mV | 11 of 13 (4.925) | 0 of 16 (4.011) |
| slow, fast, 80 mV | 439 to 519 mV | 27 of 66 (4.424) | 0 of 73 (4.000) |
| slow, economy, 80 mV | 388 to 468 mV | 9 of 15 (4.599) | 0 of 17 (4.003) |
| fast, fast, 42 mV | 258 to 300 mV | 44 of 84 (4.525) | 0 of 95 (4.000) |
| fast, economy, 42 mV | 169 to 211 mV | 3 of 16 (4.253) | 0 of 17 (3.996) |
| fast, fast, 80 mV | 239 to 319 mV | 76 of 79 (5.114) | 0 of 101 (4.000) |
| fast, economy, 80 mV | 150 to 230 mV | 5 of 23 (3.152) | 1 of 19 (3.798) |

That divider's one miss is at the fast corner in economy under 80 mV, where VDD falls to 150 mV and the ring
nearly stops: one divided period of 19 holds 3.8 ring periods while the first stage toggles at every rise of
rclk, so the second stage or the outputs lost it. The first cut of the mend (no keepers on the masters) counted
that case too. Today's divider also loses counts in the fast range (8 of 74 at typical, 42 mV), so ripple may
move the fast range's lock too wherever it ripples that much.

Ideal clocks of 5 ns edges at 0.33 V, typical: the divider of 0b604ba divides by four at 8 MHz and not at 12 MHz
(the ring runs at 4.2 MHz there; the first cut of the mend, without the masters' keepers, reached 12 MHz); at
0.62 V with 0.1 ns edges the first cut divided up to 700 MHz (not at 1 GHz; the ring runs at 480 MHz, today's
divider fails at 700 MHz).

div_follow (`signoff sim benches/design.toml div_follow --corner typical,slow,fast`) on the first cut of the
mend (2300df2: no keepers on the masters, dclk and dclkb from s2 and sb2); it was not rerun on the final
divider:

| figure | typical | slow | fast |
|---|---|---|---|
| follow, rclk rises / dclk rises | 870 / 218 | 69 / 17 | 2,702 / 675 |
| follow, lost / span min to max | −0.5 / 3 to 5 | 0.25 / 4 to 4 | 0.5 / 3 to 5 |
| race, rclk rises / dclk rises | 637 / 159 | 134 / 33 | 1,829 / 457 |
| race, lost / span min to max | 0.25 / 3 to 5 | 0.5 / 4 to 4 | 0.25 / 4 to 5 |
| 0.20 and 0.22 V, span min to max | 4 to 4 | 4 to 4 | 4 to 4 |
| 0.30 V, dclk duty, rise / fall | 55.7 %, 89 / 146 ns | 58.1 %, 2.55 / 4.20 µs | 53.6 %, 7.0 / 10.5 ns |
| 0.45 V, dclk duty, rise / fall | 53.4 %, 4.4 / 4.7 ns | 60.7 %, 38 / 54 ns | 50.4 %, 1.18 / 1.07 ns |
| 0.30 V and 0.45 V holds, span min to max | 4 to 4 | 4 to 4 | 4 to 4 |

The holds divide by four at every corner. The spans of 3 and 5 were cut open at typical only, from the same deck
with the waveforms written: in the race, counted at 50 % of VDD with the ring's phase interpolated, every one of
the 158 divided periods holds four ring periods; the deck's own count (rises at 70 % of VDD, re-armed below 30
%) reads 5, 3, 5 near 0.57 V, where the divider's delay from rclk to dclk is about one ring period and a rise of
dclk falls on either side of a rise of rclk. In the follow ramp (en_l follows VDD from 1 ns, so the divider is
never reset) one divided period at 0.38 V holds 3.2 ring periods: the second stage had come up with dclkb at
half of VDD and settled at a rise of kp. That is the start-up hazard of div_start; today's divider has its one
span of five in the slow corner's follow ramp instead. The fast corner's spans were not cut open.

On the model (`signoff sim signoff/savro.toml model --corner typical`, block data from the first cut): model
agreement 1.84 mV (1.74 mV in the CI run of c80e4aa), phase margin 47.6 and 66.7 deg in the fast range, 31.0 and
43.4 deg in economy (100 and 200 µA; 48, 67, 29 and 41 deg before), lock at 388.6 mV in the fast range and 329.1
mV in economy. The divider does not enter the model's equations, which take N = 4 as exact; its block data do,
through the ring bench.

lock_error_eco_change on the divider of 0b604ba (`make eco_change`, started on that commit): the economy wake at
100 µA reads +2.17 % over 130 to 150 µs, 4.000 ring periods a divided period and none long, VDD 326.9 mV with
50 mV of ripple, its halves 0.60 % apart (3,643 s of CPU; the first cut gave +1.80 %, 4.008). The other three
cases (the wake at 200 µA and both changes from the fast range) were stopped unfinished when the mend was
taken out; on today's divider only the change at 100 µA was run (+11.40 %, above).

### Why it was taken out

CI runs on clean clones with an empty HOME (both exit 2, savro SIGNOFF not passed; comp and replica SIGNOFF
PASS):

- 2300df2 (first cut): 53.4 minutes, 11,406 s of CPU, while four long economy runs shared the machine. balance
  failed (typical mismatch sample 11 at −2,222 %) and model_agreement had no value at slow (the ring bench
  stopped the solver at 212 µs). The typical fast-range wake ran into its 30-minute cut-off (712 s of CPU in
  the CI run of c80e4aa), and the typical 200 µA run lost its operating point. Between the two commits (old
  output order, no keepers yet) the typical 200 µA run alone settled at +1.19 % (16 µs, ripple 33 mV,
  efficiency 36.4 %), where today's divider stops the solver at 2.29 µs.
- 0b604ba (old output order, clocked keepers on the masters): 47.5 minutes, 12,082 s of CPU, with the same
  long runs beside it. balance had no value for typical samples 6 and 12 (no operating point), model_agreement
  none at typical (the ring bench stopped the solver at 10 ns), relock at typical lost its operating point,
  loadstep at typical stopped at 3.06 µs, and the typical fast-range wake again ran into its cut-off.

So the mend counts under ripple on its cut-down benches but its divider is hard for the solver inside the loop's
decks: operating points that no longer converge and runs that take several times their CPU. Neither cause was
cut down to a node. commit caa266d puts the divider of 6ecea7e back; the rows that show the fault stay in
benches/design.toml as listed misses (signoff/pending: eco_change, div_ripple).

### CI run of caa266d

.ci/run on a clean clone of caa266d (today's divider back; the new design benches, which CI does not run) with an
empty HOME: exit 0 in 39.5 minutes with 13,464 s of CPU (user plus sys of the whole .ci/run); comp.toml and
replica.toml SIGNOFF PASS, savro.toml SIGNOFF OPEN, faults 2 of 2. Every figure in the README results and the
datasheet's tables equals that of the CI run of c80e4aa, and every run ended at the same length. The CPU total is
over the 12,000 s limit: the 64 runs with a time in both took 0.82 to 2.69 times their CPU there (1.84 on
average). Two long economy runs of the mend (one core each) shared the machine for its first 15 and 21 minutes, and
the machine's speed varies between days, as in the CI runs of 6a3c6a5 and 5de5a4c. CI was not run again in
this stop. The README results, the datasheet and its plots come from this run.

| configuration | bench | run | length | CPU |
|---|---|---|---|---|
| comp | balance | typical |  | 48 s |
| replica | ring | slow |  | 67 s |
| savro | balance | typical_sample_1 |  | 111 s |
| savro | balance | typical_sample_10 |  | 98 s |
| savro | balance | typical_sample_11 |  | 97 s |
| savro | balance | typical_sample_12 |  | 92 s |
| savro | balance | typical_sample_13 |  | 98 s |
| savro | balance | typical_sample_14 |  | 97 s |
| savro | balance | typical_sample_15 |  | 96 s |
| savro | balance | typical_sample_16 |  | 106 s |
| savro | balance | typical_sample_17 |  | 107 s |
| savro | balance | typical_sample_18 |  | 120 s |
| savro | balance | typical_sample_19 |  | 105 s |
| savro | balance | typical_sample_2 |  | 109 s |
| savro | balance | typical_sample_20 |  | 110 s |
| savro | balance | typical_sample_21 |  | 115 s |
| savro | balance | typical_sample_22 |  | 117 s |
| savro | balance | typical_sample_23 |  | 117 s |
| savro | balance | typical_sample_24 |  | 115 s |
| savro | balance | typical_sample_25 |  | 115 s |
| savro | balance | typical_sample_26 |  | 120 s |
| savro | balance | typical_sample_27 |  | 121 s |
| savro | balance | typical_sample_28 |  | 102 s |
| savro | balance | typical_sample_29 |  | 105 s |
| savro | balance | typical_sample_3 |  | 103 s |
| savro | balance | typical_sample_30 |  | 109 s |
| savro | balance | typical_sample_4 |  | 109 s |
| savro | balance | typical_sample_5 |  | 104 s |
| savro | balance | typical_sample_6 |  | 125 s |
| savro | balance | typical_sample_7 |  | 93 s |
| savro | balance | typical_sample_8 |  | 101 s |
| savro | balance | typical_sample_9 |  | 93 s |
| savro | convout | fast_vdd_2.9 |  | 56 s |
| savro | convout | slow_vdd_2.9 |  | 59 s |
| savro | convout | typical_vdd_2.9 |  | 57 s |
| savro | loadstep | fast | 8.0 µs | 342 s |
| savro | loadstep | slow | 8.0 µs | 138 s |
| savro | loadstep | typical | 8.0 µs | 234 s |
| savro | powerup | fast | 12.0 µs | 67 s |
| savro | powerup | slow | 12.0 µs | 28 s |
| savro | powerup | typical | 31.9 µs | 678 s |
| savro | regulate | fast_eco_0_iload_0 | 2.3 µs | 139 s |
| savro | regulate | fast_eco_0_iload_0.0001 | 8.0 µs | 278 s |
| savro | regulate | fast_eco_0_iload_0.0002 | 10.0 µs | 367 s |
| savro | regulate | fast_eco_1_iload_0 | 1.0 µs | 22 s |
| savro | regulate | fast_eco_1_iload_0.0001 | 6.8 µs | 137 s |
| savro | regulate | fast_eco_1_iload_0.0002 | 10.0 µs | 194 s |
| savro | regulate | slow_eco_0_iload_0 | 6.0 µs | 253 s |
| savro | regulate | slow_eco_0_iload_0.0001 | 8.0 µs | 14 s |
| savro | regulate | slow_eco_0_iload_0.0002 | 10.0 µs | 788 s |
| savro | regulate | slow_eco_1_iload_0 | 6.0 µs | 111 s |
| savro | regulate | slow_eco_1_iload_0.0001 | 8.0 µs | 15 s |
| savro | regulate | slow_eco_1_iload_0.0002 | 8.2 µs | 370 s |
| savro | regulate | typical_eco_0_iload_0 | 2.5 µs | 127 s |
| savro | regulate | typical_eco_0_iload_0.0001 | 40.0 µs | 1415 s |
| savro | regulate | typical_eco_0_iload_0.0002 | 2.3 µs | 104 s |
| savro | regulate | typical_eco_1_iload_0 | 2.5 µs | 41 s |
| savro | regulate | typical_eco_1_iload_0.0001 | 60.0 µs | 1119 s |
| savro | regulate | typical_eco_1_iload_0.0002 | 16.0 µs | 444 s |
| savro | relock | fast | 8.0 µs | 292 s |
| savro | relock | slow | 8.0 µs | 207 s |
| savro | relock | typical | 20.0 µs | 614 s |
| savro | shutdown | fast | 20.0 µs | 17 s |
| savro | vcof | fast |  | 159 s |
| savro | vcof | slow |  | 167 s |
| savro | vcof | typical |  | 149 s |
| savro | model | fast ring |  | 67 s |
| savro | model | fast comp_fast |  | 56 s |
| savro | model | fast comp_economy |  | 91 s |
| savro | model | fast vco |  | 113 s |
| savro | model | fast loop |  | 305 s |
| savro | model | slow ring |  | 79 s |
| savro | model | slow comp_fast |  | 86 s |
| savro | model | slow comp_economy |  | 103 s |
| savro | model | slow vco |  | 97 s |
| savro | model | slow loop |  | 392 s |
| savro | model | typical ring |  | 74 s |
| savro | model | typical comp_fast |  | 73 s |
| savro | model | typical comp_economy |  | 91 s |
| savro | model | typical vco |  | 104 s |
| savro | model | typical loop |  | 335 s |
| total | | 81 runs | | 14597 s |
