"""Writes the datasheet's tables from one signoff build: every row at every corner, and the reference's spread.

python3 -m savro.datasheet DATASHEET_MD RUN_NAME BUILD_DIR [CONFIG ...]"""

import itertools
import re
import statistics
import sys
import tomllib
from pathlib import Path

from savro import results
from savro.measure import margin, worst

BEGIN = "<!-- datasheet: written by savro/datasheet.py -->"
END = "<!-- end of datasheet tables -->"
CONFIGS = ["savro", "comp", "replica"]


# POINTS OF A ROW

def benches(name):
    """Bench names of a configuration, and whether each has a post script."""
    config = tomllib.loads(Path(f"signoff/{name}.toml").read_text())
    return {bench["name"]: "post" in bench for bench in config.get("bench", [])}


def listed(value):
    return value if isinstance(value, list) else [value]


def points(spec, corners):
    """(corner, parameters) of every run a row names, in signoff's order."""
    at = spec.get("at", {})
    combinations = [dict(zip(at, chosen)) for chosen in itertools.product(*(listed(v) for v in at.values()))]
    for corner in spec.get("corners", corners):
        for parameters in combinations:
            yield corner, parameters


def run_name(corner, parameters):
    return "_".join([corner] + [f"{key}_{value}" for key, value in parameters.items()])


def where_text(corner, parameters):
    return " ".join([corner] + [f"{key}={value}" for key, value in parameters.items()])


def condition(parameters):
    words = []
    if "eco" in parameters:
        words.append("economy" if parameters["eco"] else "fast range")
    if "iload" in parameters:
        words.append(f"{parameters['iload'] * 1e6:g} µA")
    if "vdd" in parameters:
        words.append(f"VEX {parameters['vdd']:g} V")
    return ", ".join(words)


UNITS = {"us": "µs", "uA": "µA", "deg": "°"}


def unit_text(spec):
    unit = spec.get("unit", "")
    return UNITS.get(unit, unit)


def number(value, unit):
    text = f"{value:+.2f}" if unit == "%" else f"{value:.4g}"
    return f"{text} {unit}".strip()


def cause(problem):
    """A post's or the simulator's failure line without the program's prefixes."""
    for prefix in ["post regulate: ", "post relock: ", "post loadstep: ", "post shutdown: ",
                   "regulate: ", "relock: ", "loadstep: ", "doAnalyses: "]:
        if problem.startswith(prefix):
            problem = problem[len(prefix):]
    return tidy(problem)


def tidy(text):
    """Post notes read as clauses inside a table cell."""
    text = re.sub(r"^the window (.*)has not settled \((.*)\)$", r"window \1not settled: \2", text)
    return text.replace(" between its halves", " between halves")


# ROWS

class Point:
    def __init__(self, spec, corner, parameters, figure=None, run="", source="", note=""):
        self.spec, self.corner, self.parameters = spec, corner, parameters
        self.figure, self.run, self.source, self.note = figure, run, source, note

    def verdict(self):
        if self.figure is None:
            return "no figure"
        return "met" if margin(self.figure, self.spec.get("min"), self.spec.get("max")) >= 0 else "missed"


def row_points(spec, corners, spec_dir, has_post, judged):
    """Every point of one row with its figure. Figures that signoff judged (values.csv) are taken as they are;
    a row that signoff could not judge whole keeps none there, so its runs' own logs give theirs."""
    bench, figure_name = spec["figure"].split(".", 1)
    judged_here = {row["where"]: row for row in judged.get(spec["name"], [])}
    model = bench not in has_post
    for corner, parameters in points(spec, corners):
        if "samples" in spec:
            # signoff runs mismatch samples at typical alone, so other corners have none to show
            point = sampled_point(spec, corner, spec_dir / bench, figure_name, judged_here)
            if point is not None or corner == "typical":
                yield point or Point(spec, corner, {"sample": None}, run=f"{bench}/{corner}_sample_*",
                                     note="no sample gave a figure")
            continue
        name = run_name(corner, parameters)
        folder = spec_dir / bench / name
        run = f"{bench}/{name}"
        if model:
            yield Point(spec, corner, parameters, run=f"no bench {bench}", source="model")
            continue
        source = results.netlist(folder)
        if bench == "model":
            source = f"model, loop run {source}"
        notes = "; ".join(tidy(note) for note in results.run_notes(folder))
        row = judged_here.get(where_text(corner, parameters))
        if row is not None:
            yield Point(spec, corner, parameters, float(row["value"]), run, source, notes)
            continue
        figures, problem = results.run_figures(folder, has_post[bench])
        if figure_name in figures:
            yield Point(spec, corner, parameters, figures[figure_name], run, source, notes)
        else:
            yield Point(spec, corner, parameters, run=run, source=source, note=cause(problem))


def sampled_point(spec, corner, bench_dir, figure_name, judged_here):
    """One point for a row's mismatch samples: the worst sample, with the range of all of them."""
    figures = {}
    for where, row in judged_here.items():
        if where.startswith(f"{corner} sample "):
            figures[int(where.rsplit(" ", 1)[1])] = float(row["value"])
    if not figures:
        for folder in bench_dir.glob(f"{corner}_sample_*"):
            found, _ = results.run_figures(folder, False)
            if figure_name in found:
                figures[int(folder.name.rsplit("_", 1)[1])] = found[figure_name]
    if not figures:
        return None
    pick = worst(figures.values(), spec.get("min"), spec.get("max"))
    sample = next(key for key, value in figures.items() if value == pick)
    unit = unit_text(spec)
    note = (f"worst of {len(figures)} samples, {number(min(figures.values()), unit)} to "
            f"{number(max(figures.values()), unit)}")
    folder = bench_dir / f"{corner}_sample_{sample}"
    return Point(spec, corner, {"sample": sample}, pick, f"{bench_dir.name}/{folder.name}",
                 results.netlist(folder), note)


