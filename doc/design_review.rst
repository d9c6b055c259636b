Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan. They
worked concrete cases through it and reported the faults they could show. A second review of the plan added
three more cases (R1 to R3). Each finding is kept below with its failing case, its severity, the fix, and the
test or run that covers it. Where the run is not built yet, the finding stands in signoff/pending under the key
given, and the table says so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - At 2.9 V, 10 MHz and 200 µA with the low-end (bcs) capacitance, 250 pF of flying capacitance gives
       R_SSL = 444 Ω before any switch resistance, so VDD ends near 0.48 V.
     - serious
     - About 340 pF of flying capacitance and R_on at most 100 Ω, so R_out stays under 350 Ω at every corner.
     - convout bench, row converter_drive, every corner.
   * - DR2
     - At no load one converter cycle dumps about 40 mV, the burst period is 65 to 230 µs, and P sits on its
       clamp for much of it, so the mean replica frequency runs 5 to 33% fast.
     - serious
     - A VDD bleed or a smaller dump at light load, CP times the P range above one period's charge, and no-load
       runs that last at least five burst periods.
     - regulate at iload 0 (row lock_error, pending while the loop transients stop early). The bleed and the
       light-load slice are not built: pending key ``DR2``.
   * - DR3
     - Enable from VDD = 0 with en_l made through an sg13_hv gate: the replica would start only near 0.5 V and
       could false-lock with P clamped.
     - serious
     - en_l pulled down by an sg13_hv nMOS on enb_i and pulled up by an sg13_lv pMOS on VDD, so the ring runs from
       about 0.15 V. The comparator's net current must keep its sign from f_ref up to the replica frequency at
       VDD = VEX/5.
     - regulate wake_us (row relock_enable, pending) and the comp_sign design bench, whose net current stayed
       positive from 1.05 f_ref to 160 MHz at typical, slow and fast on the first cut's comparator, also with
       the new shifter (lowest 32, 57 and 25 nA). It was not rerun on the bounded comparator. The ring runs from about 0.15 V (replica_f), but in the loop it is released too slowly and first runs near 0.3 V (T3).
   * - DR4
     - At 20 µA the converter clock is about 0.22 MHz, so a step to 200 µA dips VDD by 80 to 190 mV while the
       settling time alone still passes.
     - serious
     - Budget the loop at 20 µA for a dip of at most 60 mV, and print the undershoot beside the settling time.
     - loadstep bench, row load_step, with undershoot_mv printed.
   * - DR5
     - Economy to fast: the net current toward full speed is at most I_R, about 20 mV/µs on 40 pF, far from the
       80 mV/µs of the acquisition budget.
     - moderate
     - A sink boost while the replica is far slow, or the acquisition budgeted at I_R/CP, with CP and Rz taken
       from block-bench gains.
     - relock bench, row relock_range, every corner.
   * - DR6
     - The three unused economy units on the fast-range SC node add 1.4 to 1.6 fF each through bottom-plate
       switches, 8 to 9% of C, so the balance frequency is 8 to 9% low.
     - serious
     - The economy bank gets its own SC switch pair with phases gated by eco_i; bottom plates on VSS, top plates
       on the switched node.
     - balance bench (row balance) and regulate (rows lock_error, lock_error_typical) in the fast range.
   * - DR7
     - At the fast corner, with R and SC fed from VEX, dV is about 2.15 V, the comparator takes about 7.6 µA and
       the overhead reaches 15 µA, so the efficiency falls to 26%.
     - serious
     - Feed R and the SC from a decoupled node a pMOS diode below VEX, scale the mirrors into P to a quarter, and
       budget the overhead at 10 µA or less including the flying capacitors' bottom plates.
     - regulate eff_pct (row efficiency), fast corner.
   * - DR8
     - With one converter section, each cycle at no load steps VDD by 27 to 47 mV, and P clamps at the VCO cutoff,
       so the mean error runs from +2 to +56%.
     - serious
     - Interleave the converter so one section fires a VCO cycle, put P's upper clamp beyond the VCO cutoff, and
       measure the 0 µA lock error over at least five bursts.
     - regulate at iload 0 in both ranges (row lock_error). The converter is one section in this cut:
       pending key ``DR8``.
   * - DR9
     - The starved ring's slow edges make the first driver conduct from both rails, 3 to 6 µA on average, and
       DC when the ring parks mid-rail.
     - serious
     - A regenerative VCO output stage starved from the same bias, and the ring parked at the rails when stopped.
     - vcof bench, which prints the VCO and driver current at several frequencies; regulate ivex_ua.
   * - DR10
     - Acquisition needs 3.2 µA into 40 pF for 80 mV/µs, but the comparator's largest net current is 1 to 2 µA.
     - moderate
     - As DR5.
     - relock bench, row relock_range.
   * - DR11
     - About 30 whole-loop runs of 200 to 300 devices at 4.6 s or more per simulated µs exceed CI's time.
     - serious
     - Time one whole-loop run before fixing run lengths, keep faults on short benches, and make long sweeps
       make targets.
     - The measured timing in the design notes, and CI's wall time.
   * - DR12
     - At no load after wake-up the rail runs to about 0.62 V and the replica alone takes hundreds of µs to pull it
       back within 6%.
     - serious
     - A VDD bleed of about 20 µA only while VP sits at the VCO-stop end, and the light-load slice of DR8; the
       0 µA phase margin from a sampled model.
     - regulate at iload 0 (row lock_error); the model's pm_deg (row loop_stability, pending until the model
       bench exists). The bleed is not built: pending key ``DR12``.
   * - DR13
     - With 250 Ω switches R_out is 456 to 514 Ω and VDD at 200 µA falls to 0.477 V; gate drive and bottom plates
       bring the fast-corner efficiency down to 29%.
     - serious
     - About 340 pF, R_on at most 100 Ω at ss, 0 C, 2.9 V, switch slices enabled by VP, and gate drive, bottom
       plates and junctions budgeted on their own lines.
     - convout bench (row converter_drive); regulate eff_pct (row efficiency).
   * - DR14
     - With 20 µm² mirrors and A_VT of 7 mV·µm, σ of the balance frequency is about 4.2% and the worst of 30
       samples about 10%.
     - moderate
     - nMOS mirrors with an overdrive of at least 0.3 V or an area of at least 50 µm².
     - balance bench, row balance, 30 samples.
   * - R1
     - The specification holds the extracted core to the lock error and balance limits, but the loop benches run
       the schematic. 4 fF of layout on the 50 fF SC node would make the loop lock 7% low with every row met.
     - serious
     - Run regulate and balance with the extracted comp and replica in the loop, at the specified corners, and
       hold them to the same limits.
     - Not built: no block is drawn yet. The rule stands in signoff/pending under ``extracted_loop``, with
       ``layout_comp`` and ``layout_replica``.
   * - R2
     - One converter section a VCO cycle divides the converter clock by the number of sections, so a VCO budgeted
       at 12 MHz gives R_out of 737 Ω or more with three sections.
     - serious
     - Define the converter clock as each section's rate, and hold that rate to the limit in vcof and convout.
     - This cut has one section, so the VCO rate is the section rate in vcof and convout. The rule is written
       into the converter's description for the interleaved version (pending key ``DR8``).
   * - R3
     - Relock time was undefined: a finder that takes the first entry into ±5% reports about 1 µs while the true
       lock after the start-up overshoot takes tens of µs.
     - serious
     - Take the last instant at which the replica frequency, averaged over a whole number of converter cycles
       (four), lies outside ±5%, and test the finder on a waveform that overshoots through the band.
     - savro/measure.py settle_time, used for wake_us and relock_us; tests/test_measure.py,
       test_wake_time_is_the_last_exit_not_the_first_entry.

