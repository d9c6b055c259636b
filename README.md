# SAVRO

SAVRO is an on-chip switched-capacitor supply in IHP SG13G2 for a near-threshold logic domain. It steps a
2.9 to 3.3 V lithium cell (VEX) down by a 5:1 series-parallel converter to a rail VDD of about 0.30 to 0.50 V.
The rail is not set by a voltage reference. A loop moves the converter's clock until a three-stage NAND2 replica
ring on VDD runs at f_ref = 1/(R·C) of an on-chip rppd and cap_cmim reference, so the domain's gates get just the
voltage they need for that speed at the present process, cell voltage and temperature. A static pin selects the
fast range (16 MHz replica, ECO low) or economy (4 MHz, ECO high, C times 4), and EN turns it on.

```
 VEX ─┬──────────────────────────────────────────────────────────────────┐
      │  EN, ECO ─> ctrl ─> en_i, eco_i (VEX level), en_l (VDD level)      │
      │                                                                    │
      │  comp: rppd R and SC C, three mirrors ─> P ─ Rz ─ CP               │
      │          ^ phi1, phi2                  │                            │
      │        scclk <─ ls <─ rclk <─ replica (NAND2 ring on VDD)           │
      │                                        v                            │
      │              vco (slower as VP rises) ─> drv ─> g1..g14 ─> conv ────┴─> VDD ── 2 nF ── load
```

| block | file | job |
|---|---|---|
| ctrl | blocks/ctrl.spice | buffers EN and ECO at VEX level, brings EN down to VDD for the replica |
| replica | blocks/replica.spice | NAND2 ring on VDD, the domain's speed |
| ls | blocks/ls.spice | level shifter, replica clock from VDD up to VEX |
| scclk | blocks/scclk.spice | non-overlapping phases of the switched-capacitor resistor |
| comp | blocks/comp.spice | SC resistor against rppd, mirrors, integrator node P |
| vco | blocks/vco.spice | current-starved ring, converter clock |
| drv | blocks/drv.spice | non-overlapping phases and drivers of the 14 switches |
| conv | blocks/conv.spice | 5:1 series-parallel stage, sg13_hv switches, cap_cmim flying capacitors |
| savro | blocks/savro.spice | the top level, ports vex vdd vss en eco |

## Results

Every figure below is from a transistor-level simulation of the schematic (no block is drawn yet), as the
"from" column says. The whole loop now runs through and locks at typical in both ranges at 100 µA (+1.3% fast,
+4.1% economy), so lock_error_typical is met. The block rows (converter drive, VCO reach, comparator balance,
shutdown current) are met. What is not met stands in signoff/pending with its reason: the no-load runs (no VDD
bleed yet), the wake time, efficiency, economy at the fast corner, and every slow-corner loop run, whose
operating point fails before the transient starts. doc/design_notes.md gives the runs behind these figures.
The model's rows have no bench yet.

<!-- results: written by savro/results.py -->
Figures of `make test (.ci/run on a clean clone of commit 9ef57e8, 2026-12-23, CI rehearsal, 77 minutes)` (OPEN). Worst means least margin over every corner, range, load and sample that the row names.

| row | limit | worst | unit | where | from | status |
|---|---|---|---|---|---|---|
| lock_error | -6 to 6 | not measured | % |  |  | error |
| lock_error_typical | -6 to 6 | 4.127 | % | typical eco=1 iload=0.0001 | schematic | pass |
| balance | -10 to 10 | -8.34 | % | typical sample 29 | schematic | pass |
| relock_enable | <= 25 | not measured | us |  |  | fail |
| relock_range | <= 25 | not measured | us |  |  | error |
| relock_enable_stretch | <= 10 | not measured | us |  |  | not run (stretch) |
| relock_range_stretch | <= 10 | not measured | us |  |  | not run (stretch) |
| ripple | <= 60 | not measured | mV |  |  | error |
| efficiency | >= 30 | not measured | % |  |  | error |
| efficiency_stretch | >= 40 | 24.81 | % | typical eco=0 iload=0.0001 | schematic | not run (stretch) |
| idle_current | <= 12 | not measured | uA |  |  | error |
| shutdown_current | <= 200 | 3.908 | nA | fast | schematic | pass |
| load_step | <= 25 | not measured | us |  |  | error |
| headroom | <= 500 | not measured | mV |  |  | error |
| converter_drive | >= 500 | 512.3 | mV | fast vdd=2.9 | schematic | pass |
| vco_reach | >= 10 | 16.42 | MHz | fast | schematic | pass |
| model_agreement | <= 15 | not measured | mV |  |  | fail |
| loop_stability | >= 45 | not measured | deg |  |  | fail |
<!-- end of results -->

