# Design notes

Short notes on what went wrong on the way, each with its cause and the fix, and the facts about run time that set
the benches. Figures name the run that made them; all are from schematics unless a note says otherwise.

## Simulation time

TIMING_PLACEHOLDER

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
- `reltol=1e-4` doubled the time of a whole-loop step against the default, and with the trapezoidal rule the
  transient stopped on "timestep too small" at the EN pin. Fix: Gear integration with the default tolerances for
  the loop decks.

## Blocks

BLOCK_NOTES_PLACEHOLDER
