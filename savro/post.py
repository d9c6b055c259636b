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


RACE_WINDOW = 1e-6      # a run stopped racing is read over its last microsecond
VEX_UP = 1e-6           # the power-up bench's VEX reaches its level here


def powerup(folder):
    """The cell comes up with EN strapped high: lock error from a settled window, or the race's rate."""
    w = waveforms(folder, "powerup", LOOP_NODES + ["race_level"])
    t, vdd = w["time"], w["v(vdd)"]
    stop = t[-1]
    f_ref, r, c = reference_frequency(w, eco=False)

    # A race stop leaves no settled window, and the rate it stopped at is the figure. Any other run is
    # held to the settling check, whatever its length.
    raced = vdd[-1] > w["race_level"][-1]
    if raced:
        start = stop - RACE_WINDOW
        print(f"note: stopped racing at {stop * 1e6:.2f} us, VDD {vdd[-1] * 1e3:.0f} mV; "
              f"the figures are those of its last {RACE_WINDOW * 1e6:g} us")
        f_change = v_change = float("nan")
    else:
        start = stop - min(NEAR_WINDOW, stop / 2)
        f_change, v_change = check_settled(w, start, stop, "powerup")

    f_replica = m.frequency(replica_edges(w), start, stop)
    figures = {
        "lock_err_pct": (f_replica / f_ref - 1) * 100,
        "vdd_mv": m.mean(t, vdd, start, stop) * 1e3,
        "vp_v": m.mean(t, w["v(xdut.vp)"], start, stop),
        "fref_mhz": f_ref * 1e-6,
        "freplica_mhz": f_replica * 1e-6,
        "raced": int(raced),
        "end_us": stop * 1e6,
    }
    if not raced:
        figures["settle_pct"] = f_change * 100
        figures["drift_mv"] = v_change * 1e3
        try:
            figures["wake_us"] = relock_time(w, parameter("vdd"), f_ref, VEX_UP) * 1e6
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


CHANGE_WINDOW = 20e-6   # economy held long: judged over the run's last 20 us