def run_cell(run):
    return run if run.startswith("no bench") else f"`{run}`"


def rows_table(name, build, reasons):
    spec_dir = Path(build) / "signoff" / name / "spec"
    lock = results.limits(name)
    corners = [corner["name"] for corner in lock["corner"]]
    has_post = benches(name)
    judged = results.values(spec_dir)
    _, items = results.statuses(spec_dir.parent / "report.json")

    lines = [f"signoff/{name}.toml",
             "",
             "| row | limit | corner | condition | figure | verdict | from | run |",
             "|---|---|---|---|---|---|---|---|"]
    open_rows = []
    for spec in results.config_rows(name):
        label = spec["name"] + (" (stretch)" if spec.get("stretch") else "")
        limit = f"{results.limit_text(spec)} {unit_text(spec)}".strip()
        row_open = False
        for point in row_points(spec, corners, spec_dir, has_post, judged):
            shown = number(point.figure, unit_text(spec)) if point.figure is not None else "none"
            if point.note:
                shown += f" ({point.note})"
            verdict = point.verdict()
            row_open |= verdict != "met"
            condition_text = condition(point.parameters) if "sample" not in point.parameters else "mismatch"
            lines.append(f"| {label} | {limit} | {point.corner} | {condition_text} | {shown} | {verdict} | "
                         f"{point.source} | {run_cell(point.run)} |")
        status = items.get(spec["name"], {}).get("status", "not run")
        if row_open and not spec.get("stretch") and status != "pass":
            open_rows.append(spec["name"])

    notes = ["", f"Rows of signoff/{name}.toml that are not met, with their reason from signoff/pending:", "",
             "| row | pending reason |", "|---|---|"]
    for row in open_rows:
        reason = reasons.get(f"{name}:spec:{row}", "no pending entry")
        notes.append(f"| {row} | {reason} |")
    return "\n".join(lines + (notes if open_rows else []))


# REFERENCE SPREAD

def reference_table(build):
    """R, C and 1/(R*C) of the in-deck reference copies at each corner, and over the mismatch samples."""
    spec_dir = Path(build) / "signoff" / "savro" / "spec"
    lines = ["| corner | R | C | 1/(R·C), fast range | against 16 MHz | run |", "|---|---|---|---|---|---|"]
    for corner in [c["name"] for c in results.limits("savro")["corner"]]:
        found = None
        for folder in sorted(spec_dir.glob(f"regulate/{corner}_*")):
            figures, _ = results.run_figures(folder, True)
            if "r_kohm" in figures and "c_ff" in figures:
                found = folder, figures
                break
        if found is None:
            lines.append(f"| {corner} | no figure | | | | |")
            continue
        folder, figures = found
        f_ref = 1 / (figures["r_kohm"] * 1e3 * figures["c_ff"] * 1e-15)
        lines.append(f"| {corner} | {figures['r_kohm']:.0f} kΩ | {figures['c_ff']:.2f} fF | "
                     f"{f_ref * 1e-6:.2f} MHz | {(f_ref / 16e6 - 1) * 100:+.1f} % | "
                     f"`{folder.parent.name}/{folder.name}` |")

    samples = []
    for folder in sorted(spec_dir.glob("balance/*_sample_*")):
        figures, _ = results.run_figures(folder, False)
        if "r_kohm" in figures and "c_ff" in figures:
            samples.append((figures["r_kohm"], figures["c_ff"]))
    if len(samples) < 2:
        return "\n".join(lines + ["", "The mismatch samples gave no reference figures."])

    r = [s[0] for s in samples]
    c = [s[1] for s in samples]
    f = [1e6 / (s[0] * s[1]) for s in samples]   # MHz from kOhm and fF
    spread = lambda x: (f"{statistics.mean(x):.4g} | {statistics.stdev(x) / statistics.mean(x) * 100:.2f} % | "
                        f"{(min(x) / statistics.mean(x) - 1) * 100:+.2f} to {(max(x) / statistics.mean(x) - 1) * 100:+.2f} %")
    lines += ["",
              f"Over the {len(samples)} mismatch samples of balance at typical:",
              "",
              "| quantity | mean | sigma | range about the mean |",
              "|---|---|---|---|",
              f"| R (kΩ) | {spread(r)} |",
              f"| C (fF) | {spread(c)} |",
              f"| 1/(R·C), fast range (MHz) | {spread(f)} |"]
    return "\n".join(lines)


def main(argv):
    if len(argv) < 4:
        print(__doc__, file=sys.stderr)
        return 2
    sheet, run, build = Path(argv[1]), argv[2], Path(argv[3])
    configs = argv[4:] or CONFIGS
    missing = [name for name in configs if not (build / "signoff" / name / "report.json").is_file()]
    if missing:
        print(f"datasheet: no report.json under {build}/signoff for {', '.join(missing)}", file=sys.stderr)
        return 1
    reasons = results.pending()
    intro = (f"Figures of `{run}`. A figure that signoff judged comes from its values.csv; a run in a row that "
             "signoff could not judge whole gives the figure it printed in its own log. \"from\" names what the "
             "run simulated.")
    body = "\n\n".join([intro]
                       + [rows_table(name, build, reasons) for name in configs]
                       + ["### Reference R·C", reference_table(build)])
    try:
        results.splice(sheet, BEGIN, END, body)
    except ValueError as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
