"""Writes the README's results tables from signoff runs' values and reports, one table a configuration.

python3 -m savro.results README_MD RUN_NAME REPORT_JSON [REPORT_JSON ...]"""

import csv
import json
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


def table(report_path):
    report_path = Path(report_path)
    report = json.loads(report_path.read_text())
    name = report_path.parent.name
    specs = tomllib.loads(Path(f"signoff/{name}.limits.toml").read_text())["spec"]
    status = {item["name"]: item["status"] for item in report["checks"]["spec"]["items"]}

    values = defaultdict(list)
    with open(report_path.parent / "spec" / "values.csv") as handle:
        for row in csv.DictReader(handle):
            values[row["row"]].append(row)

    lines = [
        f"signoff/{name}.toml: {report['verdict'] if 'verdict' in report else 'no verdict'}",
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
    if len(argv) < 4:
        print(__doc__, file=sys.stderr)
        return 2
    readme, run_name = Path(argv[1]), argv[2]
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        print(f"{readme}: no results markers", file=sys.stderr)
        return 1
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    intro = (f"Figures of `{run_name}`. Worst means least margin over every corner, range, load and sample "
             "that the row names.")
    tables = "\n\n".join(table(path) for path in argv[3:])
    readme.write_text(head + BEGIN + "\n" + intro + "\n\n" + tables + "\n" + END + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
