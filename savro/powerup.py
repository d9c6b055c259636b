"""The cell coming up with EN strapped high, on the model with the block data of a sign-off run: where P starts
(CP returned to vss, so P at 0 V, or to VEX, so z follows VEX up to the clamp) and whether scclk lets the
comparator read a racing replica as fast.

python3 -m savro.powerup BUILD_DIR"""

import sys

import numpy as np

from savro import measure as m
from savro import model
from savro import records

# The ring's rate, in multiples of f_ref, at which scclk without its turn latch gave the comparator a net
# current that slows the converter down: design bench front_race (schematic, VP held) at 0.58 V at typical
# (0.54 V still read fast) and at 0.66 V at fast, and at slow the rate at which the power-up run of that
# circuit held itself, VDD 560 mV and VP 0.26 V.
CHAIN_TOP = {"typical": 21.2, "slow": 6.0, "fast": 64.0}
RUN = 150e-6
LATE = 10e-6
LOAD = 100e-6
BAND = 0.05

STARTS = {"P at 0 V (CP to vss)": 0.0, "z at the clamp (CP to VEX)": None}


def powerup(blocks, z0, chain_top):
    """Replica rate and VDD over the run's last 10 us, and the time after which the averaged replica stays
    within 5 % of f_ref, or None."""
    run = model.simulate({**blocks, "plan": {"chain_top": chain_top}}, "fast", LOAD, RUN, vdd0=0.0, z0=z0)
    t, vdd = run[:, 0], run[:, 1]
    late = t > RUN - LATE
    mean_f = records.mean_rate(run, RUN - LATE)
    f_ref = blocks["comp"]["fast"]["f_ref"]
    ends, average = records.averaged(run)
    try:
        t_lock = m.settle_time(ends, average, f_ref, BAND, 0.0)
    except m.MeasureError:
        t_lock = None
    return {"error": mean_f / f_ref - 1, "vdd": float(np.mean(vdd[late])), "vp": float(np.mean(run[late, 2])),
            "lock": t_lock}


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__)
    fitted = {corner: records.blocks_from_record(record) for corner, record in records.load(argv[1]).items()}
    print(f"| corner | start | scclk | replica, last 10 of {RUN * 1e6:.0f} us (% off f_ref) | VDD (mV) | VP (V) | "
          "within 5 % from (us) |")
    print("|---|---|---|---|---|---|---|")
    for corner, blocks in fitted.items():
        for start, z0 in STARTS.items():
            for chain, top in (("without turn latch", CHAIN_TOP[corner]), ("with turn latch", None)):
                result = powerup(blocks, z0, top)
                lock = "none" if result["lock"] is None else f"{result['lock'] * 1e6:.1f}"
                print(f"| {corner} | {start} | {chain} | {result['error'] * 100:+.1f} | {result['vdd'] * 1e3:.0f} | "
                      f"{result['vp']:.2f} | {lock} |")


if __name__ == "__main__":
    main(sys.argv)
