import numpy as np
import pytest

from savro import measure as m
from savro import post

VEX = 3.1
GATES = [1.2, 1.0, 0.9, 0.8, 0.7, 0.6, 0.5, 0.4]
STEP = 20e-6
F_START, I_MAX = 0.4e6, 10e-6
COLUMNS = ["v(vclk)", "v(vp)", "v(vps)", "v(en_i)", "i(vvexa)", "i(vvexb)", "i(vvexc)",
           "i(vdda)", "i(vddb)", "i(vddc)"]


def rate(gate):
    return 0.45e6 * np.exp((gate - 1.0) / 0.14) if gate >= 0.75 else 0.0


def write_case(folder, scale=1.0, sign=1.0, lag=0.0, skip=None):
    """A staircase up and down with the VCO's rate and the bleed law known; en_i low inside the far step."""
    sweep = GATES + GATES[-2::-1]
    lengths = [3 * STEP if k == len(GATES) - 1 else STEP for k in range(len(sweep))]
    starts = np.concatenate([[1e-6], 1e-6 + np.cumsum(lengths)])
    t = np.arange(0, starts[-1], 10e-9)
    index = np.clip(np.searchsorted(starts, t, side="right") - 1, 0, len(sweep) - 1)
    gate = np.array(sweep)[index]
    f = np.array([rate(g) for g in gate]) * scale
    phase = np.cumsum(f) * 10e-9
    clock = np.where((phase % 1.0) < 0.5, VEX, 0.0)
    current = np.clip(I_MAX * (1 - np.array([rate(g) for g in gate]) / F_START), 0, None)
    down = t > starts[len(GATES)]
    current = current + np.where(down & (gate == 0.8), lag, 0.0)
    far = starts[len(GATES) - 1]
    off = (t > far + STEP) & (t < far + 2 * STEP)
    enable = np.where((t < 1e-6) | off, 0.0, VEX)
    current = np.where(off, 0.0, current)
    bias = np.where(off, 2e-9, 100e-9)
    data = {"v(vclk)": clock, "v(vp)": VEX - gate, "v(vps)": VEX - gate, "v(en_i)": enable}
    for h in "abc":
        data[f"i(vvex{h})"] = -bias
        data[f"i(vdd{h})"] = -sign * current
    names = [c for c in COLUMNS if c != skip]
    lines = [" ".join(["time", *names])]
    lines += [" ".join(f"{x:.9e}" for x in [t[k], *(data[c][k] for c in names)]) for k in range(len(t))]
    (folder / "bleed_vp.txt").write_text("\n".join(lines) + "\n")


@pytest.fixture(autouse=True)
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VEX))


def test_known_bleed_law(tmp_path):
    write_case(tmp_path)
    figures = post.bleed(tmp_path)
    assert figures["fstartb_khz"] == pytest.approx(400, rel=0.02)
    assert figures["imaxb_ua"] == pytest.approx(10, rel=0.01)
    assert figures["ib_above_fstartb_na"] < 1
    assert figures["hysteresisb_na"] < 1
    assert figures["fall_upb_na"] < 1
    assert figures["ivex_bias_max_na"] == pytest.approx(100, rel=0.01)
    assert figures["ioff_vex_na"] == pytest.approx(2, rel=0.01)
    assert figures["ioff_vdd_na"] == pytest.approx(0, abs=0.01)
    assert figures["step03_f_khz"] == pytest.approx(rate(0.8) * 1e-3, rel=0.02)


def test_twice_the_rate_doubles_f_start(tmp_path):
    write_case(tmp_path, scale=2.0)
    figures = post.bleed(tmp_path)
    assert figures["step03_f_khz"] == pytest.approx(2 * rate(0.8) * 1e-3, rel=0.02)
    assert figures["fstartb_khz"] == pytest.approx(800, rel=0.02)


def test_hysteresis_is_caught(tmp_path):
    write_case(tmp_path, lag=300e-9)
    assert post.bleed(tmp_path)["hysteresisb_na"] == pytest.approx(300, rel=0.02)


def test_swapped_current_sign_fails(tmp_path):
    write_case(tmp_path, sign=-1.0)
    with pytest.raises(m.MeasureError):
        post.bleed(tmp_path)


def test_missing_column_fails(tmp_path):
    write_case(tmp_path, skip="v(vps)")
    with pytest.raises(m.MeasureError):
        post.bleed(tmp_path)
