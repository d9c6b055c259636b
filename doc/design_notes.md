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

From that timing the loop decks run 50 µs (regulate) and 70 µs (relock, loadstep), with the locked figures taken
over the last 15 µs, and each run is cut off at 30 minutes. The 24 loop runs of the limits file then need about
7 to 9 CPU-hours. The CI rehearsal on 8 cores (`.ci/run` on a clean clone of commit 06d1db0) took 83 minutes, most
of it in loop runs that stopped late or were cut off at 30 minutes, well above the 30 minutes CI aims at.
Cutting the device count of drv (90 transistors) and vco (60) is the first lever.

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
- Open: every whole-loop transient stops with ngspice's "timestep too small", which names node en (the EN pin)
  even when it is driven through 1 Ω, at 6 to 30 µs. In every run examined it coincides with a rising rclk at the
  level shifter's input. Neither reltol (1e-3, 1e-4), trtol (1, 3), itl4 (60, 100), gmin, KLU, the trapezoidal
  rule, a 0.5 ns maximum step, a larger pin capacitance nor rshunt (1e10, 1e12) removed it. The balance bench,
  which runs the same level shifter, needed a 0.25 ns maximum step for the same symptom. No loop figure can be
  taken until this is mended, so every loop row stands in signoff/pending.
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
