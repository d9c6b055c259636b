"""Lock jitter estimate from the comparator's .noise run (benches/comp_noise.sp) and the SC's kT/C."""

import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

from savro.measure import MeasureError

BOLTZMANN = 1.380649e-23
DIVIDER = 4             # the SC switches at f/4
UNITS = 4               # SC units in the fast range
BANDWIDTH = 70e3        # closed-loop bandwidth until the model gives it

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


# READERS

def read_raw(path):
    """Names and values (points by variables) of an ASCII ngspice raw file with real data."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if "Flags: real" not in lines:
        raise MeasureError(f"{path}: not an ASCII raw file of real data")
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split("\t")[2] for k in range(count)]
        first = lines.index("Values:") + 1
        numbers = " ".join(lines[first:]).split()
        table = np.array(numbers, dtype=float).reshape(points, count + 1)
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasureError(f"{path}: not a readable ASCII raw file ({error})") from None
    values = table[:, 1:]
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: values that are not finite")
    return names, values


def read_printed(path, names):
    """Values that a run log printed as `name = number`."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2))
    missing = [n for n in names if n not in found]
    if missing:
        raise MeasureError(f"{path}: {', '.join(missing)} not printed")
    return found


def read_path(path, frequency):
    """The SC's path to P as the deck wrote it with wrdata, one row a frequency."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape != (frequency.size, 2) or not np.allclose(table[:, 0], frequency, rtol=1e-6):
        raise MeasureError(f"{path}: not one row for each frequency of the spectrum")
    return table


def number(text):
    match = re.fullmatch(r"([-+0-9.e]+)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise MeasureError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def instances(cells, subckt="comp"):
    """Nodes and parameters of each instance of one subcircuit in a netlist."""
    found, inside = {}, False
    for line in Path(cells).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xXrR":
            nodes = [w for w in words[1:] if "=" not in w]
            parameters = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            found[words[0].lower()] = (nodes[:-1], nodes[-1], parameters)
    if not found:
        raise MeasureError(f"{cells}: no instances of {subckt}")
    return found


# GROUPS OF CONTRIBUTORS

def group(nodes, model, parameters):
    """Names the part of the comparator that one device belongs to, from its nodes."""
    if model == "rppd":
        return "R string" if number(parameters["l"]) > 220e-6 else "Rz"
    if not model.startswith("sg13_hv"):
        return "other"
    drain, gate, source = nodes[0], nodes[1], nodes[2]
    ends = {drain, source}
    if gate in ("nd", "nr") and gate in ends:
        return "diodes"
    if gate == "pm" or (gate in ("nd", "nr") and ends & {"pm", "vp"}):
        return "mirrors XMO"
    if gate == "lb" or "lb" in ends:
        return "limiter"
    if ends & {"vt", "bt", "bp", "b1", "b2"} or gate in ("bt", "bp", "b1"):
        return "vt supply"
    if ends & {"cg", "cg1", "z", "pset", "k1", "k2"}:
        return "clamp and preset"
    return "other"


def shares(names, values, cells, frequency, bandwidth):
    """Each group's share of the comparator's noise power into P up to the bandwidth. Output densities
    become currents into P through the impedance at P, onoise/inoise."""
    column = {n: k for k, n in enumerate(names)}
    impedance = values[:, column["onoise_spectrum"]] / values[:, column["inoise_spectrum"]]
    devices = instances(cells)
    power = {}
    for name, k in column.items():
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        if any(name.startswith(other + "_") for other in column if other != name):
            continue    # one generator of a device whose total is listed too
        match = re.fullmatch(r"onoise_[a-z]\.xc\.([^.]+)(\.\w+)?", name)
        if match:
            nodes, model, parameters = devices[match.group(1)]
            part = group(nodes, model, parameters)
        else:
            part = "bench"
        power[part] = power.get(part, 0.0) + (values[:, k] / impedance) ** 2
    whole = band(frequency, values[:, column["inoise_spectrum"]], bandwidth) ** 2
    return {part: band(frequency, np.sqrt(p), bandwidth) ** 2 / whole for part, p in power.items()}


# EQUATIONS

def band(frequency, density, bandwidth):
    """rms of a one-sided density integrated from 0 to the bandwidth, flat below the first point.

    sigma^2 = S(f_0)^2 f_0 + integral of S(f)^2 df from f_0 to B, with S interpolated in log f."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.size < 2 or frequency.shape != density.shape or np.any(np.diff(frequency) <= 0):
        raise MeasureError("a density needs two or more points on rising frequencies")
    if not frequency[0] < bandwidth <= frequency[-1]:
        raise MeasureError(f"bandwidth {bandwidth:g} Hz outside the data ({frequency[0]:g} to {frequency[-1]:g} Hz)")
    grid = np.geomspace(frequency[0], bandwidth, 2000)
    psd = np.interp(np.log(grid), np.log(frequency), density ** 2)
    return float(np.sqrt(density[0] ** 2 * frequency[0] + trapezoid(psd, grid)))


