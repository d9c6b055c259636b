from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from savro import measure as m

CASES = Path(__file__).parent / "cases"


def edges_of(name, column):
    w = m.read_wrdata(CASES / name, [column])
    return m.rising_edges(w["time"], w[column], 0.5)


# FREQUENCY

def test_frequency_of_known_squares():
    f1 = m.frequency(edges_of("square_1mhz.txt", "v(a)"), 0, 10e-6)
    f2 = m.frequency(edges_of("square_2mhz.txt", "v(a)"), 0, 10e-6)
    assert f1 == pytest.approx(1e6, rel=1e-3)
    assert f2 == pytest.approx(2e6, rel=1e-3)


def test_frequency_needs_whole_cycles():
    with pytest.raises(m.MeasureError):
        m.frequency(edges_of("square_1mhz.txt", "v(a)"), 0, 1.2e-6)


def test_rising_edges_ignore_falling_ones():
    t = np.array([0, 1, 2, 3, 4, 5.0])
    v = np.array([0, 1, 1, 0, 0, 1.0])
    assert m.rising_edges(t, v, 0.5) == pytest.approx([0.5, 4.5])


# SETTLING

EVENT, RING, CLOCK, CYCLES = 1e-6, 4e6, 8e6, 4


def settle(name):
    w = m.read_wrdata(CASES / name, ["v(ring)", "v(clock)"])
    ring = m.rising_edges(w["time"], w["v(ring)"], 0.5)
    clock = m.rising_edges(w["time"], w["v(clock)"], 0.5)
    ends, averages = m.averaged_frequency(ring, clock, CYCLES)
    return m.settle_time(ends, averages, RING, 0.05, EVENT)


def averaged_excess_settle(excess, tau, width, band=0.05):
    """When the excess A*exp(-s/tau), averaged over the last `width`, falls to the band."""
    return tau * np.log(excess * tau * (np.exp(width / tau) - 1) / (band * width))


def test_wake_time_recovers_the_time_constant():
    width = CYCLES / CLOCK
    found = settle("exponential.txt")
    tau = brentq(lambda tau: averaged_excess_settle(0.4, tau, width) - found, 0.3e-6, 30e-6)
    assert tau == pytest.approx(3e-6, rel=0.05)


def test_wake_time_is_the_last_exit_not_the_first_entry():
    # the ring passes through the band within 1 us on its way up to +30%, and comes back at 4 us * ln 6
    found = settle("overshoot.txt")
    width = CYCLES / CLOCK
    assert found == pytest.approx(averaged_excess_settle(0.3, 4e-6, width), abs=0.3e-6)
    assert found > 5e-6


def test_wake_time_fails_when_never_settled():
    ends = np.linspace(1e-6, 10e-6, 10)
    with pytest.raises(m.MeasureError):
        m.settle_time(ends, np.full(10, 1.2e6), 1e6, 0.05, 0)


def test_band_entry_time():
    t = np.linspace(0, 10, 101)
    y = np.exp(-t)
    assert m.band_entry_time(t, y, 0.0, 0.05, 0) == pytest.approx(3.0, abs=0.11)


# SETTLED WINDOW

def chirp(t, f_start, f_stop, level_start, level_stop):
    """Edges of a ring whose frequency ramps linearly across t, and a level that ramps beside it."""
    span = t[-1] - t[0]
    phase = f_start * t + (f_stop - f_start) * t ** 2 / (2 * span)
    level = level_start + (level_stop - level_start) * t / span
    return m.rising_edges(t, np.mod(phase, 1.0) < 0.5, 0.5), level


T = np.linspace(0, 10e-6, 200001)


def test_a_steady_window_has_settled():
    edges, level = chirp(T, 4e6, 4e6, 0.4, 0.4)
    f_change, v_change, ok = m.settled(T, level, edges, 0, 10e-6, 0.02, 0.005)
    assert ok
    assert f_change == pytest.approx(0, abs=0.005)


def test_a_drifting_frequency_has_not_settled():
    # 4 to 4.4 MHz: the halves average 4.1 and 4.3 MHz, 4.9 % apart
    edges, level = chirp(T, 4e6, 4.4e6, 0.4, 0.4)
    f_change, v_change, ok = m.settled(T, level, edges, 0, 10e-6, 0.02, 0.005)
    assert not ok
    assert f_change == pytest.approx(4.3 / 4.1 - 1, abs=0.005)


def test_a_drifting_level_has_not_settled():
    # 0.40 to 0.42 V: the halves' means lie 10 mV apart, and the sign says which way it went
    edges, level = chirp(T, 4e6, 4e6, 0.40, 0.42)
    f_change, v_change, ok = m.settled(T, level, edges, 0, 10e-6, 0.02, 0.005)
    assert not ok
    assert v_change == pytest.approx(0.010, abs=1e-4)
    f_change, v_change, ok = m.settled(T, level[::-1], edges, 0, 10e-6, 0.02, 0.005)
    assert v_change == pytest.approx(-0.010, abs=1e-4)


# POWER

def power():
    return m.read_wrdata(CASES / "power.txt", ["v(vdd)", "i(vload)", "v(vex)", "i(vvex)"])


def test_efficiency_of_a_known_case():
    w = power()
    eta = m.efficiency(w["time"], w["v(vdd)"], w["i(vload)"], w["v(vex)"], w["i(vvex)"], 0, 10e-6)
    assert eta == pytest.approx(0.4 * 100 / (3.1 * 25), rel=1e-6)


def test_efficiency_catches_a_swapped_supply_sign():
    w = power()
    with pytest.raises(m.MeasureError):
        m.efficiency(w["time"], w["v(vdd)"], w["i(vload)"], w["v(vex)"], -w["i(vvex)"], 0, 10e-6)


def test_efficiency_catches_a_swapped_load_sign():
    w = power()
    with pytest.raises(m.MeasureError):
        m.efficiency(w["time"], w["v(vdd)"], -w["i(vload)"], w["v(vex)"], w["i(vvex)"], 0, 10e-6)


# REFERENCE DEVICES

def test_resistance_and_capacitance():
    t = np.linspace(0, 1e-6, 1001)
    assert m.resistance(t, np.full_like(t, 1.2), np.full_like(t, -1e-6), 0, 1e-6) == pytest.approx(1.2e6)
    ramp = t * 1e6
    assert m.capacitance(t, ramp, np.full_like(t, -50e-15 * 1e6), 0, 1e-6) == pytest.approx(50e-15)


# WORST CASES

@pytest.mark.parametrize("values", [[-4.0, 2.5], [2.5, -4.0]])
def test_worst_of_a_two_sided_limit(values):
    assert m.worst(values, -6, 6) == -4.0


@pytest.mark.parametrize("values", [[31.0, 45.0], [45.0, 31.0]])
def test_worst_of_a_minimum(values):
    assert m.worst(values, low=30) == 31.0


@pytest.mark.parametrize("values", [[20.0, 55.0], [55.0, 20.0]])
def test_worst_of_a_maximum(values):
    assert m.worst(values, high=60) == 55.0


# DAMAGED INPUT

@pytest.mark.parametrize("name", ["garbled.txt", "short_row.txt", "backwards.txt", "absent.txt"])
def test_damaged_waveforms_fail(name):
    with pytest.raises(m.MeasureError):
        m.read_wrdata(CASES / name, ["v(a)"])


def test_missing_column_fails():
    with pytest.raises(m.MeasureError):
        m.read_wrdata(CASES / "square_1mhz.txt", ["v(b)"])
