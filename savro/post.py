"""Figures of the loop benches, printed as `name = number` from the waveforms a deck wrote."""

import os
import sys
from pathlib import Path

import numpy as np

from savro import measure as m

EN_RISE = 1e-6          # a wake raises EN here
LOCK_WINDOW = 15e-6     # figures of a long wake come from the last 15 us of the run
NEAR_WINDOW = 8e-6      # and those of a run started near lock from its last 8 us
SETTLE_FREQUENCY = 0.02 # the window's two halves: replica frequency within 2 %
SETTLE_VDD = 0.005      # and mean VDD within 5 mV
AVERAGED_CYCLES = 4     # relock: replica frequency averaged over whole converter cycles
RELOCK_BAND = 0.05
LOAD_BAND = 0.030       # the ripple bound, +-30 mV about the final mean


def parameter(name):
    value = os.environ.get(f"SIGNOFF_{name.upper()}")
    if value is None:
        raise m.MeasureError(f"SIGNOFF_{name.upper()} is not set")
    return float(value)


def waveforms(folder, bench, names):
    return m.read_wrdata(Path(folder) / f"{bench}.txt", names)


def reference_frequency(w, eco):
    """1/(R*C) of the in-deck copies of the comparator's reference, C times 4 in economy."""
    stop = EN_RISE
    r = m.resistance(w["time"], w["v(rref)"], w["i(vrref)"], 0.1e-6, stop)
    c = m.capacitance(w["time"], w["v(cref)"], w["i(vcref)"], 0.1e-6, stop)
    units = 4 if eco else 1
    return 1 / (r * c * units), r, c


def replica_edges(w):
    return m.rising_edges(w["time"], w["v(xdut.rclk)"], w["v(vdd)"] / 2)


def clock_edges(w, vex):
    return m.rising_edges(w["time"], w["v(xdut.vclk)"], vex / 2)


def relock_time(w, vex, f_ref, since):
    ends, averages = m.averaged_frequency(replica_edges(w), clock_edges(w, vex), AVERAGED_CYCLES)
    return m.settle_time(ends, averages, f_ref, RELOCK_BAND, since)


LOOP_NODES = ["v(vdd)", "v(xdut.rclk)", "v(xdut.vclk)", "v(xdut.vp)", "i(vvex)", "i(vload)",
              "v(rref)", "i(vrref)", "v(cref)", "i(vcref)"]


def wakes(iload):
    """Only the 100 uA runs wake from a discharged rail; the others start near lock (benches/regulate.sp)."""
    return 50e-6 < iload < 150e-6


def check_settled(w, start, stop, what, strict=True):
    """Fails a run whose window has not settled, so no figure comes from the start's own transient; with
    strict False it only prints a note."""
    f_change, v_change, ok = m.settled(w["time"], w["v(vdd)"], replica_edges(w), start, stop,
                                       SETTLE_FREQUENCY, SETTLE_VDD)
    if not ok:
        change = f"replica {f_change * 100:+.2f} %, VDD {v_change * 1e3:+.1f} mV between its halves"
        if strict:
            raise m.MeasureError(f"{what}: the window {start * 1e6:.1f} to {stop * 1e6:.1f} us has not settled "
                                 f"({change})")
        print(f"note: the window has not settled ({change})")
    return f_change, v_change


def regulate(folder):
    vex, eco, iload = parameter("vdd"), parameter("eco"), parameter("iload")
    w = waveforms(folder, "regulate", LOOP_NODES)
    t = w["time"]
    stop = t[-1]
    # a short run (near lock, or a wake cut short at the slow and fast corners) is judged on its second half
    start = stop - (LOCK_WINDOW if stop >= 2 * LOCK_WINDOW else min(NEAR_WINDOW, stop / 2))
    f_ref, r, c = reference_frequency(w, eco)

    # A run started near lock is failed when its window has not settled, since its start is not a state
    # the loop reached by itself. A wake's window is what the loop does after its own start, and with no
    # load the loop cannot regulate yet (no light-load mode), so those print a note and their figures.
    f_change, v_change = check_settled(w, start, stop, "regulate", strict=iload > 0 and not wakes(iload))

    f_replica = m.frequency(replica_edges(w), start, stop)
    vdd = w["v(vdd)"]
    mask = m.window(t, start, stop)

    figures = {
        "lock_err_pct": (f_replica / f_ref - 1) * 100,
        "vdd_mv": m.mean(t, vdd, start, stop) * 1e3,
        "ripple_mv": (vdd[mask].max() - vdd[mask].min()) * 1e3,
        "ivex_ua": -m.mean(t, w["i(vvex)"], start, stop) * 1e6,
        "fref_mhz": f_ref * 1e-6,
        "freplica_mhz": f_replica * 1e-6,
        "vp_v": m.mean(t, w["v(xdut.vp)"], start, stop),
        "r_kohm": r * 1e-3,
        "c_ff": c * 1e15,
        "settle_pct": f_change * 100,
        "drift_mv": v_change * 1e3,
        "end_us": stop * 1e6,
    }
    if iload > 0:
        figures["eff_pct"] = m.efficiency(t, vdd, w["i(vload)"], vex, w["i(vvex)"], start, stop) * 100
    if wakes(iload):
        try:
            figures["wake_us"] = relock_time(w, vex, f_ref, EN_RISE) * 1e6
        except m.MeasureError as error:
            print(f"note: no wake time: {error}")
    return figures


