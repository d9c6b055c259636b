"""Writes the README's results tables from signoff runs' values and reports, one table a configuration.

python3 -m savro.results README_MD RUN_NAME REPORT_JSON [REPORT_JSON ...]"""

import csv
import json
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

from savro.measure import worst

BEGIN = "<!-- results: written by savro/results.py -->"
END = "<!-- end of results -->"


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f">= {low:g}" if low is not None else f"<= {high:g}"


# SIGNOFF RUN FILES

def limits(name):
    """The locked limits file of configuration `name`: its corners and rows."""
    return tomllib.loads(Path(f"signoff/{name}.limits.toml").read_text())


def config_rows(name):
    """The rows that configuration `name` judges: the locked limits' rows, then the project's own."""
    own = tomllib.loads(Path(f"signoff/{name}.toml").read_text()).get("spec", [])
    return limits(name)["spec"] + own


def statuses(report_path):
    report = json.loads(Path(report_path).read_text())
    return report, {item["name"]: item for item in report["checks"]["spec"]["items"]}


def values(spec_dir):
    """Rows of values.csv by row name; each row's figures as signoff judged them."""
    found = defaultdict(list)
    with open(Path(spec_dir) / "values.csv") as handle:
        for row in csv.DictReader(handle):
            found[row["row"]].append(row)
    return found


def pending(path="signoff/pending"):
    """Pending keys and their reasons."""
    reasons = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            reasons[key] = reason.strip()
    return reasons


FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
# failure lines, the most telling first: ngspice's closing "Error: ..." only follows a stop
PROBLEMS = [re.compile(r"[Tt]imestep too small"), re.compile(r"^post \w+: "), re.compile(r"[Ee]rror")]


def log_figures(path):
    """`name = number` lines of a run's log, and the line that best reports a failure."""
    figures, problems = {}, {}
    path = Path(path)
    if not path.is_file():
        return figures, None
    for line in path.read_text(errors="replace").splitlines():
        line = line.strip()
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
            continue
        for rank, pattern in enumerate(PROBLEMS):
            if pattern.search(line):
                problems.setdefault(rank, line)
                break
    return figures, problems[min(problems)] if problems else None


def run_figures(folder, has_post):
    """Figures that one run printed, and why a missing one is missing.

    A bench with a post script prints its figures from the post (post.log); a plain deck prints them from
    ngspice (run.log). A post that failed printed none."""
    folder = Path(folder)
    if not folder.is_dir():
        return {}, "not run"
    run, run_problem = log_figures(folder / "run.log")
    if not has_post:
        return run, run_problem or "no figure printed"
    if not (folder / "post.log").is_file():
        return {}, run_problem or "no post.log: the simulation did not finish"
    post, post_problem = log_figures(folder / "post.log")
    return post, post_problem or run_problem or "no figure printed"


def run_notes(folder):
    """Notes a run's post printed beside its figures (a window that has not settled, say)."""
    post = Path(folder) / "post.log"
    if not post.is_file():
        return []
    return [line[len("note: "):] for line in post.read_text(errors="replace").splitlines()
            if line.startswith("note: ")]


def netlist(folder):
    """What a run simulated: the drawn cells that its netlist holds extracted, or the schematic."""
    cells_file = Path(folder) / "cells.spice"
    if not cells_file.is_file():
        return "schematic"
    drawn = re.findall(r"^\* (\w+), extracted by", cells_file.read_text(), re.M)
    if not drawn:
        return "schematic"
    return "extracted " + " and ".join(sorted(set(drawn)))


def table(report_path):
    report_path = Path(report_path)
    name = report_path.parent.name
    report, items = statuses(report_path)
    specs = config_rows(name)
    status = {key: item["status"] for key, item in items.items()}
    values_by_row = values(report_path.parent / "spec")

    lines = [
        f"signoff/{name}.toml: {report['verdict'] if 'verdict' in report else 'no verdict'}",
        "",
        "| row | limit | worst | unit | where | from | status |",
        "|---|---|---|---|---|---|---|",
    ]
    for spec in specs:
        rows = values_by_row.get(spec["name"], [])
        numbers = [float(r["value"]) for r in rows]
        if numbers:
            pick = worst(numbers, spec.get("min"), spec.get("max"))
            where = next(r for r in rows if float(r["value"]) == pick)
            worst_text, where_text, source = f"{pick:.4g}", where["where"], where["netlist"]
            bench = spec["figure"].split(".")[0]
            folder = report_path.parent / "spec" / bench / where["where"].replace(" ", "_").replace("=", "_")
            if folder.is_dir():
                source = netlist(folder)
            if bench == "model":
                source = f"model, loop run {source}"
        else:
            worst_text, where_text, source = "not measured", "", ""
        state = status.get(spec["name"], "not run")
        if spec.get("stretch"):
            state += " (stretch)"
        lines.append(f"| {spec['name']} | {limit_text(spec)} | {worst_text} | {spec.get('unit', '')} | "
                     f"{where_text} | {source} | {state} |")
    return "\n".join(lines)


def splice(path, begin, end, body):
    """Replaces what stands between the markers begin and end in a file."""
    path = Path(path)
    text = path.read_text()
    if begin not in text or end not in text:
        raise ValueError(f"{path}: no markers {begin} and {end}")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    path.write_text(head + begin + "\n" + body + "\n" + end + tail)


def main(argv):
    if len(argv) < 4:
        print(__doc__, file=sys.stderr)
        return 2
    readme, run_name = Path(argv[1]), argv[2]
    intro = (f"Figures of `{run_name}`. Worst means least margin over every corner, range, load and sample "
             "that the row names.")
    tables = "\n\n".join(table(path) for path in argv[3:])
    try:
        splice(readme, BEGIN, END, intro + "\n\n" + tables)
    except ValueError as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
