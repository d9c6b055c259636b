"""Waveform measurements for the SAVRO benches."""

from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked of it."""


# WAVEFORM FILES

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")

    header = lines[0].split()
    missing = [name for name in ["time", *names] if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
    data = np.array(rows)

    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a sample is not finite")
    columns = {name: data[:, header.index(name)] for name in ["time", *names]}
    if np.any(np.diff(columns["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


def window(t, start, stop):
    """Index mask of samples inside [start, stop]; the window must hold samples."""
    mask = (t >= start) & (t <= stop)
    if np.count_nonzero(mask) < 2:
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    return mask


def mean(t, y, start, stop):
    """Time average of y over [start, stop], by the trapezoid rule on the simulator's own steps."""
    mask = window(t, start, stop)
    return np.trapezoid(y[mask], t[mask]) / (t[mask][-1] - t[mask][0])


# EDGES AND FREQUENCY

def rising_edges(t, v, threshold):
    """Times at which v rises through threshold (a number or a waveform), linearly interpolated."""
    d = v - threshold
    k = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    return t[k] - d[k] * (t[k + 1] - t[k]) / (d[k + 1] - d[k])


def frequency(edges, start, stop, least=3):
    """Mean frequency over the whole cycles between the first and last edge inside [start, stop]."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < least:
        raise MeasureError(f"{len(inside)} edges between {start:g} and {stop:g} s, {least} needed")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def cycle_count(edges, times):
    """Cycles completed by each of times, interpolated between edges (the ring's phase in cycles)."""
    return np.interp(times, edges, np.arange(len(edges)), left=np.nan, right=np.nan)


def averaged_frequency(edges, clock_edges, cycles):
    """Frequency of edges averaged over each run of `cycles` whole periods of clock_edges.

    Returns the end time of every window and the mean frequency inside it."""
    if cycles < 1 or len(clock_edges) <= cycles:
        raise MeasureError(f"{len(clock_edges)} clock edges, more than {cycles} needed")
    starts, ends = clock_edges[:-cycles], clock_edges[cycles:]
    counts = cycle_count(edges, ends) - cycle_count(edges, starts)
    keep = np.isfinite(counts)
    return ends[keep], counts[keep] / (ends[keep] - starts[keep])


def settle_time(window_ends, averages, target, tolerance, since):
    """Time after `since` of the last window whose average lies outside target*(1 +- tolerance).

    A waveform that never leaves the band settles at `since`; one that ends outside it has not settled."""
    if len(window_ends) == 0:
        raise MeasureError("no averaging window")
    later = window_ends > since
    outside = np.abs(averages[later] / target - 1) > tolerance
    if not np.any(later):
        raise MeasureError("no averaging window after the event")
    if outside[-1]:
        raise MeasureError("still outside the band at the end of the run")
    if not np.any(outside):
        return 0.0
    return window_ends[later][np.nonzero(outside)[0][-1]] - since


def band_entry_time(t, y, final, band, since):
    """Time after `since` from which y stays within final +- band."""
    mask = t >= since
    outside = np.abs(y[mask] - final) > band
    if outside[-1]:
        raise MeasureError("still outside the band at the end of the run")
    if not np.any(outside):
        return 0.0
    return t[mask][np.nonzero(outside)[0][-1] + 1] - since


def settled(t, y, edges, start, stop, frequency_tolerance, level_tolerance):
    """Whether the two halves of [start, stop] agree: edge frequency within a relative tolerance, mean of y
    within an absolute one. Returns the relative frequency change and the change of the mean, second half
    against the first, with the verdict."""
    middle = (start + stop) / 2
    f_first, f_second = frequency(edges, start, middle), frequency(edges, middle, stop)
    y_first, y_second = mean(t, y, start, middle), mean(t, y, middle, stop)
    f_change = f_second / f_first - 1
    y_change = y_second - y_first
    return f_change, y_change, abs(f_change) <= frequency_tolerance and abs(y_change) <= level_tolerance


# POWER

def efficiency(t, v_out, i_out, v_in, i_source, start, stop):
    """Output power over input power; i_source is the supply's branch current (negative while it delivers)."""
    p_out = mean(t, v_out * i_out, start, stop)
    p_in = -mean(t, v_in * i_source, start, stop)
    if p_in <= 0:
        raise MeasureError("the supply takes power in: check the sign of its current")
    if p_out < 0:
        raise MeasureError("the load delivers power: check the sign of its current")
    if p_out > p_in:
        raise MeasureError("more power out than in")
    return p_out / p_in


# REFERENCE DEVICES

def resistance(t, v, i, start, stop):
    """R of a resistor held at v, from the mean current through it."""
    current = mean(t, np.abs(i), start, stop)
    if current <= 0:
        raise MeasureError("no current through the reference resistor")
    return mean(t, v, start, stop) / current


def capacitance(t, v, i, start, stop):
    """C of a capacitor from the charge it takes over a voltage ramp: the integral of i over the change of v."""
    mask = window(t, start, stop)
    charge = np.trapezoid(i[mask], t[mask])
    swing = v[mask][-1] - v[mask][0]
    if swing == 0:
        raise MeasureError("the reference capacitor was not ramped")
    c = abs(charge / swing)
    if c == 0:
        raise MeasureError("no charge into the reference capacitor")
    return c


# WORST CASES

def margin(value, low=None, high=None):
    """Distance of value inside its limits, in the unit of the value; negative outside."""
    sides = []
    if low is not None:
        sides.append(value - low)
    if high is not None:
        sides.append(high - value)
    if not sides:
        raise MeasureError("a limit needs a bound")
    return min(sides)


def worst(values, low=None, high=None):
    """The value with the least margin to its limits."""
    values = list(values)
    if not values:
        raise MeasureError("no value to pick from")
    return min(values, key=lambda value: margin(value, low, high))
