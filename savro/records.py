"""Records too long for CI, run on the model with the block data of a sign-off run: duty-cycled wakes,
the VDD ripple spectrum and lock-error statistics over load, range and mismatch.

python3 -m savro.records BUILD_DIR OUT_DIR"""

import csv
import json
import sys
from pathlib import Path

import numpy as np

from savro import measure as m
from savro import model

CORNERS = ("typical", "slow", "fast")
WAKE_STOP = 60e-6
AVERAGED_CYCLES = 4
BAND = 0.05
IDLE_LEAKAGE = 1e-6     # the domain's draw while EN is low, an assumption


def blocks_from_record(record):
    """Refits the blocks from the curves that the model bench stored, exactly as the bench fitted them."""
    ring = record["ring"]
    vco = record["vco"]
    blocks = {
        "ring": model.fit_ring(ring["vdd_v"], ring["f_hz"], ring["i_vdd_a"]),
        "vco": model.fit_vco(vco["vp_v"], vco["f_hz"], vco["iconv_a"], record["vex"], vco["vdd_held_v"]),
        "comp": {name: dict(c) for name, c in record["comp"].items()},
        "filter": dict(record["filter"]),
        "clamp": record["clamp_v"],
    }
    return blocks


def load(build):
    records = {}
    for corner in CORNERS:
        path = Path(build) / "signoff" / "savro" / "spec" / "model" / corner / "model.json"
        if not path.is_file():
            raise m.MeasureError(f"{path}: no model record; run the sign-off first")
        records[corner] = json.loads(path.read_text())
    return records


def averaged(run, cycles=AVERAGED_CYCLES):
    """Replica frequency averaged over runs of whole converter steps, as the wake measure takes it. Each row
    of a run holds the rate over the step that starts at its time."""
    t, f_ring = run[:, 0], run[:, 3]
    period = np.diff(np.append(t, 2 * t[-1] - t[-2]))
    ends = t + period
    phase = np.cumsum(f_ring * period)
    return ends[cycles:], (phase[cycles:] - phase[:-cycles]) / (ends[cycles:] - ends[:-cycles])


def mean_rate(run, start):
    """Replica frequency averaged over time from the first row after start to the run's last row."""
    late = run[:, 0] > start
    t, f_ring = run[late, 0], run[late, 3]
    return np.sum(f_ring[:-1] * np.diff(t)) / (t[-1] - t[0])


def wake(blocks, range_name, iload, vdd0=0.0):
    """Wake from a rail at vdd0 with P at its preset near the clamp: time until the averaged replica
    frequency stays within 5 % of the reference, and the converter's charge drawn from VEX until then."""
    run = model.simulate(blocks, range_name, iload, WAKE_STOP, vdd0=vdd0)
    f_ref = blocks["comp"][range_name]["f_ref"]
    ends, average = averaged(run)
    t_wake = m.settle_time(ends, average, f_ref, BAND, 0.0)
    before = run[:, 0] <= t_wake
    charge_vex = np.sum(run[before, 4]) * model.C_DOMAIN / 5
    return t_wake, charge_vex, run


def ripple_spectrum(blocks, iload, t_stop=100e-6):
    """VDD as a sawtooth between packets, from a run started at the model's lock, and its spectrum."""
    point = model.lock(blocks, "fast", iload)
    if not point["locked"]:
        raise model.ModelError(f"no lock at {iload * 1e6:.0f} uA")
    run = model.simulate(blocks, "fast", iload, t_stop, vdd0=point["vdd"], z0=point["vp"])
    t = np.linspace(t_stop / 2, t_stop, 2 ** 14)
    k = np.searchsorted(run[:, 0], t) - 1
    k = np.clip(k, 0, len(run) - 1)
    slope = (iload + np.array([float(blocks["ring"]["current"](v)) for v in run[k, 1]])) / model.C_DOMAIN
    vdd = run[k, 1] - slope * (t - run[k, 0])
    spectrum = np.abs(np.fft.rfft(vdd - vdd.mean())) * 2 / len(t)
    freq = np.fft.rfftfreq(len(t), t[1] - t[0])
    return freq, spectrum, vdd.max() - vdd.min(), point


def lock_error(blocks, range_name, iload, t_stop=80e-6):
    """Mean replica frequency over the second half of a run started at the model's lock, against 1/(R*C)."""
    point = model.lock(blocks, range_name, iload)
    if not point["locked"]:
        return None
    run = model.simulate(blocks, range_name, iload, t_stop, vdd0=point["vdd"], z0=point["vp"])
    return mean_rate(run, t_stop / 2) / blocks["comp"][range_name]["f_ref"] - 1


