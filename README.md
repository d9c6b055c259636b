# SAVRO

SAVRO is an on-chip switched-capacitor supply in IHP SG13G2 for a near-threshold logic domain. It steps a
2.9 to 3.3 V lithium cell (VEX) down by a 5:1 series-parallel converter to a rail VDD of about 0.30 to 0.50 V.
The rail is not set by a voltage reference. A loop moves the converter's clock until a three-stage NAND2 replica
ring on VDD runs at f_ref = 1/(R·C) of an on-chip rppd and cap_cmim reference, so the domain's gates get just the
voltage they need for that speed at the present process, cell voltage and temperature. A static pin selects the
fast range (16 MHz replica, ECO low) or economy (4 MHz, ECO high, C times 4), and EN turns it on. The
replica's clock is divided by 4 before it leaves the VDD domain, and the comparator's switched capacitor holds
four units of the reference capacitor (sixteen in economy), so the loop still locks the replica at 1/(R·C).

```
 VEX ─┬───────────────────────────────────────────────────────────────────────┐
      │  EN, ECO ─> ctrl ─> en_i, eco_i (VEX level), en_l (VDD level)           │
      │                                                                         │
      │  comp: rppd R and SC of 4 or 16 units, three mirrors ─> P ─ Rz ─ CP      │
      │          ^ phi1, phi2 at f/4                   │                         │
      │        scclk <─ ls <─ dclk <─ div (÷4) <─ rclk <─ replica (NAND2 ring)   │
      │                                                v                         │
      │              vco (slower as VP rises) ─> drv ─> g1..g14 ─> conv ─────────┴─> VDD ── 2 nF ── load
```

| block | file | job |
|---|---|---|
| ctrl | blocks/ctrl.spice | buffers EN and ECO at VEX level, brings EN down to VDD for the replica |
| replica | blocks/replica.spice | NAND2 ring on VDD, the domain's speed |
| div | blocks/div.spice | divides the replica clock by 4 on VDD, reset by en_l |
| ls | blocks/ls.spice | level shifter, divided clock from VDD up to VEX |
| scclk | blocks/scclk.spice | non-overlapping phases of the switched-capacitor resistor |
| comp | blocks/comp.spice | SC resistor of 4 units (16 in economy) at f/4 against rppd, mirrors, integrator node P |
| vco | blocks/vco.spice | current-starved ring, converter clock |
| drv | blocks/drv.spice | non-overlapping phases and drivers of the 14 switches |
| conv | blocks/conv.spice | 5:1 series-parallel stage, sg13_hv switches, cap_cmim flying capacitors |
| savro | blocks/savro.spice | the top level, ports vex vdd vss en eco |

## Results

comp and replica are drawn in Magic from the kit's generators (layout/comp.tcl, layout/replica.tcl, built by
`make layout`), pass DRC and LVS, and are simulated from their extracted netlists (capacitance only) inside the
loop. The other blocks, div among them, are schematics. The tables below give, for each configuration, the worst
figure of each row and what it came from: the schematic, the extracted layout, or the model. The comparator's
balance, converter drive, VCO reach, shutdown current, the model's agreement with the transistors (within 3.6 mV
at every corner) and the drawn replica's reach are met. At typical the loop locks at +0.4 % in the fast range at
100 µA and relocks from economy to the fast range in 10.8 µs. The typical economy wake runs its 60 µs but ends
at +11.5 %, still outside the band, so lock error at typical is open. The typical fast range at 200 µA stops the
solver at 2.3 µs and the typical start with EN strapped high (lock_error_powerup) at 31.9 µs, near its lock
point but before a figure (signoff/pending, model_loop_stop). Only the six 100 µA runs and the power-up runs
start from a discharged rail; the others start near lock from a per-corner table and give no figure unless
their window has settled.