def sc_density(f_sample, capacitance, temperature):
    """Current noise density of a switched-capacitor resistor, one-sided and white up to f_s/2.

    Each of the two phases leaves kT*C of charge variance, so 2kT*C per cycle at f_s cycles a second:
    S_i = 2 * f_s * 2kT*C = 4kT/R_eq with R_eq = 1/(f_s*C). This is the textbook result that a
    switched-capacitor resistor is as noisy as its equivalent resistor (Gregorian and Temes, Analog MOS
    Integrated Circuits for Signal Processing, noise in switched-capacitor circuits)."""
    return np.sqrt(4 * BOLTZMANN * temperature * f_sample * capacitance)


def gain(i_r, f_bal):
    """Net current into P per Hz of replica frequency at balance: K_c = I_R/(4*f_bal)."""
    return i_r / (4 * f_bal)


def deviation(i_rms, k_c, f_bal):
    """Replica frequency deviation sigma_f/f that holds the loop's net current at zero: sigma_f = i_rms/K_c."""
    return i_rms / k_c / f_bal


def period_jitter(relative, f_bal):
    """rms deviation of one replica period: sigma_T = T * sigma_f/f."""
    return relative / f_bal


def estimate(frequency, density, sc_path, i_r, f_bal, c_unit, bandwidth=BANDWIDTH, temperature=300.15):
    """rms current into P, sigma_f/f and sigma_T of the replica. The SC's density reaches P through
    sc_path (A into P per A between vt and nd), uncorrelated with the comparator's."""
    sc = sc_density(f_bal / DIVIDER, UNITS * c_unit, temperature) * np.asarray(sc_path, float)
    i_rms = band(frequency, np.sqrt(np.asarray(density, float) ** 2 + sc ** 2), bandwidth)
    relative = deviation(i_rms, gain(i_r, f_bal), f_bal)
    return i_rms, relative, period_jitter(relative, f_bal)


# POST SCRIPT

def figures(folder, bandwidth=BANDWIDTH):
    folder = Path(folder)
    names, values = read_raw(folder / "comp_noise.raw")
    if "frequency" not in names or "inoise_spectrum" not in names:
        raise MeasureError(f"{folder / 'comp_noise.raw'}: no noise spectrum")
    frequency = values[:, names.index("frequency")]
    density = values[:, names.index("inoise_spectrum")]
    sc_table = read_path(folder / "comp_noise_sc.txt", frequency)
    printed = read_printed(folder / "run.log", ["i_r_ua", "dv_v", "c_unit_ff"])
    i_r = printed["i_r_ua"] * 1e-6
    f_bal = 1 / (printed["dv_v"] / i_r * printed["c_unit_ff"] * 1e-15)
    temperature = 273.15 + float(os.environ.get("SIGNOFF_TEMP", "27"))

    c_unit = printed["c_unit_ff"] * 1e-15
    i_rms, relative, jitter = estimate(frequency, density, sc_table[:, 1], i_r, f_bal, c_unit, bandwidth,
                                       temperature)
    comparator = band(frequency, density, bandwidth)
    result = {
        "f_bal_mhz": f_bal / 1e6,
        "k_c_fa_per_hz": gain(i_r, f_bal) * 1e15,
        "sc_density_fa": sc_density(f_bal / DIVIDER, UNITS * c_unit, temperature) * 1e15,
        "comp_rms_pa": comparator * 1e12,
        "noise_rms_pa": i_rms * 1e12,
        "sigma_f_ppm_estimate": relative * 1e6,
        "period_jitter_ps_estimate": jitter * 1e12,
    }
    for part, share in shares(names, values, folder / "cells.spice", frequency, bandwidth).items():
        result["share_pct_" + part.lower().replace(" ", "_")] = 100 * share
    return result


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(folder)
    except MeasureError as error:
        print(f"jitter: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