def eco_change(folder):
    """Economy held long, after a change from the fast range or after a wake: lock error over the last 20 us
    against f_ref/4, and the ring cycles that each divided clock cycle holds there (four when the divider
    counts every cycle)."""
    vex, change = parameter("vdd"), parameter("change") > 0.5
    w = waveforms(folder, "eco_change", LOOP_NODES + ["v(eco)", "v(xdut.dclk)", "v(xdut.phi1)"])
    t = w["time"]
    rises = m.rising_edges(t, w["v(eco)"], vex / 2)
    if len(rises) != (1 if change else 0):
        raise m.MeasureError(f"{len(rises)} rises of ECO, {1 if change else 0} expected")
    f_ref, r, c = reference_frequency(w, eco=True)
    stop = t[-1]
    start = stop - CHANGE_WINDOW
    since = rises[0] if change else EN_RISE
    if start < since:
        raise m.MeasureError(f"the run ends {(stop - since) * 1e6:.1f} us after the change or wake, "
                             f"before its {CHANGE_WINDOW * 1e6:.0f} us window")
    f_change, v_change = check_settled(w, start, stop, "eco_change", strict=False)
    ring = replica_edges(w)
    divided = m.rising_edges(t, w["v(xdut.dclk)"], w["v(vdd)"] / 2)
    phi1 = m.rising_edges(t, w["v(xdut.phi1)"], vex / 2)
    inside = divided[(divided >= max(start, ring[0])) & (divided <= min(stop, ring[-1]))]
    if len(inside) < 3:
        raise m.MeasureError(f"{len(inside)} divided clock edges in the window, 3 needed")
    counts = np.diff(m.cycle_count(ring, inside))
    f_replica = m.frequency(ring, start, stop)
    vdd = w["v(vdd)"]
    mask = m.window(t, start, stop)
    return {
        "lock_err_pct": (f_replica / f_ref - 1) * 100,
        "ring_per_dclk": float(np.mean(counts)),
        "dclk_long": int(np.count_nonzero(counts > 4.5)),
        "dclk_cycles": len(counts),
        "phi1_per_dclk": (m.frequency(phi1, start, stop) / m.frequency(divided, start, stop)),
        "vdd_mv": m.mean(t, vdd, start, stop) * 1e3,
        "ripple_mv": (vdd[mask].max() - vdd[mask].min()) * 1e3,
        "vp_v": m.mean(t, w["v(xdut.vp)"], start, stop),
        "fref_mhz": f_ref * 1e-6,
        "freplica_mhz": f_replica * 1e-6,
        "settle_pct": f_change * 100,
        "drift_mv": v_change * 1e3,
        "end_us": stop * 1e6,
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


BLEED_SETTLE = 1.5e-6   # a VP step or an en_i edge is counted from this long after it
BLEED_HOLDS = ["a", "b", "c"]   # the three bleeds, with VDD held at 0.2, 0.35 and 0.5 V
BLEED_ZERO = 50e-9      # the bleed counts as off below this
VP_PAST_STOP = 0.3      # I_max is read this far in VP past the 0.1 MHz point
F_LOW = 0.1e6


def vp_steps(t, source, least=2e-6):
    """Start, end and level of each plateau of the VP staircase source, in time order."""
    moving = np.abs(np.diff(source)) > 1e-3
    bounds = np.concatenate([[0], np.nonzero(moving)[0] + 1, [len(t) - 1]])
    steps = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        if t[last] - t[first] >= least:
            steps.append((t[first], t[last], float(np.median(source[first:last + 1]))))
    if len(steps) < 3:
        raise m.MeasureError(f"{len(steps)} VP steps found, at least 3 needed")
    return steps


def bleed_start(rates, currents, top):
    """f_start of I = I_max*(1 - f/f_start), fitted where the bleed lies between 10 and 90 % of top."""
    inside = (rates > 0) & (currents > 0.1 * top) & (currents < 0.9 * top)
    if np.count_nonzero(inside) < 2:
        raise m.MeasureError(f"{np.count_nonzero(inside)} running steps in the bleed's linear range, 2 needed")
    slope, offset = np.polyfit(rates[inside], currents[inside], 1)
    if slope >= 0:
        raise m.MeasureError("the bleed does not fall as the VCO speeds up")
    return -offset / slope


def bleed(folder):
    """I_bleed against VP and against the VCO's rate, up and down the staircase, and with en_i low."""
    vex = parameter("vdd")
    names = ["v(vclk)", "v(vp)", "v(vps)", "v(en_i)"]
    names += [f"i(vvex{h})" for h in BLEED_HOLDS] + [f"i(vdd{h})" for h in BLEED_HOLDS]
    w = waveforms(folder, "bleed_vp", names)
    t = w["time"]
    enabled = w["v(en_i)"] > vex / 2
    falls = m.rising_edges(t, -w["v(en_i)"], -vex / 2)
    rises = m.rising_edges(t, w["v(en_i)"], vex / 2)
    if len(falls) != 1 or len(rises) != 2:
        raise m.MeasureError(f"en_i rises {len(rises)} and falls {len(falls)} times, 2 and 1 expected")
    off_start, on_again = falls[0], rises[1]
    edges = m.rising_edges(t, w["v(vclk)"], vex / 2)

    # STEPS, SPLIT AROUND THE en_i TOGGLE
    rows = []
    for start, stop, level in vp_steps(t, w["v(vps)"]):
        start, stop = start + BLEED_SETTLE, stop - 0.1e-6
        if start < off_start < stop:
            stop = off_start
        if start < on_again < stop:
            continue
        if stop - start < 1e-6 or not enabled[(t >= start) & (t <= stop)].all():
            continue
        inside = edges[(edges >= start) & (edges <= stop)]
        rate = (len(inside) - 1) / (inside[-1] - inside[0]) if len(inside) >= 2 else 0.0
        # Currents come from the step's second half. Near the knee the bleed takes 2 to 4 us to start
        # from zero, and a whole-step average would read that delay as hysteresis.
        half = (start + stop) / 2
        bleeds = [-m.mean(t, w[f"i(vdd{h})"], half, stop) for h in BLEED_HOLDS]
        bias = [-m.mean(t, w[f"i(vvex{h})"], half, stop) for h in BLEED_HOLDS]
        rows.append((start, m.mean(t, w["v(vp)"], start, stop), rate, bleeds, max(bias)))
    far = int(np.argmax([row[1] for row in rows]))
    up, down = rows[:far + 1], rows[far + 1:]
    if len(up) < 3 or len(down) < 3:
        raise m.MeasureError(f"{len(up)} steps up and {len(down)} down, 3 each needed")

    figures = {}
    vp_up = np.array([row[1] for row in up])
    rate_up = np.array([row[2] for row in up])
    for number, (_, vp, rate, bleeds, _) in enumerate(up):
        figures[f"step{number:02d}_vp_v"] = vp
        figures[f"step{number:02d}_f_khz"] = rate * 1e-3
        for h, current in zip(BLEED_HOLDS, bleeds):
            figures[f"step{number:02d}_ib{h}_ua"] = current * 1e6

    # THE LOW-RATE POINT, FROM log f BETWEEN THE STEPS ON EITHER SIDE
    running = rate_up > 0
    below = np.nonzero(running & (rate_up < F_LOW))[0]
    above = np.nonzero(running & (rate_up >= F_LOW))[0]
    if len(above) == 0:
        raise m.MeasureError("the VCO never runs at 0.1 MHz or above")
    if len(below):
        k = below[0]
        j = above[above < k][-1]
    else:
        j = above[-1]
        k = j + 1
        if k >= len(up):
            raise m.MeasureError("no step past the VCO's last running one")
    if len(below):
        share = np.log(F_LOW / rate_up[j]) / np.log(rate_up[k] / rate_up[j])
    else:
        share = 0.5     # the VCO stops between the steps: take the middle
    vp_low = vp_up[j] + share * (vp_up[k] - vp_up[j])
    figures["vp_0p1mhz_v"] = vp_low
    if vp_low + VP_PAST_STOP > vp_up[-1]:
        raise m.MeasureError("the staircase ends less than 0.3 V past the 0.1 MHz point")

    for column, h in enumerate(BLEED_HOLDS):
        up_bleed = np.array([row[3][column] for row in up])
        top = np.interp(vp_low + VP_PAST_STOP, vp_up, up_bleed)
        f_start = bleed_start(rate_up, up_bleed, top)
        figures[f"imax{h}_ua"] = top * 1e6
        figures[f"fstart{h}_khz"] = f_start * 1e-3
        faster = running & (rate_up > f_start)
        figures[f"ib_above_fstart{h}_na"] = max(up_bleed[faster].max() if faster.any() else 0.0, 0.0) * 1e9
        figures[f"fall_up{h}_na"] = max(0.0, -np.diff(up_bleed).min()) * 1e9
        gap = 0.0
        for _, vp, _, bleeds, _ in down:
            twin = int(np.argmin(np.abs(vp_up - vp)))
            if abs(vp_up[twin] - vp) < 0.01:
                gap = max(gap, abs(bleeds[column] - up_bleed[twin]))
        figures[f"hysteresis{h}_na"] = gap * 1e9

    figures["ivex_bias_max_na"] = max(row[4] for row in rows) * 1e9

    # en_i LOW: 3 us ENDING WELL BEFORE en_i RISES AGAIN, SO ITS EDGE IS NOT COUNTED
    offs = [-m.mean(t, w[f"i(vvex{h})"], on_again - 3.5e-6, on_again - 0.5e-6) for h in BLEED_HOLDS]
    from_vdd = [-m.mean(t, w[f"i(vdd{h})"], on_again - 3.5e-6, on_again - 0.5e-6) for h in BLEED_HOLDS]
    figures["ioff_vex_na"] = max(offs) * 1e9
    figures["ioff_vdd_na"] = max(from_vdd) * 1e9
    return figures


RIPPLE_START = 1e-6     # div_ripple: counted from 1 us, after the ring has started


def div_ripple(folder):
    """The divided replica clock under a sawtooth VDD: every rise of rclk must toggle the first stage once,
    and every dclk period must hold four rclk periods."""
    w = waveforms(folder, "div_ripple", ["v(vdd)", "v(rclk)", "v(dclk)", "v(xdiv.s1)"])
    t, vdd = w["time"], w["v(vdd)"]
    all_ring = m.rising_edges(t, w["v(rclk)"], vdd / 2)
    ring = all_ring[all_ring > RIPPLE_START]
    divided = m.rising_edges(t, w["v(dclk)"], vdd / 2)
    if len(ring) < 8:
        raise m.MeasureError(f"{len(ring)} ring edges after {RIPPLE_START * 1e6:g} us, 8 needed")
    divided = divided[(divided > ring[0]) & (divided < ring[-1])]
    s1 = w["v(xdiv.s1)"]
    toggles = np.sort(np.concatenate([m.rising_edges(t, s1, vdd / 2), m.rising_edges(t, -s1, -vdd / 2)]))
    if len(divided) < 3:
        raise m.MeasureError(f"{len(divided)} divided edges after {RIPPLE_START * 1e6:g} us, 3 needed")
    spans = np.diff(m.cycle_count(all_ring, divided))
    per_rise = np.diff(np.searchsorted(toggles, ring, side="right"))    # toggles after each rise, up to the next
    mask = m.window(t, RIPPLE_START, t[-1])
    return {
        "ring_per_dclk": float(np.mean(spans)),
        "dclk_periods": len(spans),
        "dclk_not_four": int(np.count_nonzero(np.abs(spans - 4) > 0.5)),
        "rclk_rises": len(ring) - 1,
        "s1_missed": int(np.count_nonzero(per_rise != 1)),
        "vdd_min_mv": vdd[mask].min() * 1e3,
        "vdd_max_mv": vdd[mask].max() * 1e3,
    }


BENCHES = {"regulate": regulate, "powerup": powerup, "relock": relock, "eco_change": eco_change, "loadstep": loadstep,
           "shutdown": shutdown, "front": front, "bleed": bleed, "div_ripple": div_ripple}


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