What is not met stands in signoff/pending with its reason. The model shows why most of it fails: the
comparator's own step response (0.3 to 0.6 µs dead time, about 1 µs lag) leaves the loop 20 to 30 degrees of
phase margin at the fast corner and in economy at typical, where the transistor loop limit-cycles or rings, and
at 0 µA no operating point exists (no light-load mode), so the loop_stability row has no figure. The slow
corner's ring starts late and its wakes are cut at 8 µs, and the wake, efficiency at fast and load steps are
open. doc/design_notes.md gives the runs behind these figures and the run table.

<!-- results: written by savro/results.py -->
Figures of `CI run of caa266d`. Worst means least margin over every corner, range, load and sample that the row names.

signoff/comp.toml: PASS

| row | limit | worst | unit | where | from | status |
|---|---|---|---|---|---|---|
| balance | -10 to 10 | 0.422 | % | typical | extracted comp | pass |

signoff/replica.toml: PASS

| row | limit | worst | unit | where | from | status |
|---|---|---|---|---|---|---|
| reach | <= 500 | 478.9 | mV | slow | extracted replica | pass |

signoff/savro.toml: OPEN

| row | limit | worst | unit | where | from | status |
|---|---|---|---|---|---|---|
| lock_error | -6 to 6 | not measured | % |  |  | error |
| lock_error_typical | -6 to 6 | 11.5 | % | typical eco=1 iload=0.0001 | extracted comp and replica | fail |
| balance | -10 to 10 | -6.531 | % | typical sample 18 | extracted comp | pass |
| relock_enable | <= 25 | not measured | us |  |  | fail |
| relock_range | <= 25 | not measured | us |  |  | error |
| relock_enable_stretch | <= 10 | not measured | us |  |  | not run (stretch) |
| relock_range_stretch | <= 10 | not measured | us |  |  | not run (stretch) |
| ripple | <= 60 | not measured | mV |  |  | error |
| efficiency | >= 30 | not measured | % |  |  | error |
| efficiency_stretch | >= 40 | 31.18 | % | typical eco=0 iload=0.0001 | extracted comp and replica | not run (stretch) |
| idle_current | <= 12 | 27.69 | uA | typical eco=1 iload=0 | extracted comp and replica | fail |
| shutdown_current | <= 200 | 57.1 | nA | fast | extracted comp and replica | pass |
| load_step | <= 25 | not measured | us |  |  | error |
| headroom | <= 500 | not measured | mV |  |  | error |
| converter_drive | >= 500 | 512.2 | mV | fast vdd=2.9 | schematic | pass |
| vco_reach | >= 10 | 16.42 | MHz | fast | schematic | pass |
| model_agreement | <= 15 | 3.508 | mV | fast | model, loop run extracted comp and replica | pass |
| loop_stability | >= 45 | not measured | deg |  |  | fail |
| lock_error_powerup | -6 to 6 | not measured | % |  |  | error |
<!-- end of results -->

## Use

Two commands, from the project's root:

- `make run` simulates the whole loop at the typical corner, fast range, 100 µA, and prints VDD (vdd_mv) and the
  lock error (lock_err_pct) with the other figures of that run.
- `make test` runs the measurement tests (pytest), draws comp and replica, and then runs `signoff run` on every
  configuration in signoff/ (comp.toml, replica.toml, savro.toml).

The project needs ngspice, Magic, the IHP SG13G2 kit under $PDK_ROOT, Python 3 with numpy and scipy (requirements.txt),
and `signoff`, the sign-off command that judges the benches against the specification. Only `SIGNOFF PASS`, the
last line of `signoff run`, is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, with its reason.

## Planned work

The packet and light-load plan is chosen on the model (`make plan BUILD=build`, savro/plan.py, with
doc/model_plan.png): five interleaved converter sections on five VCO phases, the clamp moved to about
0.1 MHz, a bleed from VDD that grows as the VCO slows, Rz at 0.85 and CP at five times today's, and a droop
path on z and P outside half to twice the balance rate. On the model this locks at every load from 0 to
200 µA with at least 50.7 degrees of margin at every corner. The bleed (blocks/bleed.spice, design bench
bleed_vp), the sections and the five-phase VCO (branches sections, vco5 and integ) have first cuts on their
design benches. What is still to come:

