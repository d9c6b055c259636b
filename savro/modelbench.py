"""The model bench: block benches at one corner, the model fitted to them, and one whole-loop run to
compare with. Run by signoff as a command bench, in $SIGNOFF_DIR, once a corner."""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from savro import measure as m
from savro import model

ROOT = Path.cwd()
DECKS = ROOT / "benches" / "model"
RING_STEPS = np.round(np.arange(0.66, 0.175, -0.02), 3)    # from VEX/5 at the fast corner, where a racing rail ends
RING_EDGES = 8
VP_LOW = (0.0, 0.3, 0.6, 1.0, 1.4, 1.7, 1.9)    # from P at 0 V, where a racing loop ends
VCO_EDGES = 6
FILTER_VP = 1.4         # P held below every corner's clamp, where the loop sits at 100 uA and more
LOOP_STOP = 10e-6
LOOP_WINDOW = 5e-6


class BenchError(RuntimeError):
    """A block simulation that failed or wrote nothing usable."""


def environment(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise BenchError(f"SIGNOFF_{name} is not set")
    return value


def staircase(steps, edges, node):
    """B-source continuation lines that step by each of `steps` after every `edges` counted edges, each step
    a steep tanh so that no source jumps while Newton iterates across a counted edge."""
    lines = []
    for k, step in enumerate(steps, start=1):
        lines.append(f"+ + {step / 2:.6g}*(1 + tanh((v({node}) - {edges * k - 0.5})/0.05))")
    return "\n".join(lines)


def counted_windows(t, count, steps, edges, first):
    """Start, end and whole cycles of the timed window of each staircase step that the run reached. Step k
    holds counts edges*k - 0.5 to edges*(k + 1) - 0.5; its window opens at edges*k + first."""
    for k in range(steps):
        a, b = edges * k + first, edges * (k + 1) - 0.5
        if count[-1] < b:
            return
        ta, tb = np.interp([a, b], count, t)
        yield ta, tb, b - a


def simulate(name, folder, fields, out=None, run=None):
    """Fills a deck template, runs ngspice on it in the run folder as `run`, and fails on any error."""
    text = (DECKS / f"{name}.sp").read_text()
    run = run or name
    fields = {"HEADER": environment("HEADER"), "NETLIST": environment("NETLIST"), "ROOT": str(ROOT), **fields}
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in text.replace("$&", ""):
        raise BenchError(f"{name}: a field of the deck was not filled")
    deck = folder / f"{run}.sp"
    deck.write_text(text)
    log = folder / f"{run}.log"
    with open(log, "w") as stream:
        code = subprocess.call(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    output = log.read_text()
    bad = [line for line in output.splitlines()
           if line.lower().startswith(("error", "doanalyses", "tran simulation(s) aborted"))
           or "timestep too small" in line]
    if code != 0 or bad:
        raise BenchError(f"{run}: ngspice exited with {code}" + (f": {bad[0]}" if bad else "")
                         + f"; see {log}")
    for line in output.splitlines():
        if line.startswith("Total analysis time"):
            print(f"note: {run}: {line.strip()}")
    if out and not (folder / out).is_file():
        raise BenchError(f"{run}: ngspice wrote no {out}; see {log}")
    return output


def measures(output, names):
    values = {}
    for line in output.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"unparsed measure line: {line.strip()}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"measures missing: {', '.join(missing)}")
    return values


# BLOCK BENCHES

def ring_bench(folder):
    """The ring's curve, and 1/(R*C) of the reference copies measured in the same run."""
    steps = -np.diff(RING_STEPS)
    count_end = RING_EDGES * len(RING_STEPS) - 0.5
    simulate("ring", folder, {"VTOP": RING_STEPS[0], "STAIR": staircase(-steps, RING_EDGES, "count"),
                              "COUNTEND": count_end, "TSTOP": "2m"}, out="ring.txt")
    w = m.read_wrdata(folder / "ring.txt", ["v(count)", "v(vdd)", "i(vsup)", "v(rref)", "i(vrref)", "v(cref)",
                                            "i(vcref)"])
    t = w["time"]
    vdd, f, current = [], [], []
    # two edges settle after each step, then six periods are timed
    for ta, tb, cycles in counted_windows(t, w["v(count)"], len(RING_STEPS), RING_EDGES, 1.5):
        vdd.append(m.mean(t, w["v(vdd)"], ta, tb))
        f.append(cycles / (tb - ta))
        current.append(m.mean(t, w["i(vsup)"], ta, tb))
    print(f"note: ring: {len(vdd)} of {len(RING_STEPS)} steps reached")
    r = m.resistance(t, w["v(rref)"], w["i(vrref)"], 0.1e-6, 1e-6)
    c = m.capacitance(t, w["v(cref)"], w["i(vcref)"], 0.1e-6, 1e-6)
    return model.fit_ring(vdd, f, current), 1 / (r * c)


def comp_bench(folder, range_name, ring, f_ref):
    """Net current into a held P at 12 % above and below the range's reference rate, with VDD stepped to
    where the ring runs at each rate."""
    eco = range_name == "economy"
    f_range = f_ref / 4 if eco else f_ref
    f1, f2 = 1.12 * f_range, 0.88 * f_range
    # economy's phase cycles are four times longer, and the mirror settles in the same microseconds
    windows = (4, 8, 4, 10) if eco else (8, 14, 6, 12)
    t1 = model.N_DIVIDE * windows[1] / f1
    fields = {"F1": f"{f1:.6g}", "F2": f"{f2:.6g}", "ECO": int(eco), "VP": 1.5,
              "VL1": f"{model.ring_vdd(ring, f1):.4f}", "VL2": f"{model.ring_vdd(ring, f2):.4f}",
              "T1": f"{t1:.6g}", "T1END": f"{t1 + 20e-9:.6g}",
              "ECOHIGH": "vex" if eco else "0", "ECOLOW": "0" if eco else "vex",
              **dict(zip(("NA", "NB", "NC", "ND"), windows))}
    cycle = model.N_DIVIDE / f2
    fields["STEP"] = "\n".join(f".meas tran step{k} avg i(vp) from={t1 + k * cycle:.6g} to={t1 + (k + 1) * cycle:.6g}"
                               for k in range(windows[3]))
    output = simulate("comp", folder, fields, run=f"comp_{range_name}")
    steps = [f"step{k}" for k in range(windows[3])]
    values = measures(output, ["i1", "i2", "ir", "r_kohm", "c_ff", *steps])
    # Both currents are taken from the fitted step, where the low rate's settling ends and where the high
    # rate's current stood at the switch, since both windows still hold a tail of the comparator's start.
    dead, tau, high, low = model.fit_lag(np.array([values[name] for name in steps]), values["i1"], cycle)
    comp = model.fit_comparator(f1, high, f2, low, values["ir"])
    comp.update(step=[values[name] for name in steps], dead=dead, tau=tau, i1_window=values["i1"],
                i2_window=values["i2"])
    comp["f_ref"] = 1 / (values["r_kohm"] * 1e3 * values["c_ff"] * 1e-15 * (4 if eco else 1))
    return comp


def filter_bench(folder):
    simulate("filter", folder, {"VP": FILTER_VP}, out="filter.txt")
    data = np.loadtxt(folder / "filter.txt", skiprows=1)
    if data.ndim != 2 or data.shape[1] < 3:
        raise BenchError("filter: filter.txt is not frequency, real, imaginary")
    freq, z = data[:, 0], data[:, 1] + 1j * data[:, 2]
    clamp = (folder / "clamp.txt").read_text()
    values = {}
    for line in clamp.splitlines():
        parts = line.split("=")
        if len(parts) == 2:
            values[parts[0].strip()] = float(parts[1])
    if "v(xc.z)" not in values:
        raise BenchError("filter: no clamp level printed")
    filt = model.fit_filter(freq, z)
    return filt, values["v(xc.z)"]


def vco_bench(folder, vex, vdd_hold, clamp):
    """The sweep ends a little above the integrator clamp, where P rests with the bounded net current
    pushing up, so the lowest rate that the loop can reach is measured."""
    vp_steps = np.array([*VP_LOW, *np.linspace(VP_LOW[-1], clamp + 0.1, 4)[1:]])
    steps = np.diff(vp_steps)
    simulate("vco", folder, {"EDGES": VCO_EDGES, "VBOTTOM": vp_steps[0],
                             "STAIR": staircase(steps, VCO_EDGES, "count"), "VHOLD": f"{vdd_hold:.4f}",
                             "TSTOP": "40u"}, out="vco.txt")
    w = m.read_wrdata(folder / "vco.txt", ["v(count)", "v(vclk)", "v(vp)", "i(vhold)"])
    t = w["time"]
    vp, f, current = [], [], []
    # two cycles settle after each step, then the rest are timed
    for ta, tb, cycles in counted_windows(t, w["v(count)"], len(vp_steps), VCO_EDGES, 2.5):
        vp.append(m.mean(t, w["v(vp)"], ta, tb))
        f.append(cycles / (tb - ta))
        current.append(m.mean(t, w["i(vhold)"], ta, tb))
    print(f"note: vco: {len(vp)} of {len(vp_steps)} steps reached in 40 us")
    return model.fit_vco(vp, f, current, vex, vdd_hold)


def loop_run(folder, point):
    simulate("loop", folder, {"VDD": f"{point['vdd']:.4f}", "VP": f"{point['vp']:.4f}",
                              "TSTOP": f"{LOOP_STOP * 1e6:g}u"}, out="loop.txt")
    names = ["v(vdd)", "v(xdut.rclk)", "v(xdut.vp)", "i(vvex)", "v(rref)", "i(vrref)", "v(cref)", "i(vcref)"]
    w = m.read_wrdata(folder / "loop.txt", names)
    t = w["time"]
    stop = t[-1]
    start = stop - LOOP_WINDOW
    edges = m.rising_edges(t, w["v(xdut.rclk)"], w["v(vdd)"] / 2)
    r = m.resistance(t, w["v(rref)"], w["i(vrref)"], 0.1e-6, 1e-6)
    c = m.capacitance(t, w["v(cref)"], w["i(vcref)"], 0.1e-6, 1e-6)
    # The figure is mean VDD, so the window is judged on it: halves within 5 mV. The replica's rate over
    # 2.5 us halves holds a part of a converter cycle's ripple and moves by a few % even when locked.
    f_change, v_change, settled = m.settled(t, w["v(vdd)"], edges, start, stop, 1.0, 0.005)
    return {"vdd": m.mean(t, w["v(vdd)"], start, stop), "vp": m.mean(t, w["v(xdut.vp)"], start, stop),
            "ivex": -m.mean(t, w["i(vvex)"], start, stop),
            "f_replica": m.frequency(edges, start, stop), "f_ref": 1 / (r * c), "end": stop,
            "settle": f_change, "drift": v_change, "settled": settled}


# THE BENCH

def main():
    folder = Path(environment("DIR"))
    corner = environment("CORNER")
    vex = float(environment("VDD"))

    ring, f_ref = ring_bench(folder)
    blocks = {"ring": ring}
    blocks["comp"] = {name: comp_bench(folder, name, ring, f_ref) for name in model.RANGES}
    blocks["filter"], blocks["clamp"] = filter_bench(folder)
    vdd_fast = model.ring_vdd(blocks["ring"], blocks["comp"]["fast"]["f_bal"])
    blocks["vco"] = vco_bench(folder, vex, vdd_fast, blocks["clamp"])

    points = []
    for range_name in model.RANGES:
        for iload in model.LOADS:
            point = model.lock(blocks, range_name, iload)
            if point["locked"]:
                point["fc"], point["pm"] = model.phase_margin(blocks, point)
            points.append(point)

    figures = {}
    for point in points:
        tag = f"{point['range']}_{point['iload'] * 1e6:.0f}u"
        if point["locked"]:
            figures[f"vdd_{tag}_mv"] = point["vdd"] * 1e3
            figures[f"vp_{tag}_v"] = point["vp"]
            figures[f"fvco_{tag}_mhz"] = point["f_vco"] * 1e-6
            figures[f"pm_{tag}_deg"] = point["pm"]
            figures[f"fc_{tag}_khz"] = point["fc"] * 1e-3
        else:
            print(f"note: {point['range']} range at {point['iload'] * 1e6:.0f} uA has no lock: {point['reason']}")

    locked = [p for p in points if p["locked"]]
    if locked:
        worst = min(locked, key=lambda p: p["pm"])
        figures["pm_locked_deg"] = worst["pm"]
        figures["fc_worst_khz"] = worst["fc"] * 1e-3
    if len(locked) == len(points):
        figures["pm_deg"] = worst["pm"]
    else:
        print(f"note: no pm_deg: {len(points) - len(locked)} of {len(points)} load points have no operating point, "
              "so the margin at the worst load and range is not defined")

    ring, vco = blocks["ring"], blocks["vco"]
    figures.update({
        "fbal_fast_mhz": blocks["comp"]["fast"]["f_bal"] * 1e-6,
        "fbal_economy_mhz": blocks["comp"]["economy"]["f_bal"] * 1e-6,
        "fref_fast_mhz": blocks["comp"]["fast"]["f_ref"] * 1e-6,
        "kcomp_fast_pa_per_mhz": blocks["comp"]["fast"]["gain"] * 1e18,
        "lag_fast_us": blocks["comp"]["fast"]["tau"] * 1e6,
        "lag_economy_us": blocks["comp"]["economy"]["tau"] * 1e6,
        "dead_fast_us": blocks["comp"]["fast"]["dead"] * 1e6,
        "dead_economy_us": blocks["comp"]["economy"]["dead"] * 1e6,
        "ir_ua": blocks["comp"]["fast"]["i_r"] * 1e6,
        "rz_mohm": blocks["filter"]["rz"] * 1e-6,
        "cp_pf": blocks["filter"]["cp"] * 1e12,
        "clamp_v": blocks["clamp"],
        "ring_gain_per_v": float(model.ring_gain(ring, vdd_fast) / model.ring_frequency(ring, vdd_fast)),
        "r_ssl_kohm_mhz": vco["r_ssl"] * 1e-9,
        "r_fsl_ohm": vco["r_fsl"],
    })

    record = {
        "corner": corner, "vex": vex,
        "ring": {"vdd_v": ring["vdd"].tolist(), "f_hz": ring["f"].tolist(), "i_vdd_a": ring["i_vdd"].tolist()},
        "vco": {"vp_v": vco["vp"].tolist(), "f_hz": vco["f"].tolist(), "iconv_a": vco["i_conv"].tolist(),
                "vdd_held_v": vco["vdd_held"], "r_ssl": vco["r_ssl"], "r_fsl": vco["r_fsl"]},
        "comp": {name: {k: v for k, v in c.items()} for name, c in blocks["comp"].items()},
        "filter": blocks["filter"], "clamp_v": blocks["clamp"],
        "points": points, "transistor": None,
    }
    # written and printed before the loop run, so that a run that stops still leaves the model's figures
    (folder / "model.json").write_text(json.dumps(record, indent=1, default=float))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)

    figures = {}
    target = next(p for p in points if p["range"] == "fast" and p["iload"] == 100e-6)
    comparison = None
    if target["locked"]:
        comparison = loop_run(folder, target)
        figures["transistor_vdd_mv"] = comparison["vdd"] * 1e3
        figures["transistor_lock_err_pct"] = (comparison["f_replica"] / comparison["f_ref"] - 1) * 100
        figures["transistor_ivex_ua"] = comparison["ivex"] * 1e6
        figures["settle_pct"] = comparison["settle"] * 100
        figures["drift_mv"] = comparison["drift"] * 1e3
        if comparison["settled"]:
            figures["vdd_err_mv"] = abs(target["vdd"] - comparison["vdd"]) * 1e3
        else:
            print("note: no vdd_err_mv: mean VDD in the transistor run's last 5 us has not settled")
        record["transistor"] = comparison
        (folder / "model.json").write_text(json.dumps(record, indent=1, default=float))
    else:
        print("note: no vdd_err_mv: the model has no operating point at 100 uA, fast range")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError, m.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