signoff prints no worst figure for a row while any of its runs gave no value. The runs of that rehearsal that
did give one (schematic, from each run's post.log):

| run | lock error | VDD | ripple | efficiency | wake or relock |
|---|---|---|---|---|---|
| regulate typical, fast range, 100 µA | +1.3% | 384 mV | 36 mV | 24.8% | 26.4 µs |
| regulate typical, fast range, 200 µA | +0.5% | 384 mV | 34 mV | 30.7% | 21.9 µs |
| regulate typical, economy, 100 µA | +4.1% | 326 mV | 51 mV | 27.9% | 51.1 µs |
| regulate typical, economy, 200 µA | +6.7% | 326 mV | 61 mV | 31.9% | 57.4 µs |
| regulate fast, fast range, 200 µA | +7.6% | 277 mV | 60.5 mV | 21.5% | |
| regulate fast, economy, 100 µA | +136% | 230 mV | 195 mV | 17.3% | |
| relock typical | +0.9% | 384 mV | | | 9.7 µs |

The other loop runs stopped: every slow-corner run at its operating point, the no-load runs, loadstep at typical
and fast, relock at fast and the fast-corner fast range at 100 µA at the 30-minute cut-off, and fast economy at
200 µA on "timestep too small" at 19.5 µs.

## Use

Two commands, from the project's root:

- `make run` simulates the whole loop at the typical corner, fast range, 100 µA, and prints VDD (vdd_mv) and the
  lock error (lock_err_pct) with the other figures of that run.
- `make test` runs the measurement tests (pytest) and then `signoff run signoff/savro.toml`.

The project needs ngspice, the IHP SG13G2 kit under $PDK_ROOT, Python 3 with numpy and scipy (requirements.txt),
and `signoff`, the sign-off command that judges the benches against the specification. Only `SIGNOFF PASS`, the
last line of `signoff run`, is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, with its reason.

## Planned work

- The Python model (numpy, scipy) with its parameters from block benches at each corner, and its two rows.
- comp and replica drawn in Magic from the kit's generators, extracted with capacitance only, and run inside the
  loop, where regulate and balance must hold the same lock-error and balance limits as the schematic.
- An interleaved converter: the converter clock is then each section's rate, and vcof and convout hold that rate.
- Three planted faults, two in circuits (one moving a figure of the model) and one in the layout.
- A VDD bleed while the integrator sits at its clamp (no-load lock, idle current), a regenerative VCO output,
  a leaner level shifter, switch slices enabled by VP, and a loop operating point that holds at the slow corner.

Block design benches (replica_f, ctrl_t, comp_sign, drv_conv, vco_alone, scclk_edge, front_eco, front_fast,
ls_current) carry no row and run with `make design BENCH=name
CORNER=typical` from benches/design.toml.

## Layout of the project

| folder | contents |
|---|---|
| blocks | one leaf cell a file, and the top level |
| benches | ngspice decks of the signoff rows, the domain's decap and the reference copies |
| savro | measurement code of the benches (post scripts), the results table |
| signoff | savro.toml, the locked limits, and the pending list |
| tests | pytest tests of the measurement code, with their waveform cases |
| doc | design review table and design notes |
