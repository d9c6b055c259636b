"""Writes the README's results table from a signoff run's values and report.

python3 -m savro.results REPORT_JSON README_MD [RUN_NAME]"""

import csv
import json
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

from savro.measure import worst

BEGIN = "<!-- results: written by savro/results.py -->"
END = "<!-- end of results -->"
LIMITS = Path("signoff/savro.limits.toml")


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f">= {low:g}" if low is not None else f"<= {high:g}"


def table(report_path, run_name):
    report_path = Path(report_path)
    report = json.loads(report_path.read_text())
    specs = tomllib.loads(LIMITS.read_text())["spec"]
    status = {item["name"]: item["status"] for item in report["checks"]["spec"]["items"]}

    values = defaultdict(list)
    with open(report_path.parent / "spec" / "values.csv") as handle:
        for row in csv.DictReader(handle):
            values[row["row"]].append(row)

    lines = [
        f"Figures of `{run_name}` ({report['verdict'] if 'verdict' in report else 'no verdict'}). "
        "Worst means least margin over every corner, range, load and sample that the row names.",
        "",
        "| row | limit | worst | unit | where | from | status |",
        "|---|---|---|---|---|---|---|",
    ]
    for spec in specs:
        rows = values.get(spec["name"], [])
        numbers = [float(r["value"]) for r in rows]
        if numbers:
            pick = worst(numbers, spec.get("min"), spec.get("max"))
            where = next(r for r in rows if float(r["value"]) == pick)
            worst_text, where_text, source = f"{pick:.4g}", where["where"], where["netlist"]
        else:
            worst_text, where_text, source = "not measured", "", ""
        state = status.get(spec["name"], "not run")
        if spec.get("stretch"):
            state += " (stretch)"
        lines.append(f"| {spec['name']} | {limit_text(spec)} | {worst_text} | {spec.get('unit', '')} | "
                     f"{where_text} | {source} | {state} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    run_name = argv[3] if len(argv) == 4 else "signoff run signoff/savro.toml"
    readme = Path(argv[2])
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        print(f"{readme}: no results markers", file=sys.stderr)
        return 1
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(head + BEGIN + "\n" + table(argv[1], run_name) + "\n" + END + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