- The sections and the five-phase VCO in the loop, at a CPU cost that CI can carry (over 3.6 times today's
  loop in a first try), and switch slices enabled from the loop (DR8, DR13).
- The bleed, the lower clamp and the larger CP in the loop (no-load lock, idle current, the model's margin at
  0 µA).
- A two-slope soft start that hands the loop a z near its lock, a replica held in a defined disabled state,
  and a comparator that settles sooner after enable (relock after enable). On the model, no wake with the
  larger CP comes within 60 µs without it.
- The droop path in comp for the 20 to 200 µA load step.
- The planted circuit fault that moves a figure of the model, once a model row passes at every corner.

Every change to the loop is first shown on the model (savro/model.py) at the three corners.

## Model and planted faults

The model bench (`model` in signoff/savro.toml, savro/modelbench.py) simulates the ring, the comparator, the loop
filter and the VCO with the converter at the corner, fits savro/model.py to them, and compares the model's
locked VDD with one whole-loop run at 100 µA. It prints vdd_err_mv and pm_deg with the margin and crossover at
every load and range. `make records BUILD=build` runs the model's longer records (lock error over load, range
and mismatch, wakes and their energy, the ripple spectrum) on a signoff build. `make powerup BUILD=build` runs the
start with EN strapped high on the model, with and without the front chain's ceiling that scclk had before its
turn latch.

| fault | patch | caught by |
|---|---|---|
| small_flying_cap | tests/faults/conv_small_flying_cap.patch | converter_drive (savro.toml) |
| vco_missing_enable | tests/faults/vco_missing_enable.patch | shutdown_current (savro.toml) |
| passgate_short | tests/faults/replica_passgate_short.patch | LVS of the drawn replica (replica.toml) |

SAVRO has no logic, so no fault in logic applies. The fault that must move a figure of the model is not planted
yet (signoff/pending, fault_circuit_model).

`make mismatch` runs regulate on four fixed-seed mismatch samples (typical, fast range, 100 µA) for the lock
error's spread. `make eco_change` runs benches/design.toml's row lock_error_eco_change, economy held long at
typical (200 µs after a change from the fast range and 150 µs after a wake, 100 and 200 µA, over an hour of CPU
a run), which CI cannot afford. div_ripple counts the divided clock under a sawtooth VDD (rows div_ripple_count
and div_ripple_toggle there). Today's divider misses all three rows (signoff/pending, eco_change and
div_ripple). The other block design benches (replica_f, ctrl_t, comp_sign, balance_comp,
balance_eco, div_follow, drv_conv, vco_alone, vco_start, scclk_edge, front_eco, front_fast, front_runt,
front_race, chain_rate, ls_current, comp_noise, rppd_noise, bleed_vp) carry no row. Each runs with
`make design BENCH=name CORNER=typical` from benches/design.toml (comp_sign still steps its phases at
replica rates and has not been rescaled for the divided clock). comp_noise gives the lock jitter estimate
(an estimate from `.noise` of the comparator, with the SC's kT/C added by savro/jitter.py). `make runtable` prints each simulation's length
and CPU time from the last signoff runs. `make plots` and `make datasheet` draw the plots and write the tables of doc/datasheet.md
from a signoff build (`BUILD=path/to/build RUN="name of the run"`).

## Layout of the project

| folder | contents |
|---|---|
| blocks | one leaf cell a file, and the top level |
| benches | ngspice decks of the signoff rows, the domain's decap and the reference copies |
| savro | measurement code of the benches (post scripts), the results table |
| layout | Magic Tcl scripts that draw comp and replica |
| signoff | savro.toml, comp.toml, replica.toml, the locked limits, and the pending list |
| tests | pytest tests of the measurement code, with their waveform cases, and the planted faults |
| doc | design review table, design notes and pictures of the drawn cells |
