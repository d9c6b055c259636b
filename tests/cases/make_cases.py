"""Writes the waveform cases of tests/cases in ngspice's wrdata layout.

Run from the project root: python3 tests/cases/make_cases.py. The files it writes are committed."""

from pathlib import Path

import numpy as np

HERE = Path(__file__).parent


def write(name, columns):
    names = list(columns)
    rows = np.column_stack([columns[n] for n in names])
    body = "\n".join(" ".join(f"{x: .8e}" for x in row) for row in rows)
    (HERE / name).write_text(" ".join(names) + "\n" + body + "\n")


def square(t, phase_cycles, high=1.0):
    """A square wave with 0.5 ns edges whose phase (in cycles) is given at every sample."""
    fraction = np.mod(phase_cycles, 1.0)
    return high * (fraction < 0.5)


def frequency_case():
    # 1 MHz and 2 MHz squares, 5 ns steps over 10 us
    t = np.arange(0, 10e-6, 5e-9)
    write("square_1mhz.txt", {"time": t, "v(a)": square(t, 1e6 * t)})
    write("square_2mhz.txt", {"time": t, "v(a)": square(t, 2e6 * t)})


def settling_case(name, f_target, f_of_t, stop, clock_hz):
    """A ring clock whose frequency follows f_of_t, and a converter clock at clock_hz."""
    t = np.arange(0, stop, 2.5e-9)
    phase = np.concatenate([[0], np.cumsum(f_of_t(t[:-1]) * np.diff(t))])
    write(name, {"time": t, "v(ring)": square(t, phase + 0.25), "v(clock)": square(t, clock_hz * t + 0.25)})


EVENT = 1e-6
RING = 4e6
CLOCK = 8e6


def exponential_cases():
    # 40% fast at the event, decaying with a 3 us time constant
    excess, tau = 0.4, 3e-6
    f_exp = lambda t: RING * (1 + excess * np.exp(-np.clip(t - EVENT, 0, None) / tau))
    settling_case("exponential.txt", RING, f_exp, 16e-6, CLOCK)

    # from standstill through the band within 1 us, up to 30% fast, back with a 4 us time constant
    rise, fall = 0.2e-6, 4e-6
    def f_over(t):
        s = np.clip(t - EVENT, 0, None)
        return RING * (1 - np.exp(-s / rise)) * (1 + 0.3 * np.exp(-s / fall))
    settling_case("overshoot.txt", RING, f_over, 20e-6, CLOCK)


def power_case():
    # 0.4 V at 100 uA out, 3.1 V at 25 uA in; the supply's branch current is negative while it delivers
    t = np.linspace(0, 10e-6, 101)
    write("power.txt", {"time": t, "v(vdd)": np.full_like(t, 0.4), "i(vload)": np.full_like(t, 100e-6),
                        "v(vex)": np.full_like(t, 3.1), "i(vvex)": np.full_like(t, -25e-6)})


if __name__ == "__main__":
    frequency_case()
    exponential_cases()
    power_case()
