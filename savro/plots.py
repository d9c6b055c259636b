"""Draws the datasheet's plots from one signoff build.

python3 -m savro.plots BUILD_DIR OUT_DIR [--run NAME]"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from savro import measure as m
from savro import post, results

SIZE = (5, 3.5)
DPI = 100
CORNERS = ["typical", "slow", "fast"]
COLOURS = {"typical": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
RANGES = {0: ("fast range", "-"), 1: ("economy", "--")}
LOADS = [0, 1e-4, 2e-4]


def spec_dir(build):
    return Path(build) / "signoff" / "savro" / "spec"


def save(figure, out, name):
    figure.tight_layout()
    path = Path(out) / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {path}")
    return path


# FIGURES AGAINST LOAD

def load_curves(build, figure_name):
    """Each corner and range's figure at 0, 100 and 200 uA, from the regulate runs' own logs."""
    curves = {}
    for corner in CORNERS:
        for eco in RANGES:
            found = {}
            for iload in LOADS:
                folder = spec_dir(build) / "regulate" / f"{corner}_eco_{eco}_iload_{iload:g}"
                figures, _ = results.run_figures(folder, has_post=True)
                if figure_name in figures:
                    found[iload] = figures[figure_name]
            curves[corner, eco] = found
    return curves


def source_of(build):
    """What the regulate runs simulated, from the netlist of the first one found."""
    for folder in sorted((spec_dir(build) / "regulate").glob("*")):
        return results.netlist(folder)
    return "schematic"


def plot_against_load(build, out, run, figure_name, label, name, limits=(), symlog=False, loads=LOADS):
    curves = load_curves(build, figure_name)
    figure, axes = plt.subplots(figsize=SIZE)
    for (corner, eco), found in curves.items():
        range_name, style = RANGES[eco]
        missing = [f"{iload * 1e6:g}" for iload in loads if iload not in found]
        text = f"{corner}, {range_name}"
        if not found:
            axes.plot([], [], style, color=COLOURS[corner], label=f"{text}: no figure")
            continue
        if missing:
            text += f" (none at {', '.join(missing)} µA)"
        x = sorted(found)
        axes.plot(np.array(x) * 1e6, [found[i] for i in x], style, marker="o", color=COLOURS[corner], label=text)
    for limit in limits:
        axes.axhline(limit, color="grey", linewidth=0.8, linestyle=":")
    if symlog:
        axes.set_yscale("symlog", linthresh=10)
    axes.set_xticks([iload * 1e6 for iload in loads])
    axes.set_xlabel("load current (µA)")
    axes.set_ylabel(label)
    title = label.split(" (")[0]
    axes.set_title(f"{title[0].upper() + title[1:]} against load\n{run}, {source_of(build)}", fontsize=8)
    axes.legend(fontsize=6, loc="best")
    axes.grid(alpha=0.3)
    return save(figure, out, name)


# WAKE

def corner_supply(corner):
    """VEX of a corner, from the locked limits file."""
    return next(c["vdd"] for c in results.limits("savro")["corner"] if c["name"] == corner)


def plot_wake(build, out, run, eco):
    """VDD and replica frequency of the typical 100 uA wake; a run whose waveform is missing or garbled fails."""
    folder = spec_dir(build) / "regulate" / f"typical_eco_{eco}_iload_0.0001"
    range_name = RANGES[eco][0]
    name = f"wake_{'economy' if eco else 'fast'}.png"
    if not folder.is_dir():
        print(f"plots: skipped {name}: no run {folder}")
        return None
    w = post.waveforms(folder, "regulate", post.LOOP_NODES)
    t = w["time"]
    f_ref, _, _ = post.reference_frequency(w, eco)
    edges = post.replica_edges(w)
    if len(edges) < 2:
        raise m.MeasureError(f"{folder}: fewer than two replica edges")
    vex = corner_supply("typical")
    ends, averages = m.averaged_frequency(edges, post.clock_edges(w, vex), post.AVERAGED_CYCLES)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    top.plot(t * 1e6, w["v(vdd)"] * 1e3, linewidth=0.6)
    top.set_ylabel("VDD (mV)")
    top.grid(alpha=0.3)
    bottom.plot(edges[1:] * 1e6, 1e-6 / np.diff(edges), color="lightgrey", linewidth=0.5, label="each cycle")
    bottom.plot(ends * 1e6, averages * 1e-6, color="tab:blue", linewidth=1,
                label=f"over {post.AVERAGED_CYCLES} converter cycles")
    bottom.axhspan(f_ref * (1 - post.RELOCK_BAND) * 1e-6, f_ref * (1 + post.RELOCK_BAND) * 1e-6,
                   color="tab:green", alpha=0.2, label=f"f_ref ±{post.RELOCK_BAND * 100:g} %")
    bottom.set_ylim(0, 3 * f_ref * 1e-6)
    bottom.set_xlabel("time (µs), EN rises at 1 µs")
    bottom.set_ylabel("replica (MHz)")
    bottom.legend(fontsize=6, loc="upper right")
    bottom.grid(alpha=0.3)
    top.set_title(f"Wake, typical, {range_name}, 100 µA\n{run}, {results.netlist(folder)}", fontsize=8)
    return save(figure, out, name)


# MODEL BENCH

def model_data(build):
    """The model bench's block curves at each corner; a corner without its file is left out."""
    data, missing = {}, []
    for corner in CORNERS:
        path = spec_dir(build) / "model" / corner / "model.json"
        if not path.is_file():
            missing.append(corner)
            continue
        try:
            content = json.loads(path.read_text())
            curves = {
                "ring": (content["ring"]["vdd_v"], content["ring"]["f_hz"]),
                "vco": (content["vco"]["vp_v"], content["vco"]["f_hz"]),
            }
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise m.MeasureError(f"{path}: not a model file ({error})") from None
        for key, (x, y) in curves.items():
            x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
            if x.ndim != 1 or x.shape != y.shape or len(x) < 2 or not np.all(np.isfinite(x * y)):
                raise m.MeasureError(f"{path}: {key} needs two equal lists of at least two numbers")
            curves[key] = x, y
        data[corner] = curves
    return data, missing


