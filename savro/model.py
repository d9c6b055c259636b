"""The SAVRO loop as equations, one function a block, with parameters fitted from block benches."""

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq, least_squares

C_DOMAIN = 2e-9          # the domain's decoupling on VDD
N_DIVIDE = 4             # the SC runs at the replica rate over N
RANGES = {"fast": 16e6, "economy": 4e6}
LOADS = (0.0, 100e-6, 200e-6)


class ModelError(ValueError):
    """Block data that cannot give a model, or a loop with no operating point."""


# THE PLAN
# The loop as built, and the changes tried on the model before their transistor runs: interleaved converter
# sections, the clamp rate, the light-load bleed, the loop filter's scale and its light-load CP, and the droop
# path. Rates below the VCO bench's lowest are extrapolated in log f along the last measured slope.

BUILT = {"sections": 1, "clamp_f": None, "bleed_max": 0.0, "bleed_start": 0.0, "rz_scale": 1.0, "cp_scale": 1.0,
         "cp_light": 1.0, "droop_margin": None, "droop_current": 0.0, "droop_vp": 0.0, "start_fast": 0.0,
         "start_slow": 0.0, "preset_f": None, "window": None, "window_current": 0.0, "chain_top": None}


def plan_of(blocks):
    return {**BUILT, **blocks.get("plan", {})}


def bleed_current(plan, f_vco):
    """Bleed from VDD, growing linearly as the VCO slows below bleed_start."""
    if plan["bleed_start"] <= 0:
        return 0.0
    return plan["bleed_max"] * max(0.0, 1 - f_vco / plan["bleed_start"])


def light_load(plan, f_vco):
    return plan["bleed_start"] > 0 and f_vco < plan["bleed_start"]


def clamp_vp(blocks):
    """VP at the clamp: the built clamp, or the VP of the planned clamp rate."""
    plan, vco = plan_of(blocks), blocks["vco"]
    if plan["clamp_f"] is None:
        return blocks["clamp"]
    return brentq(lambda v: np.log(vco_frequency(vco, v, extrapolate=True) / plan["clamp_f"]),
                  vco["vp"][0], vco["vp"][-1] + 3.0, xtol=1e-6)


def preset_vp(blocks):
    """VP that P is preset to while EN is low: the clamp, or the VP of the planned preset rate."""
    plan, vco = plan_of(blocks), blocks["vco"]
    if plan["preset_f"] is None:
        return clamp_vp(blocks)
    return brentq(lambda v: np.log(vco_frequency(vco, v, extrapolate=True) / plan["preset_f"]),
                  vco["vp"][0], vco["vp"][-1] + 3.0, xtol=1e-6)


def filter_of(blocks, light=False):
    plan, filt = plan_of(blocks), blocks["filter"]
    cp = filt["cp"] * plan["cp_scale"] * (plan["cp_light"] if light else 1.0)
    return {**filt, "rz": filt["rz"] * plan["rz_scale"], "cp": cp}


# RING

RING_DEGREE = 5


def fit_ring(vdd, f, i_vdd):
    """Ring frequency and VDD current against VDD. log f is fitted by a polynomial rather than
    interpolated, so that one timed step that reads low cannot bend the gain near lock."""
    order = np.argsort(vdd)
    vdd, f, i_vdd = np.asarray(vdd)[order], np.asarray(f)[order], np.asarray(i_vdd)[order]
    if len(vdd) < 2 * RING_DEGREE or np.any(np.diff(vdd) <= 0) or np.any(f <= 0):
        raise ModelError(f"ring: {len(vdd)} usable points")
    log_f = np.polynomial.Polynomial.fit(vdd, np.log(f), RING_DEGREE)
    residual = np.log(f) - log_f(vdd)
    if np.max(np.abs(residual)) > 0.3:
        raise ModelError(f"ring: a point lies {np.max(np.abs(residual)):.2f} in log f off the fit")
    if np.any(log_f.deriv()(np.linspace(vdd[0], vdd[-1], 200)) <= 0):
        raise ModelError("ring: the fitted frequency does not rise with VDD")
    return {"vdd": vdd, "f": f, "i_vdd": i_vdd, "log_f": log_f, "residual": residual,
            "current": PchipInterpolator(vdd, i_vdd)}


def ring_frequency(ring, vdd):
    """Below the lowest measured VDD the ring is taken as stopped."""
    vdd = np.asarray(vdd, dtype=float)
    f = np.exp(ring["log_f"](np.clip(vdd, ring["vdd"][0], ring["vdd"][-1])))
    return np.where(vdd < ring["vdd"][0], 0.0, f)


def ring_gain(ring, vdd):
    """df/dVDD in Hz/V."""
    return ring_frequency(ring, vdd) * ring["log_f"].deriv()(vdd)