def relock(folder):
    vex = parameter("vdd")
    w = waveforms(folder, "relock", LOOP_NODES + ["v(eco)"])
    t = w["time"]
    falls = m.rising_edges(t, -w["v(eco)"], -vex / 2)
    if len(falls) != 1:
        raise m.MeasureError(f"{len(falls)} falls of ECO, one expected")
    f_ref, r, c = reference_frequency(w, eco=False)
    stop = t[-1]
    start = stop - NEAR_WINDOW
    check_settled(w, start, stop, "relock")
    return {
        "relock_us": relock_time(w, vex, f_ref, falls[0]) * 1e6,
        "lock_err_pct": (m.frequency(replica_edges(w), start, stop) / f_ref - 1) * 100,
        "vdd_mv": m.mean(t, w["v(vdd)"], start, stop) * 1e3,
    }


def loadstep(folder):
    w = waveforms(folder, "loadstep", ["v(vdd)", "i(vload)", "v(xdut.vp)", "v(xdut.rclk)"])
    t, vdd, load = w["time"], w["v(vdd)"], w["i(vload)"]
    steps = m.rising_edges(t, load, (load.min() + load.max()) / 2)
    if len(steps) != 1:
        raise m.MeasureError(f"{len(steps)} load steps, one expected")
    step, stop = steps[0], t[-1]
    check_settled(w, stop - NEAR_WINDOW, stop, "loadstep")
    before = m.mean(t, vdd, step - 3e-6, step)
    final = m.mean(t, vdd, stop - NEAR_WINDOW, stop)
    after = m.window(t, step, stop)
    return {
        "settle_us": m.band_entry_time(t, vdd, final, LOAD_BAND, step) * 1e6,
        "undershoot_mv": (before - vdd[after].min()) * 1e3,
        "vdd_before_mv": before * 1e3,
        "vdd_after_mv": final * 1e3,
    }


def shutdown(folder):
    w = waveforms(folder, "shutdown", ["v(vdd)", "i(vvex)"])
    t = w["time"]
    stop = t[-1]
    return {"ioff_na": -m.mean(t, w["i(vvex)"], stop - 10e-6, stop) * 1e9}


DIVIDE = 4              # the replica clock is divided by 4 before the shifter
FRONT_START = 3e-6      # the front chain starts near lock and is counted once the comparator has settled


def front(folder):
    """Edge counts along the front chain and the comparator's net current at a held VP."""
    vex = parameter("vdd")
    w = waveforms(folder, "front", ["v(vdd)", "v(rclk)", "v(dclk)", "v(dclk_hv)", "v(phi1)", "v(phi2)",
                                    "i(vp)", "i(vvexl)", "i(vvexs)", "i(vvex)"])
    t = w["time"]
    stop = t[-1]
    inside = lambda edges: int(np.count_nonzero((edges >= FRONT_START) & (edges <= stop)))
    half_vdd = w["v(vdd)"] / 2
    rises = {
        "rclk": inside(m.rising_edges(t, w["v(rclk)"], half_vdd)),
        "dclk": inside(m.rising_edges(t, w["v(dclk)"], half_vdd)),
        "dclk_hv": inside(m.rising_edges(t, w["v(dclk_hv)"], vex / 2)),
        "phi1": inside(m.rising_edges(t, w["v(phi1)"], vex / 2)),
        "phi2": inside(m.rising_edges(t, w["v(phi2)"], vex / 2)),
    }
    if rises["rclk"] < 2 * DIVIDE:
        raise m.MeasureError(f"{rises['rclk']} replica rises after {FRONT_START * 1e6:g} us: the ring does not run")
    divided = rises["rclk"] / DIVIDE
    figures = {f"{name}_rises": count for name, count in rises.items()}
    # a count may differ by one from the window's phase, so only a larger difference is an edge lost or doubled
    extra = max(abs(rises[name] - divided) for name in ["dclk", "dclk_hv", "phi1", "phi2"])
    figures["bad_edges"] = max(0, round(extra - 1))
    figures["freplica_mhz"] = m.frequency(m.rising_edges(t, w["v(rclk)"], half_vdd), FRONT_START, stop) * 1e-6
    # The comparator's net current into P flows on through Rp into the held source's positive node. It is a
    # train of SC packets, so it is averaged over whole phase cycles only.
    phases = m.rising_edges(t, w["v(phi1)"], vex / 2)
    phases = phases[phases >= FRONT_START]
    if len(phases) < 3:
        raise m.MeasureError(f"{len(phases)} phi1 rises after {FRONT_START * 1e6:g} us, 3 needed")
    figures["inet_na"] = m.mean(t, w["i(vp)"], phases[0], phases[-1]) * 1e9
    figures["ls_ua"] = -m.mean(t, w["i(vvexl)"], FRONT_START, stop) * 1e6
    figures["scclk_ua"] = -m.mean(t, w["i(vvexs)"], FRONT_START, stop) * 1e6
    figures["comp_ua"] = -m.mean(t, w["i(vvex)"], FRONT_START, stop) * 1e6
    return figures


BENCHES = {"regulate": regulate, "relock": relock, "loadstep": loadstep, "shutdown": shutdown, "front": front}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m savro.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[argv[1]](folder)
    except m.MeasureError as error:
        print(f"post {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