def plot_model(build, out, run, key, name, x_label):
    data, missing = model_data(build)
    if not data:
        print(f"plots: skipped {name}: no model.json under {spec_dir(build) / 'model'}")
        return None
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, curves in data.items():
        x, y = curves[key]
        axes.plot(x, y * 1e-6, marker=".", color=COLOURS[corner], label=corner)
    for corner in missing:
        axes.plot([], [], color=COLOURS[corner], label=f"{corner}: no model.json")
    if key == "vco":
        axes.set_yscale("log")
    what = "Replica ring" if key == "ring" else "VCO"
    axes.set_title(f"{what} frequency, model bench\n{run}", fontsize=8)
    axes.set_xlabel(x_label)
    axes.set_ylabel("frequency (MHz)")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    return save(figure, out, name)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m savro.plots", description=__doc__.splitlines()[0])
    parser.add_argument("build")
    parser.add_argument("out")
    parser.add_argument("--run", help="name of the run in the titles (the build folder by default)")
    options = parser.parse_args(argv[1:])
    build, out = Path(options.build), Path(options.out)
    run = options.run or str(build)
    if not spec_dir(build).is_dir():
        print(f"plots: no signoff run under {build}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)

    try:
        plot_against_load(build, out, run, "vdd_mv", "VDD (mV)", "vdd_load.png")
        plot_against_load(build, out, run, "lock_err_pct", "lock error (%)", "lock_error_load.png",
                          limits=(-6, 6), symlog=True)
        plot_against_load(build, out, run, "eff_pct", "efficiency (%)", "efficiency_load.png", limits=(30,),
                          loads=LOADS[1:])
        for eco in RANGES:
            plot_wake(build, out, run, eco)
        plot_model(build, out, run, "ring", "model_ring.png", "VDD (V)")
        plot_model(build, out, run, "vco", "model_vco.png", "VP (V)")
    except m.MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