Review of the first landing
---------------------------

The whole loop of the first cut was read and rerun at typical, and the failing run was cut down block by
block (findings L1 to L8). A later review of the revised plan (V1 to V5) sharpened L3 to L6 and added L8.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - regulate at typical, fast range, 100 µA stops with "timestep too small" at 14.9 µs. The VCO alone with vp
       held stops within 1.3 to 5.3 µs, scclk alone with a 20 ns input edge at 4.4 µs.
     - serious
     - An estimated wire load on every inner node of every block, sized from the planned floorplan, with sharp
       edges into the latches (L2).
     - Design benches vco_alone, scclk_edge, front_eco, front_fast and drv_conv, run at typical, slow and fast;
       the loop decks regulate, relock and loadstep in CI.
   * - L2
     - vclk edges of 100 to 530 ns near 1 MHz and a slow rclk_hv at VDD near 0.33 V feed the latches of drv and
       scclk.
     - serious
     - A regenerative output on the VCO and on the level shifter, edges of a few ns at every rate and VDD.
     - Level shifter: a latch with cut branches, front_eco and front_fast print the rclk_hv edges. drv squares
       vclk with two inverters before its phase gates. The VCO output is still a starved inverter chain (vcof
       prints its edge times at the highest and lowest rate): pending key ``DR9``.
   * - L3
     - The typical fast-range wake overshoots to 0.503 V and leaves ±5% last at 28.3 µs.
     - serious
     - A soft start of about 20 mV/µs ended at the first lock (V1).
     - The clamp now holds the integrator at the VCO's slow end and the sink boost is removed, so the converter
       starts near 0.5 MHz and VDD rises at the loop's pace. regulate prints wake_us (row relock_enable).
   * - L4
     - Economy limit-cycles at typical (period near 7 µs, +80%) and at fast (P thrown onto its clamp past the VCO
       stop).
     - serious
     - Bound the comparator's output current, and end the integrator's travel at a small running rate of the
       VCO from a copy of its input device (V4).
     - regulate at typical, economy, 100 µA (row lock_error_typical), and the loop-gain table in the design
       notes. At the fast corner: row lock_error.
   * - L5
     - Overhead of 19 µA of 39 µA at typical, 100 µA, efficiency 31.3%.
     - serious
     - An overhead table from block benches at the fast corner, then cut the largest items (switch slices by VP,
       DR13).
     - regulate eff_pct (row efficiency); the overhead lines of drv_conv in the design notes. Slices: pending
       key ``DR13``.
   * - L6
     - 20 to 34 s of CPU a simulated µs; the CI rehearsal took 83 minutes.
     - serious
     - CI within 30 minutes on 8 cores, with each loop run's CPU time recorded (V5).
     - The run table in the design notes, and CI's wall time.
   * - L7
     - vcof loads drv with capacitor estimates instead of conv.
     - moderate
     - Load vcof with conv, the 2 nF domain and its load.
     - vcof (row vco_reach) now loads drv with conv, the 2 nF domain and 100 µA. fmax at typical reads 17.44 MHz,
       as with the estimates (17.44 MHz).
   * - L8
     - The SC node's switches, dummies and wire lower the balance frequency by 4 to 6%, so the fast-range lock
       error lands at -7 to -9%.
     - serious
     - Put the parasitic in the lock-error budget and cancel its mean by design.
     - The SC diode units are 12% wider than the R side's, from the extracted SC node (T4); rows balance and
       lock_error on the extracted comp.
   * - V1
     - See L3: the approach at 80 mV/µs needs about 16 µs before settling starts.
     - serious
     - Soft start.
     - As L3.
   * - V2
     - See L8.
     - serious
     - As L8.
     - As L8.
   * - V3
     - At the fast corner the fast-range lock sits near 0.27 to 0.30 V, so 30% efficiency leaves 7 to 9 µA of
       overhead.
     - serious
     - Budget the overhead at the fast corner.
     - regulate eff_pct at the fast corner (row efficiency).
   * - V4
     - A VCO leaving its stop gives its first edge after 2.1 to 2.5 µs, so the economy limit cycle stays.
     - serious
     - End P's upper travel at about 0.5 MHz from a copy of the VCO's bias path.
     - As L4.
   * - V5
     - 24 loop runs at 20 to 34 s a µs total about 41,000 s of CPU.
     - serious
     - A run table; only the 100 µA runs wake from a discharged rail.
     - As L6. Every loop run still wakes from a discharged rail; the run table in the design notes gives each
       run's CPU time.

