from pathlib import Path

import numpy as np
import pytest

from savro import jitter as j
from savro.measure import MeasureError

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.geomspace(1e3, 1e6, 31)


# INTEGRATION

def test_white_density_over_known_bandwidth():
    density = np.full(FREQUENCY.size, 2e-13)
    assert j.band(FREQUENCY, density, 70e3) == pytest.approx(2e-13 * np.sqrt(70e3), rel=1e-6)


def test_twice_the_bandwidth_gives_root_two():
    density = np.full(FREQUENCY.size, 1e-13)
    ratio = j.band(FREQUENCY, density, 140e3) / j.band(FREQUENCY, density, 70e3)
    assert ratio == pytest.approx(np.sqrt(2), rel=1e-6)


def test_twice_the_density_gives_twice_the_rms():
    low = j.band(FREQUENCY, np.full(FREQUENCY.size, 1e-13), 70e3)
    high = j.band(FREQUENCY, np.full(FREQUENCY.size, 2e-13), 70e3)
    assert high / low == pytest.approx(2, rel=1e-6)


def test_sloped_density_integrates_exactly():
    # S^2 = a/f above 1 kHz and a/1 kHz below: a * (1 + ln(B/1 kHz))
    a = 1e-22
    density = np.sqrt(a / FREQUENCY)
    expected = np.sqrt(a * (1 + np.log(100e3 / 1e3)))
    assert j.band(FREQUENCY, density, 100e3) == pytest.approx(expected, rel=1e-4)


def test_bandwidth_outside_the_data_fails():
    with pytest.raises(MeasureError):
        j.band(FREQUENCY, np.full(FREQUENCY.size, 1e-13), 2e6)


# EQUATIONS

def test_sc_noise_is_that_of_its_equivalent_resistor():
    # 4 MHz and 200 fF make 1.25 Mohm; 4kT/R at 300 K is (115.1 fA)^2 a Hz
    assert j.sc_density(4e6, 200e-15, 300.0) == pytest.approx(1.1512e-13, rel=1e-4)


def test_gain_and_jitter_by_hand():
    # 0.1 pA/sqrt(Hz) over 70 kHz is 26.46 pA; K_c = 0.6 uA/(4 * 16 MHz) = 9.375 fA/Hz
    i_rms, relative, jitter = j.estimate(FREQUENCY, np.full(FREQUENCY.size, 1e-13), np.zeros(FREQUENCY.size),
                                         0.6e-6, 16e6, 50e-15)
    assert i_rms == pytest.approx(26.458e-12, rel=1e-4)
    assert relative == pytest.approx(176.38e-6, rel=1e-4)
    assert jitter == pytest.approx(11.024e-12, rel=1e-4)


def test_sc_noise_adds_in_power():
    comparator = np.full(FREQUENCY.size, 1e-13)
    path = np.full(FREQUENCY.size, 0.25)
    sc = j.sc_density(4e6, 200e-15, 300.0) * 0.25
    i_rms, _, _ = j.estimate(FREQUENCY, comparator, path, 0.6e-6, 16e6, 50e-15, temperature=300.0)
    assert i_rms == pytest.approx(np.sqrt((1e-26 + sc ** 2) * 70e3), rel=1e-5)


# READING A RUN

def test_case_folder_gives_its_figures_and_shares():
    result = j.figures(CASES / "comp_noise")
    assert result["f_bal_mhz"] == pytest.approx(16, rel=1e-6)
    assert result["sigma_f_ppm_estimate"] == pytest.approx(176.38, rel=1e-4)
    assert result["period_jitter_ps_estimate"] == pytest.approx(11.024, rel=1e-4)
    assert result["share_pct_r_string"] == pytest.approx(36, rel=1e-6)
    assert result["share_pct_rz"] == pytest.approx(64, rel=1e-6)


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        j.figures(tmp_path)


def test_garbled_noise_file_fails():
    with pytest.raises(MeasureError):
        j.figures(CASES / "comp_noise_garbled")


def test_missing_printed_value_fails(tmp_path):
    for name in ("comp_noise.raw", "comp_noise_sc.txt", "cells.spice"):
        (tmp_path / name).write_text((CASES / "comp_noise" / name).read_text())
    (tmp_path / "run.log").write_text("i_r_ua = 6.0e-01\ndv_v = 7.5e-01\n")
    with pytest.raises(MeasureError):
        j.figures(tmp_path)
