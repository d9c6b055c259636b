"""The loop changes of the packet and light-load plan, tried on the model with the block data of a sign-off run
before their transistor runs: converter sections, the clamp rate and bleed, the loop filter, the droop path.

python3 -m savro.plan BUILD_DIR OUT_DIR"""

import sys
from pathlib import Path

import numpy as np

from savro import measure as m
from savro import model
from savro import records

SECTIONS = {"sections": 5}
LIGHT = {**SECTIONS, "clamp_f": 0.1e6, "bleed_start": 0.4e6, "bleed_max": 20e-6}
FILTER = {**LIGHT, "rz_scale": 0.85, "cp_scale": 5.0}
DROOP = {**FILTER, "droop_margin": 0.5, "droop_vp": 0.5}
WINDOW = {**DROOP, "window": 2.0, "window_current": 2e-6}
PLANS = {"built": {}, "sections": SECTIONS, "light": LIGHT, "filter": FILTER, "droop": DROOP, "window": WINDOW}

LOAD_POINTS = (0.0, 20e-6, 100e-6, 200e-6)
RUN = 60e-6
AVERAGED_CYCLES = 4


def with_plan(blocks, plan):
    return {**blocks, "plan": plan}


def margins(blocks):
    """Margin and crossover at every load point and range, or the reason for no lock."""
    points = []
    for range_name in model.RANGES:
        for iload in LOAD_POINTS:
            point = model.lock(blocks, range_name, iload)
            if point["locked"]:
                point["fc"], point["pm"] = model.phase_margin(blocks, point)
            points.append(point)
    return points


def held(blocks, range_name, iload, t_stop=RUN, kick=0.0):
    """A run from the model's lock, VDD moved by kick at the start: lock error and the replica's spread in
    the second half, VDD ripple, the largest packet step, and the time the averaged replica last leaves 2 %."""
    point = model.lock(blocks, range_name, iload)
    if not point["locked"]:
        return None
    run = model.simulate(blocks, range_name, iload, t_stop, vdd0=point["vdd"] + kick, z0=point["vp"])
    f_ref = blocks["comp"][range_name]["f_ref"]
    ends, average = records.averaged(run, AVERAGED_CYCLES)
    late = ends > t_stop / 2
    t, vdd = run[:, 0], run[:, 1]
    half = t > t_stop / 2
    mean_f = records.mean_rate(run, t_stop / 2)
    try:
        settle = m.settle_time(ends, average, blocks["comp"][range_name]["f_bal"], 0.02, 0.0)
    except m.MeasureError:
        settle = None
    bottom = vdd[1:] - run[1:, 4]
    return {"error": mean_f / f_ref - 1, "spread": (average[late].max() - average[late].min()) / f_ref,
            "ripple": vdd[half].max() - bottom[half[1:]].min(), "step": run[half, 4].max(),
            "settle": settle, "f_vco": point["f_vco"], "bleed": point["bleed"], "run": run}