Review of the second cut
------------------------

The second cut's loop was rerun at every corner, and its operating point, start-up and drawn core were checked
against the recorded runs (findings T1 to T6).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - With EN low, P is held only by leakage through the preset diode: it rests at 2.0 to 3.2 V depending on
       the corner and the solver's shunts, and every slow-corner loop run fails its operating point.
     - serious
     - The preset diode copies the VCO's input device and carries about 25 nA from two long nMOS diodes cut by
       enb_i, so P rests at the clamp level (1.92, 2.02 and 2.09 V at slow, typical and fast).
     - regulate, relock and loadstep at the slow corner in CI; shutdown (row shutdown_current, 56.5 nA at fast).
   * - T2
     - With EN low all fourteen converter switches are off, so the flying plates float on leakage and gmin
       stepping fails at every corner.
     - serious
     - drv holds phase 2 on while EN is low, so every plate rests on vdd or vss.
     - As T1. The operating point converges by gmin stepping at all three corners in both ranges.
   * - T3
     - In the loop en_l rises with VDD only once its thin pMOS pull-up conducts, so the ring is not released
       from a defined state and follows its own equilibrium: it first runs at 0.29 V at typical and 0.42 V at
       slow, near or above the economy lock, and the loop overshoots.
     - serious
     - A sharp release of en_l once VDD can run the ring (a VDD-level detector or a regenerative stage in ctrl).
     - A VDD-level release in ctrl was built on a design bench and did not move the ring's
       first full swing, because the replica's disable pull-ups are too weak to hold the disabled state at
       slow. Not landed: pending key ``replica_start``.
   * - T4
     - Extracted, the SC node carries 10% of its plate and the economy node 7.5% of its three plates, so the
       fast-range balance reads -6.2% and, once corrected, economy reads +6.4%.
     - serious
     - SC diode units 12% wider than the R side's, and an nMOS gate on the economy node that brings its share
       up to the SC node's.
     - comp.toml row balance on the extracted comp; balance with 30 samples in savro.toml on the same
       extracted comp; the balance_eco design bench (+0.7% at typical, extracted).
   * - T5
     - The drawn replica's ring nodes carry 11 to 13 fF of route against the 1 fF estimated, so the ring is
       about 40% slower and needs 498 mV for f_ref at slow.
     - serious
     - Each ring track runs only as far as its own connections, and the static enables run away from the
       ring: the ring nodes carry 4.3 to 5.3 fF.
     - replica.toml row reach (ring.vdd_mv at slow, extracted): 478.9 mV. replica_f at the crossing xslow_cold:
       495.3 mV.
   * - T6
     - After enable the VCO's bias mirrors start from the rails and XMPb alone biases them, so the first
       converter cycle comes 3.1 µs after EN at typical and the first vclk edge up to 8.4 µs after en_i at slow.
     - serious
     - A start-up kick at en_i that moves charge from vbp into vbn and ends at the ring's first edge.
     - Design bench vco_start. The kick gave first edges of 184 to 474 ns but stopped the solver in the typical
       economy loop run, so it is not in vco.spice: pending key ``T6``.

