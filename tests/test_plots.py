import shutil
from pathlib import Path

from savro import plots, post

CASES = Path(__file__).parent / "cases"


def spec(build):
    return build / "signoff" / "savro" / "spec"


def garbled_wake(build):
    folder = spec(build) / "regulate" / "typical_eco_0_iload_0.0001"
    folder.mkdir(parents=True)
    header = " ".join(["time", *post.LOOP_NODES])
    rows = [" ".join(["0.0"] * (len(post.LOOP_NODES) + 1)),
            " ".join(["1.0e-9"] + ["O.5"] * len(post.LOOP_NODES)),
            " ".join(["2.0e-9"] + ["1.0"] * len(post.LOOP_NODES))]
    (folder / "regulate.txt").write_text("\n".join([header, *rows]) + "\n")


def test_model_plot_from_a_made_up_case(tmp_path):
    build = tmp_path / "build"
    (spec(build) / "model" / "typical").mkdir(parents=True)
    shutil.copy(CASES / "model_typical.json", spec(build) / "model" / "typical" / "model.json")
    written = plots.plot_model(build, tmp_path, "test", "vco", "model_vco.png", "VP (V)")
    assert written.is_file() and written.stat().st_size > 1000


def test_missing_model_file_skips_that_plot(tmp_path, capsys):
    (spec(tmp_path / "build")).mkdir(parents=True)
    assert plots.main(["plots", str(tmp_path / "build"), str(tmp_path / "out")]) == 0
    printed = capsys.readouterr().out
    assert "skipped model_ring.png" in printed and "skipped model_vco.png" in printed
    assert (tmp_path / "out" / "vdd_load.png").is_file()


def test_garbled_model_file_fails(tmp_path):
    build = tmp_path / "build"
    (spec(build) / "model" / "slow").mkdir(parents=True)
    (spec(build) / "model" / "slow" / "model.json").write_text('{"corner": "slow", "ring": {"vdd_v": [0.3]}}')
    assert plots.main(["plots", str(build), str(tmp_path / "out")]) == 1


def test_garbled_waveform_fails(tmp_path, capsys):
    build = tmp_path / "build"
    garbled_wake(build)
    assert plots.main(["plots", str(build), str(tmp_path / "out")]) == 1
    assert "not a number" in capsys.readouterr().err


def test_missing_waveform_fails(tmp_path):
    build = tmp_path / "build"
    (spec(build) / "regulate" / "typical_eco_1_iload_0.0001").mkdir(parents=True)
    assert plots.main(["plots", str(build), str(tmp_path / "out")]) == 1