def balance_spread(build):
    """Balance error of each fixed-seed sample from the sign-off run's values, in %."""
    path = Path(build) / "signoff" / "savro" / "spec" / "values.csv"
    with open(path) as stream:
        values = [float(row["value"]) for row in csv.DictReader(stream) if row["row"] == "balance"]
    if not values:
        raise m.MeasureError(f"{path}: no balance samples")
    return np.array(values)


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    build, out = Path(argv[1]), Path(argv[2])
    records = load(build)
    fitted = {corner: blocks_from_record(record) for corner, record in records.items()}
    samples = balance_spread(build)
    spread = samples - samples.mean()

    print("| corner | range | load (uA) | model lock error (%) | with the balance spread, worst (%) |")
    print("|---|---|---|---|---|")
    for corner, record in records.items():
        blocks = fitted[corner]
        for range_name in model.RANGES:
            for iload in (0.0, 20e-6, 50e-6, 100e-6, 150e-6, 200e-6):
                error = lock_error(blocks, range_name, iload)
                if error is None:
                    print(f"| {corner} | {range_name} | {iload * 1e6:.0f} | no lock | |")
                    continue
                worst = max(error * 100 + spread, key=abs)
                print(f"| {corner} | {range_name} | {iload * 1e6:.0f} | {error * 100:+.2f} | {worst:+.2f} |")

    print()
    print("| corner | range | wake (us) | VEX charge to lock (nC) | energy per wake from VEX (nJ) |")
    print("|---|---|---|---|---|")
    for corner, record in records.items():
        blocks = fitted[corner]
        for range_name in model.RANGES:
            try:
                t_wake, charge, run = wake(blocks, range_name, 100e-6)
            except (m.MeasureError, model.ModelError) as error:
                print(f"| {corner} | {range_name} | no wake: {error} | | |")
                continue
            print(f"| {corner} | {range_name} | {t_wake * 1e6:.1f} | {charge * 1e9:.2f} | "
                  f"{charge * record['vex'] * 1e9:.2f} |")

    # Duty-cycled: while EN is low the domain is idle and leaks about 1 uA, so the rail droops from its lock
    # point, and the next wake starts from there with the 100 uA load back on.
    print()
    print("| corner | range | EN low for (us) | rail at EN (mV) | wake (us) | energy per wake from VEX (nJ) |")
    print("|---|---|---|---|---|---|")
    for corner, record in records.items():
        blocks = fitted[corner]
        for range_name in model.RANGES:
            point = model.lock(blocks, range_name, 100e-6)
            for t_off in (20e-6, 200e-6, 1e-3):
                vdd0 = max(point["vdd"] - IDLE_LEAKAGE * t_off / model.C_DOMAIN, 0.0)
                try:
                    t_wake, charge, run = wake(blocks, range_name, 100e-6, vdd0)
                except (m.MeasureError, model.ModelError) as error:
                    print(f"| {corner} | {range_name} | {t_off * 1e6:.0f} | {vdd0 * 1e3:.0f} | no wake: {error} | |")
                    continue
                print(f"| {corner} | {range_name} | {t_off * 1e6:.0f} | {vdd0 * 1e3:.0f} | {t_wake * 1e6:.1f} | "
                      f"{charge * record['vex'] * 1e9:.2f} |")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axis = plt.subplots(figsize=(5, 3.5), dpi=100)
    print()
    print("| corner | ripple at 200 uA (mV, model) | converter clock (MHz) | largest line (mV) |")
    print("|---|---|---|---|")
    for corner, record in records.items():
        blocks = fitted[corner]
        try:
            freq, spectrum, ripple, point = ripple_spectrum(blocks, 200e-6)
        except model.ModelError as error:
            print(f"| {corner} | {error} | | |")
            continue
        axis.semilogx(freq[1:] * 1e-6, 20 * np.log10(spectrum[1:] + 1e-9), label=corner, linewidth=0.8)
        print(f"| {corner} | {ripple * 1e3:.1f} | {point['f_vco'] * 1e-6:.2f} | {spectrum[1:].max() * 1e3:.1f} |")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("VDD line (dBV)")
    axis.set_title("VDD ripple spectrum, fast range, 200 uA (model)", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "model_ripple.png")


if __name__ == "__main__":
    main(sys.argv)