def load_step(blocks, t_step=10e-6, t_stop=60e-6, low=20e-6, high=200e-6):
    """20 to 200 uA in the fast range from the lock at 20 uA: the lowest VDD against the final mean, and the
    time until VDD stays within 30 mV of it."""
    point = model.lock(blocks, "fast", low)
    if not point["locked"]:
        return None
    run = model.simulate(blocks, "fast", low, t_stop, vdd0=point["vdd"], z0=point["vp"],
                         load=lambda t: high if t >= t_step else low)
    t, vdd = run[:, 0], run[:, 1]
    final = np.mean(vdd[t > t_stop - 10e-6])
    outside = np.nonzero((np.abs(vdd - final) > 0.030) & (t > t_step))[0]
    settle = t[outside[-1]] - t_step if len(outside) else 0.0
    return {"undershoot": final - vdd[t > t_step].min(), "settle": settle, "final": final,
            "collapsed": vdd[t > t_step].min() < 0.1, "run": run}


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    build, out = Path(argv[1]), Path(argv[2])
    fitted = {corner: records.blocks_from_record(record) for corner, record in records.load(build).items()}

    print("| plan | corner | worst margin (deg) at | its crossover (kHz) | no lock |")
    print("|---|---|---|---|---|")
    for name, plan in PLANS.items():
        for corner, blocks in fitted.items():
            points = margins(with_plan(blocks, plan))
            locked = [p for p in points if p["locked"]]
            missing = ", ".join(f"{p['range']} {p['iload'] * 1e6:.0f} uA" for p in points if not p["locked"])
            worst = min(locked, key=lambda p: p["pm"])
            print(f"| {name} | {corner} | {worst['pm']:.1f} ({worst['range']}, {worst['iload'] * 1e6:.0f} uA) | "
                  f"{worst['fc'] * 1e-3:.1f} | {missing or 'none'} |")

    print()
    print("| plan | corner | range | load (uA) | lock error (%) | replica spread (%) | VDD ripple (mV) | "
          "largest packet (mV) | clock (MHz) | bleed (uA) | settles within 2 % after a 20 mV kick (us) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for name, plan in PLANS.items():
        for corner, blocks in fitted.items():
            for range_name in model.RANGES:
                for iload in LOAD_POINTS:
                    result = held(with_plan(blocks, plan), range_name, iload, kick=-0.02)
                    if result is None:
                        print(f"| {name} | {corner} | {range_name} | {iload * 1e6:.0f} | no lock | | | | | | |")
                        continue
                    settle = "no" if result["settle"] is None else f"{result['settle'] * 1e6:.1f}"
                    print(f"| {name} | {corner} | {range_name} | {iload * 1e6:.0f} | {result['error'] * 100:+.2f} | "
                          f"{result['spread'] * 100:.1f} | {result['ripple'] * 1e3:.1f} | "
                          f"{result['step'] * 1e3:.1f} | {result['f_vco'] * 1e-6:.2f} | "
                          f"{result['bleed'] * 1e6:.1f} | {settle} |")

    print()
    print("| plan | corner | undershoot (mV) | lowest VDD (mV) | settle within 30 mV (us) |")
    print("|---|---|---|---|---|")
    steps = {}
    for name in ("filter", "droop", "window"):
        for corner, blocks in fitted.items():
            result = load_step(with_plan(blocks, PLANS[name]))
            steps[name, corner] = result
            if result is None:
                print(f"| {name} | {corner} | no lock at 20 uA | | |")
                continue
            print(f"| {name} | {corner} | {result['undershoot'] * 1e3:.0f} | "
                  f"{(result['final'] - result['undershoot']) * 1e3:.0f} | {result['settle'] * 1e6:.1f} |")

    print()
    print("| plan | corner | range | wake at 100 uA (us) | VEX charge to lock (nC) |")
    print("|---|---|---|---|---|")
    for name in ("built", "sections", "filter", "window"):
        for corner, blocks in fitted.items():
            for range_name in model.RANGES:
                try:
                    t_wake, charge, run = records.wake(with_plan(blocks, PLANS[name]), range_name, 100e-6)
                except (m.MeasureError, model.ModelError) as error:
                    print(f"| {name} | {corner} | {range_name} | no wake within {records.WAKE_STOP * 1e6:.0f} us "
                          f"({error}) | |")
                    continue
                print(f"| {name} | {corner} | {range_name} | {t_wake * 1e6:.1f} | {charge * 1e9:.2f} |")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    blocks = fitted["fast"]
    for name in ("built", "sections"):
        result = held(with_plan(blocks, PLANS[name]), "economy", 100e-6)
        if result is not None:
            axes[0].plot(result["run"][:, 0] * 1e6, result["run"][:, 1] * 1e3, linewidth=0.7,
                         label=f"{name}, S = {model.plan_of(with_plan(blocks, PLANS[name]))['sections']}")
    axes[0].set_title("fast corner, economy, 100 uA (model)", fontsize=9)
    axes[0].set_xlabel("time (us)")
    axes[0].set_ylabel("VDD (mV)")
    axes[0].legend(fontsize=7)
    for name in ("filter", "droop", "window"):
        result = steps[name, "fast"]
        if result is not None:
            axes[1].plot(result["run"][:, 0] * 1e6, result["run"][:, 1] * 1e3, linewidth=0.7, label=name)
    axes[1].set_title("fast corner, 20 to 200 uA at 10 us (model)", fontsize=9)
    axes[1].set_xlabel("time (us)")
    axes[1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "model_plan.png")


if __name__ == "__main__":
    main(sys.argv)
