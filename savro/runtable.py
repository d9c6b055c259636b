"""Writes the run table of a signoff run: each simulation's length and CPU time, and their total.

python3 -m savro.runtable BUILD_SIGNOFF_DIR [CONFIG ...] prints a Markdown table. The CPU time is ngspice's
own "Total analysis time" of each run, so the kit's parse and the post scripts are not in it."""

import re
import sys
from pathlib import Path

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)
COMMAND = re.compile(r"^note: (\w+): Total analysis time \(seconds\) = ([0-9.eE+-]+)", re.M)


def length_us(folder):
    """Simulated length, from the last row of a waveform the deck wrote; None where it wrote none."""
    for waveform in sorted(folder.glob("*.txt")):
        lines = waveform.read_text().splitlines()
        if len(lines) > 1:
            return float(lines[-1].split()[0]) * 1e6
    return None


def runs(signoff_dir, configs):
    for config in configs:
        for log in sorted((Path(signoff_dir) / config / "spec").glob("*/*/run.log")):
            times = [float(value) for value in ANALYSIS.findall(log.read_text())]
            if not times:
                raise SystemExit(f"runtable: {log}: no analysis time, the run did not finish")
            yield config, log.parent.parent.name, log.parent.name, length_us(log.parent), sum(times)
        # a command bench runs several decks and logs each one's analysis time
        for log in sorted((Path(signoff_dir) / config / "spec").glob("*/*/command.log")):
            times = COMMAND.findall(log.read_text())
            if not times:
                raise SystemExit(f"runtable: {log}: no analysis time, the command ran no deck")
            for deck, seconds in times:
                yield config, log.parent.parent.name, f"{log.parent.name} {deck}", None, float(seconds)


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    rows = list(runs(argv[1], argv[2:]))
    if not rows:
        print(f"runtable: no runs under {argv[1]}", file=sys.stderr)
        return 1
    print("| configuration | bench | run | length | CPU |")
    print("|---|---|---|---|---|")
    for config, bench, run, length, cpu in rows:
        shown = "" if length is None else f"{length:.1f} µs"
        print(f"| {config} | {bench} | {run} | {shown} | {cpu:.0f} s |")
    print(f"| total | | {len(rows)} runs | | {sum(row[4] for row in rows):.0f} s |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