def ring_vdd(ring, f):
    """VDD at which the ring runs at f."""
    if not ring["f"][0] < f < ring["f"][-1]:
        raise ModelError(f"ring: {f / 1e6:.3g} MHz lies outside the measured {ring['f'][0] / 1e6:.3g} to "
                         f"{ring['f'][-1] / 1e6:.3g} MHz")
    return brentq(lambda v: ring["log_f"](v) - np.log(f), ring["vdd"][0], ring["vdd"][-1], xtol=1e-7)


# COMPARATOR

def fit_comparator(f1, i1, f2, i2, i_r):
    """Net current into P is linear in the replica rate about the balance, bounded to +-I_R/4."""
    gain = (i2 - i1) / (f2 - f1)
    if gain <= 0:
        raise ModelError(f"comparator: net current falls with the replica rate ({gain:.3g} A/Hz)")
    return {"f_bal": f1 - i1 / gain, "gain": gain, "bound": i_r / 4, "i_r": i_r}


def step_share(k, cycle, dead, tau):
    """Average over phase cycle k after a rate step of the settled share of a response that waits `dead`
    and then settles with time constant tau."""
    t = (k[:, None] + (np.arange(200)[None, :] + 0.5) / 200) * cycle
    return np.mean(np.where(t > dead, 1 - np.exp(-(t - dead) / tau), 0.0), axis=1)


def fit_lag(step, before, cycle):
    """Dead time, time constant, and the currents before and after a rate step, fitted to the net current's
    averages over whole phase cycles (the first taken from the switch). `before` is the high rate's window
    average, the starting guess; its fitted value is where the high rate's current was at the switch."""
    k = np.arange(len(step))
    scale = step[-1] - before

    def residual(p):
        dead, tau = cycle * p[0] ** 2, np.exp(p[1])
        start, after = before + p[2] * scale, before + p[3] * scale
        return (start + (after - start) * step_share(k, cycle, dead, tau) - step) / scale

    fit = least_squares(residual, [0.5, np.log(cycle), 0.0, 1.0])
    if not fit.success or np.max(np.abs(fit.fun)) > 0.05:
        raise ModelError(f"comparator: no fit of the step within 5 % (worst {np.max(np.abs(fit.fun)):.2f})")
    return (cycle * fit.x[0] ** 2, float(np.exp(fit.x[1])), float(before + fit.x[2] * scale),
            float(before + fit.x[3] * scale))


def comparator_current(comp, f_replica, chain_top=None):
    """Bounded net current into P. Above chain_top times the balance rate a front chain that cannot follow
    the replica passes no SC charge, and the comparator reads it as a stopped replica."""
    if chain_top is not None and f_replica > chain_top * comp["f_bal"]:
        return -comp["bound"]
    return np.clip(comp["gain"] * (f_replica - comp["f_bal"]), -comp["bound"], comp["bound"])


# LOOP FILTER

def filter_impedance(filt, s):
    """Rz in series with CP, with the node's own capacitance and the mirrors' output conductance across
    both."""
    branch = filt["rz"] + 1 / (s * filt["cp"])
    return 1 / (1 / branch + s * filt["cvp"] + filt["g"])


def fit_filter(freq, z):
    """Rz, CP, the node capacitance and the output conductance from the impedance at P."""
    s = 2j * np.pi * np.asarray(freq)
    z = np.asarray(z)

    def residual(p):
        model = filter_impedance({"rz": 10 ** p[0], "cp": 10 ** p[1], "cvp": 10 ** p[2], "g": 10 ** p[3]}, s)
        error = np.log(model / z)
        return np.concatenate([error.real, error.imag])

    start = [np.log10(1e6), np.log10(4e-12), np.log10(50e-15), np.log10(1e-9)]
    fit = least_squares(residual, start)
    if not fit.success or np.max(np.abs(fit.fun)) > 0.2:
        raise ModelError(f"filter: no fit within 20 % (worst {np.max(np.abs(fit.fun)):.2f})")
    rz, cp, cvp, g = 10 ** fit.x
    return {"rz": rz, "cp": cp, "cvp": cvp, "g": g}


# VCO AND CONVERTER

