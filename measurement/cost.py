# =============================================================================
# cost.py  Time of each bench over its corners, from a run's folders
# =============================================================================
"""Each run of a bench is one single-threaded ngspice (or command) in a folder of its own,
spec/BENCH/CORNER or spec/BENCH/CORNER_sample_N, under a signoff output folder. Its time is
taken from the folder's files: from the deck or header written first to the last file
written. Samples count towards their corner.
"""

import argparse
import sys
from pathlib import Path

from . import MeasurementError

FIRST = ("run.sp", "header.spice")


def run_seconds(folder):
    files = [path for path in folder.iterdir() if path.is_file()]
    starts = [folder / name for name in FIRST if (folder / name).is_file()]
    if not starts or not files:
        raise MeasurementError(f"{folder}: no deck or header, not a run folder")
    start = min(path.stat().st_mtime for path in starts)
    return max(path.stat().st_mtime for path in files) - start


def bench_seconds(spec):
    """{bench: {corner: seconds}} over every run folder under spec/"""
    if not spec.is_dir():
        raise MeasurementError(f"{spec}: no such folder")
    table = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            corner = run.name.split("_sample_")[0]
            row = table.setdefault(bench.name, {})
            row[corner] = row.get(corner, 0.0) + run_seconds(run)
    if not table:
        raise MeasurementError(f"{spec}: no bench folders")
    return table


def markdown(table):
    corners = sorted({corner for row in table.values() for corner in row})
    lines = ["| bench | " + " | ".join(corners) + " | total |",
             "|---|" + "---|" * (len(corners) + 1)]
    for bench, row in table.items():
        cells = [f"{row[c]:.0f}" if c in row else "" for c in corners]
        lines.append(f"| {bench} | " + " | ".join(cells) + f" | {sum(row.values()):.0f} |")
    total = sum(sum(row.values()) for row in table.values())
    lines.append("| all | " + " | ".join("" for _ in corners) + f" | {total:.0f} |")
    return "\n".join(lines)


def main(argv=None):
    command = argparse.ArgumentParser(prog="python3 -m measurement.cost",
                                      description="Seconds of each bench over its corners.")
    command.add_argument("spec", type=Path, help="the spec/ folder of a signoff output folder")
    options = command.parse_args(argv)
    try:
        print(markdown(bench_seconds(options.spec)))
    except (MeasurementError, OSError) as error:
        print(f"measurement.cost: error: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
