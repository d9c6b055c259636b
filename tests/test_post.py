import numpy as np
import pytest

from savro import measure as m
from savro import post

R_REF, C_REF = 1.25e6, 50e-15     # 1/(R*C) = 16 MHz


def powerup_file(folder, f_replica, stop, vdd_end=0.4, race_level=0.55):
    """A powerup.txt in wrdata's layout: the reference copies as the deck drives them, a replica square at
    f_replica(t) on a rail at 0.4 V that moves to vdd_end over the last microsecond."""
    t = np.arange(0, stop, 2e-9)
    phase = np.concatenate([[0], np.cumsum(f_replica(t[:-1]) * np.diff(t))])
    vdd = 0.4 + (vdd_end - 0.4) * np.clip((t - (stop - 1e-6)) / 1e-6, 0, 1)
    ramp = np.clip((t - 0.2e-6) / 0.6e-6, 0, 1)
    columns = {
        "time": t, "v(vdd)": vdd, "v(xdut.rclk)": vdd * (np.mod(phase + 0.25, 1) < 0.5),
        "v(xdut.vclk)": np.zeros_like(t), "v(xdut.vp)": np.full_like(t, 1.8), "i(vvex)": np.full_like(t, -40e-6),
        "i(vload)": np.full_like(t, 100e-6), "v(rref)": np.full_like(t, 1.2), "i(vrref)": np.full_like(t, -1.2 / R_REF),
        "v(cref)": ramp, "i(vcref)": -C_REF * np.gradient(ramp, t), "race_level": np.full_like(t, race_level),
    }
    body = "\n".join(" ".join(f"{x: .10e}" for x in row) for row in np.column_stack(list(columns.values())))
    (folder / "powerup.txt").write_text(" ".join(columns) + "\n" + body + "\n")


def test_a_settled_lock_reads_its_error(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.1")
    powerup_file(tmp_path, lambda t: np.full_like(t, 16.8e6), 20e-6)
    figures = post.powerup(tmp_path)
    assert figures["raced"] == 0
    assert figures["lock_err_pct"] == pytest.approx(5.0, abs=0.2)
    assert figures["fref_mhz"] == pytest.approx(16.0, rel=0.01)


def test_a_race_stop_reads_the_last_microsecond(tmp_path):
    # the replica runs at f_ref until 1.5 us and at four times it after, as the rail ends above the race level
    powerup_file(tmp_path, lambda t: np.where(t < 1.5e-6, 16e6, 64e6), 2.5e-6, vdd_end=0.6)
    figures = post.powerup(tmp_path)
    assert figures["raced"] == 1
    assert figures["lock_err_pct"] == pytest.approx(300, abs=5)


def test_a_drifting_window_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.1")
    powerup_file(tmp_path, lambda t: 16e6 * (1 + 0.02 * t / 1e-6), 20e-6)
    with pytest.raises(m.MeasureError):
        post.powerup(tmp_path)


def test_a_missing_column_fails(tmp_path):
    powerup_file(tmp_path, lambda t: np.full_like(t, 16e6), 20e-6)
    text = (tmp_path / "powerup.txt").read_text().replace("race_level", "race")
    (tmp_path / "powerup.txt").write_text(text)
    with pytest.raises(m.MeasureError):
        post.powerup(tmp_path)