def fit_vco(vp, f, i_conv, vex, vdd_held):
    """VCO rate against VP, and the converter's output resistance against its clock, taken at a held VDD
    as (VEX/5 - VDD)/I, the series-parallel stage's no-load output being VEX/5."""
    order = np.argsort(vp)
    vp, f, i_conv = np.asarray(vp)[order], np.asarray(f)[order], np.asarray(i_conv)[order]
    if len(vp) < 4 or np.any(np.diff(f) >= 0):
        raise ModelError("vco: rate does not fall with VP over the measured points")
    if np.any(i_conv <= 0):
        raise ModelError("converter: a point delivers no current into the held VDD")
    r_out = (vex / 5 - vdd_held) / i_conv
    # R_out = a/f + b: slow-switching limit plus the switches' own resistance
    a, b = np.linalg.lstsq(np.column_stack([1 / f, np.ones_like(f)]), r_out, rcond=None)[0]
    return {"vp": vp, "f": f, "i_conv": i_conv, "vex": vex, "vdd_held": vdd_held,
            "log_f": PchipInterpolator(vp, np.log(f)), "r_ssl": a, "r_fsl": b}


def vco_frequency(vco, vp, extrapolate=False):
    log_f = vco["log_f"](np.clip(vp, vco["vp"][0], vco["vp"][-1]))
    if extrapolate:
        slope = vco["log_f"].derivative()(vco["vp"][-1])
        log_f = log_f + slope * np.maximum(np.asarray(vp, dtype=float) - vco["vp"][-1], 0.0)
    return np.exp(log_f)


def vco_gain(vco, vp, extrapolate=False):
    """df/dVP in Hz/V, negative."""
    return vco_frequency(vco, vp, extrapolate) * vco["log_f"].derivative()(np.minimum(vp, vco["vp"][-1]))


def converter_resistance(vco, f):
    return vco["r_ssl"] / f + vco["r_fsl"]


def converter_current(vco, f, vdd):
    return (vco["vex"] / 5 - vdd) / converter_resistance(vco, f)


# OPERATING POINT

def lock(blocks, range_name, iload):
    """Locked VDD, VP and converter clock. VDD is where the ring runs at the balance rate; VP is where the
    converter then delivers the load, the ring's own current and any bleed. VP stays below the clamp."""
    ring, comp, vco, plan = blocks["ring"], blocks["comp"][range_name], blocks["vco"], plan_of(blocks)
    extrapolate = plan["clamp_f"] is not None
    top = clamp_vp(blocks) if extrapolate else vco["vp"][-1]
    vdd = ring_vdd(ring, comp["f_bal"])
    need = iload + float(ring["current"](vdd))

    def surplus(v):
        f = float(vco_frequency(vco, v, extrapolate))
        return converter_current(vco, f, vdd) - bleed_current(plan, f) - need

    delivered = [surplus(v) + need for v in (vco["vp"][0], top)]
    if not delivered[1] < need < delivered[0]:
        return {"range": range_name, "iload": iload, "vdd": vdd, "locked": False,
                "reason": f"the converter delivers {delivered[1] * 1e6:.1f} to {delivered[0] * 1e6:.1f} uA "
                          f"over the measured VP, {need * 1e6:.1f} uA needed"}
    vp = brentq(surplus, vco["vp"][0], top, xtol=1e-6)
    f_vco = float(vco_frequency(vco, vp, extrapolate))
    return {"range": range_name, "iload": iload, "vdd": vdd, "vp": vp, "f_vco": f_vco,
            "f_replica": comp["f_bal"], "locked": True, "bleed": bleed_current(plan, f_vco),
            "light": light_load(plan, f_vco)}


# LOOP GAIN

def loop_gain(blocks, point, f):
    """Open-loop gain at frequency f around a locked point: ring, comparator, filter, VCO, converter with any
    bleed, and the domain's capacitance. The comparator's dead time and lag are fitted to its measured step
    response, which holds the SC's sampling at f/N, and the converter's packets, S a VCO period, add half
    their spacing of pure delay."""
    ring, comp, vco = blocks["ring"], blocks["comp"][point["range"]], blocks["vco"]
    plan = plan_of(blocks)
    filt = filter_of(blocks, point.get("light", False))
    s = 2j * np.pi * np.asarray(f)
    vdd, vp, f_vco = point["vdd"], point["vp"], point["f_vco"]

    k_ring = ring_gain(ring, vdd)
    k_vco = -vco_gain(vco, vp, plan["clamp_f"] is not None)
    r_out = converter_resistance(vco, f_vco)
    k_conv = vco["r_ssl"] / f_vco ** 2 * (vco["vex"] / 5 - vdd) / r_out ** 2    # dI/df
    if light_load(plan, f_vco):
        k_conv += plan["bleed_max"] / plan["bleed_start"]
    g_out = 1 / r_out + float(ring["current"].derivative()(vdd))
    delay = 1 / (2 * plan["sections"] * f_vco)

    return (k_ring * comp["gain"] / (1 + s * comp["tau"]) * filter_impedance(filt, s) * k_vco * k_conv
            / (s * C_DOMAIN + g_out) * np.exp(-s * (delay + comp["dead"])))