Review of a light-load change
-----------------------------

To give the no-load runs a lock, we planned a lower clamp rate (XMC1 eight times wider, about 60 kHz) and a
VDD bleed fed by the clamp current (XMC4's drain through a new port into a 1000:1 nMOS mirror on VDD). One
reviewer got only the specification and this change and worked it through DC sweeps of the clamp, stop detector
and bleed at five corners, and an averaged model of the loop. The change was not built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - No load: the bleed loop rests with the VCO at 131 to 161 kHz and 2 to 17 µA of bleed, and a lock error of
       5.3 to 7.5% (6.3% typical economy, 7.4% fast corner), because the mirror gives only 440 to 650 at those
       currents and the clamp is soft.
     - serious
     - Not built. No-load lock needs the per-cycle step made small (sections, DR8) or a sink that keeps the
       converter running, at a cost in efficiency.
     - Pending keys ``DR12`` and ``savro:spec:lock_error``.
   * - B2
     - The bleed loop's two low poles (z with CP, and VDD) both lie below its crossover of 40 to 130 kHz, a
       third to one times the converter's clock: 1 to 14 degrees of phase margin.
     - serious
     - As B1.
     - As B1.
   * - B3
     - The planned clamp (2.5 nA in XMPb) sits on the VCO's stop threshold (1.9 to 3.2 nA over five corners), so
       any overshoot that reaches the clamp parks the VCO through the proportional step.
     - serious
     - Keep the clamp at three times the worst stop threshold with the full Rz step applied.
     - The clamp stays at 20 nA (about 0.5 MHz).
   * - B4
     - 100 µA economy after an overshoot to the clamp: z must slew 0.46 V instead of 0.19 V and the bleed tail
       adds to the restart, so VDD falls to 0.16 V at typical (lock 0.35 V) in the averaged model.
     - serious
     - As B3.
     - As B3.
   * - B5
     - With EN low the bleed's mirror node rests on leakage.
     - minor
     - Pull it to vss with enb_i.
     - Not built.

Review of the third cut
-----------------------

The landings with comp and replica drawn and extracted in the loop were read and rerun at all three corners, and
short cut-down runs split the loop's cost (findings K1 to K8). A review of the third plan worked cases by hand
through it (findings P1 to P5). The divided replica clock takes K1, K2, K6, K7, P1 and P2. The packet, light
load, the soft start and the droop path (K3 to K5, P3 to P5) follow once the loop's model exists, and K8 is
that model.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - K1
     - ls, scclk and comp behind an ideal 16 MHz clock cost 92 s of CPU a simulated µs (4,000 time points a µs)
       against 14.6 s at 2 MHz, and at the fast corner the shifter and scclk alone take 20.3 µA of the 10.8 µA
       that 30% efficiency leaves.
     - serious
     - A divider cell div on VDD divides the replica clock by N = 4 before the shifter. ls, scclk and the SC
       run at f/4, and the SC holds four units in the fast range and sixteen in economy, so the loop still
       holds f = 1/(R·C_unit).
     - Design bench div_follow (lost or doubled edges from ring start to VEX/5 and through a race, three
       corners); ls_current; the run table in the design notes.
   * - K2
     - Slow, fast range, 100 µA: settled at +7.9% with VP flat, because the shifter and scclk pass a second
       2 ns pulse on every falling replica edge (112 rises for 56 periods).
     - serious
     - The shifter and scclk are fed by the divider's sharp VDD-level edges and cannot pass a runt (the
       shifter's set and reset need a full input swing, and scclk's phases come from a latch).
     - Design benches front_runt (injected runts) and front_fast and front_eco (the whole front chain at the
       corner's locked VDD with VP held: edge counts and the comparator's net current), three corners;
       balance_comp at three corners.
   * - K3
     - One converter cycle moves VDD by 60 to 80 mV at the fast corner, so economy limit-cycles there.
     - serious
     - Sections or width-limited packets, chosen on the model first.
     - Not built: pending key ``DR8`` and row ``lock_error``.
   * - K4
     - No load cannot regulate: the clamp rate delivers about 40 µA into an unloaded rail.
     - serious
     - Linear regulation to 0 µA with a small bleed, or packets of at most 3 mV, chosen on the model.
     - Not built: pending keys ``DR12`` and ``DR2``, row ``lock_error`` at 0 µA.
   * - K5
     - Start-up at slow: the first converter cycle comes 6 µs after EN and the ring first runs near 0.49 V,
       then races.
     - serious
     - Soft start, the ring's defined disabled state and a VCO start within 1 µs, each on a short bench first.
     - Not built: pending keys ``replica_start`` and ``T6``, row ``relock_enable``.
   * - K6
     - CI takes 93 minutes on 8 cores, and relock, loadstep and the no-load runs are cut off at 30 minutes, so
       four rows have no figure.
     - serious
     - K1, and every loop run but the six 100 µA wakes starts near lock from a per-corner table of initial
       conditions (benches/locked.spice) with a settling check in the post script. CI's CPU total at most
       12,000 s.
     - tests/test_measure.py (the settling check); the run table and CPU total in the design notes.
   * - K7
     - The shifter's inner nodes carry 8 to 11 fF of padding rather than layout estimates, and its current at
       16 MHz rose from 5.9 to 14.7 µA.
     - moderate
     - Loads from the planned layout, once the divider's edges are sharp.
     - blocks/ls.spice wire estimates; ls_current and front_runt at three corners.
   * - K8
     - The loop's architecture is being tried on 30-minute transistor runs.
     - serious
     - The model of the specification first, and every loop change shown on it.
     - Not built: pending keys ``model``, ``savro:spec:model_agreement`` and ``savro:spec:loop_stability``.
   * - P1
     - Fast corner, economy: I_R is 1.5 µA (ΔV = VEX − 0.8 V − V_GS) against 0.9 µA at typical, and the
       crossover lands near 0.24 MHz with the SC at 1 MHz.
     - serious
     - vt is held a fixed ΔV of about 0.7 V above the diode nodes by a follower on a diode stack referred to
       vss, so I_R is about 0.6 µA at every corner.
     - balance_comp at three corners (I_R, ΔV and the comparator's VEX current printed).
   * - P2
     - Fast corner, fast range, 100 µA: block currents sum to 14 to 16 µA of overhead against the 8.3 µA that
       30% leaves.
     - serious
     - The overhead table rebuilt from block benches at the fast corner, and N chosen from it and from the
       economy loop margin.
     - The overhead table and the choice of N in the design notes; row ``efficiency``.
   * - P3
     - At light load the output pole falls near 3.4 kHz and the margin is 27 to 30°.
     - serious
     - A switched loop filter in light-load mode, shown on the sampled model.
     - Not built: pending key ``DR12``.
   * - P4
     - A single 20 mV/µs soft start reaches the slow lock only at the 25 µs limit.
     - serious
     - Two slopes, shown on the model.
     - Not built: row ``relock_enable``.
   * - P5
     - Load step at the fast corner: the rail sags 45 to 130 mV before the next cycle at 20 µA.
     - serious
     - A droop path or a loop shown fast enough, on the model.
     - Not built: row ``load_step``.
   * - E1
     - Cell up with EN strapped high: P starts at 0 V, VDD races to VEX/5, and scclk's runt phases make the
       comparator read the racing replica as slow.
     - serious
     - CP returned to VEX, and a turn latch in scclk.
     - Row ``lock_error_powerup``.
   * - D1
     - Economy at typical settles near +11 %: under VDD's ripple the divider drops ring cycles.
     - serious
     - A first stage whose slave writes both nodes at once; tried, not landed.
     - Rows ``lock_error_eco_change``, ``div_ripple_count`` (design benches), unmet.