def phase_margin(blocks, point):
    """Crossover frequency and phase margin of the loop gain."""
    f = np.logspace(2, 8, 2000)
    gain = loop_gain(blocks, point, f)
    above = np.abs(gain) >= 1
    if not above[0] or above[-1]:
        raise ModelError("loop gain does not cross unity between 100 Hz and 100 MHz")
    k = np.nonzero(above[:-1] & ~above[1:])[-1][-1]
    fc = brentq(lambda x: np.abs(loop_gain(blocks, point, x)) - 1, f[k], f[k + 1])
    phase = np.angle(loop_gain(blocks, point, fc), deg=True)
    return fc, 180 + phase if phase <= 0 else phase - 180


# CYCLE BY CYCLE

def simulate(blocks, range_name, iload, t_stop, vdd0=0.0, z0=None, en_at=0.0, load=None):
    """The loop one packet at a time: each VCO period delivers one packet of charge from each of the S
    interleaved sections into the domain, and the load, the ring and any bleed draw between packets. The
    comparator sees the ring's rate averaged over the sawtooth between packets, its dead time earlier, and its
    bounded net current settles with its own lag. It charges CP while P carries its Rz step. Below the VCO
    bench's lowest rate the VCO slows along its last measured slope. A light-load CP joins z through a switch
    and keeps its charge while apart. While the replica runs slower than the balance by the droop margin, the
    droop path sinks a set current from z and pulls P down by a set step. Outside a window about the balance
    (a ratio), a second current moves z towards it. A run that starts with z at the clamp
    starts with the soft start: z is pulled down by start_fast until the replica first reaches half the balance
    rate, then by start_slow until it first reaches the balance, and the loop alone from then on. load(t), when
    given, replaces iload. Returns time, VDD after the packet, VP,
    the replica's rate over the step and the packet's VDD step. z and P stay between ground and the clamp."""
    ring, comp, vco = blocks["ring"], blocks["comp"][range_name], blocks["vco"]
    plan = plan_of(blocks)
    sections = plan["sections"]
    z_top = clamp_vp(blocks)
    filt, light_filt = filter_of(blocks), filter_of(blocks, True)
    cp, cp_extra = filt["cp"], light_filt["cp"] - filt["cp"]
    z = preset_vp(blocks) if z0 is None else z0
    z_extra = z
    t, vdd = en_at, vdd0
    i_net = 0.0
    seen_t, seen_f = [t - comp["dead"] - 1.0], [0.0]
    start = 1 if z0 is None and plan["start_fast"] > 0 else 0
    z = min(z, z_top)
    out = []
    while t < t_stop:
        f_seen = float(np.interp(t - comp["dead"], seen_t, seen_f))
        droop = (plan["droop_margin"] is not None and not start
                 and f_seen < (1 - plan["droop_margin"]) * comp["f_bal"])
        f_before = float(vco_frequency(vco, z + i_net * filt["rz"], True))
        settled = 1 - np.exp(-1 / (sections * f_before * comp["tau"]))
        i_net += (float(comparator_current(comp, f_seen, plan["chain_top"])) - i_net) * settled
        vp = max(z + i_net * filt["rz"] - (plan["droop_vp"] if droop else 0.0), 0.0)
        f_vco = float(vco_frequency(vco, vp, True))
        step = 1 / (sections * f_vco)
        packet = float(converter_current(vco, f_vco, vdd)) * step / C_DOMAIN
        i_load = iload if load is None else load(t)
        top = vdd + packet
        drawn = (i_load + float(ring["current"](max(top, ring["vdd"][0]))) + bleed_current(plan, f_vco)) * step
        vdd = max(top - drawn / C_DOMAIN, 0.0)
        f_ring = float(np.mean(ring_frequency(ring, np.linspace(top, vdd, 5))))

        i_z = i_net - (plan["droop_current"] if droop else 0.0)
        if plan["window"] is not None:
            if f_seen < comp["f_bal"] / plan["window"]:
                i_z -= plan["window_current"]
            elif f_seen > comp["f_bal"] * plan["window"]:
                i_z += plan["window_current"]
        if start == 1 and f_seen >= comp["f_bal"] / 2:
            start = 2
        if start == 2 and f_seen >= comp["f_bal"]:
            start = 0
        if start:
            i_z -= plan["start_fast"] if start == 1 else plan["start_slow"]
        if cp_extra > 0 and light_load(plan, f_vco):
            z = (z * cp + z_extra * cp_extra) / (cp + cp_extra)
            z = min(max(z + i_z * step / (cp + cp_extra), 0.0), z_top)
            z_extra = z
        else:
            z = min(max(z + i_z * step / cp, 0.0), z_top)
        out.append((t, top, vp, f_ring, packet))
        t += step
        seen_t.append(t)
        seen_f.append(f_ring)
    return np.array(out)
