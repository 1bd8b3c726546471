# =============================================================================
# results.py  Table of the typical-corner bench figures
# =============================================================================
"""Collects the "name = number" lines that each bench printed in its run folder
(the deck's run.log, the post script's post.log or a command's command.log) and
prints the table of results.
"""

import re
import sys
from pathlib import Path

from . import MeasurementError
from .cli import parser

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

# table rows: label, bench, figure, unit
ROWS = [
    ("Gain, setting 1, 1.5 GHz (transient)", "tran",     "gain1_db",        "dB"),
    ("Gain, setting 1, 1.5 GHz",             "ac",       "gain1_1g5_db",    "dB"),
    ("Gain, setting 2, 1.5 GHz",             "ac",       "gain2_1g5_db",    "dB"),
    ("Gain, setting 3, 1.5 GHz",             "ac",       "gain3_1g5_db",    "dB"),
    ("Gain, setting 4, 1.5 GHz",             "ac",       "gain4_1g5_db",    "dB"),
    ("Gain, setting 1, 2.5 GHz",             "ac",       "gain1_2g5_db",    "dB"),
    ("Step 1 to 2, 1.5 GHz",                 "ac",       "step12_db",       "dB"),
    ("Step 2 to 3, 1.5 GHz",                 "ac",       "step23_db",       "dB"),
    ("Step 3 to 4, 1.5 GHz",                 "ac",       "step34_db",       "dB"),
    ("Largest step error, 0.3 to 2.5 GHz",   "ac",       "step_err_db",     "dB"),
    ("Largest S11, all settings",            "ac",       "s11_max_db",      "dB"),
    ("Largest NF, setting 1",                "noise",    "nf_max_db",       "dB"),
    ("IIP3, setting 4",                      "twotone",  "iip3_dbm",        "dBm"),
    ("Largest supply power",                 "power",    "power_mw",        "mW"),
    ("Smallest phase margin",                "stab",     "pm_min_deg",      "deg"),
    ("Smallest phase margin, bias loops",    "bias_stab", "pm_min_deg",     "deg"),
    ("Settling after a change of setting",   "modes",    "settle_us",       "us"),
    ("Smallest saturation margin",           "headroom", "headroom_min_mv", "mV"),
    ("Gain, setting 1, 2.5 GHz, 75 ohm",     "ac",       "gain1_2g5_z75_db", "dB"),
    ("Largest step error, 75 ohm",           "ac",       "step_err_z75_db", "dB"),
    ("S11, setting 1, 75 ohm",               "ac",       "s11_1_z75_db",    "dB"),
    ("Largest S11, all settings, 75 ohm",    "ac",       "s11_max_z75_db",  "dB"),
    ("Largest NF, setting 1, 75 ohm",        "noise",    "nf_max_z75_db",   "dB"),
    ("Smallest phase margin, 75 ohm",        "stab",     "pm_min_z75_deg",  "deg"),
    ("IIP3, setting 4, 75 ohm",              "twotone_z75", "iip3_dbm",     "dBm"),
    ("Power-down supply current",            "powerdown", "current_max_ua", "uA"),
    ("Power-down, largest level beyond a rail", "powerdown", "outside_max_mv", "mV"),
    ("Wake-up after power-down",             "wakeup",   "wake_us",         "us"),
]


def bench_figures(folder):
    figures = {}
    for log in ("run.log", "post.log", "command.log"):
        path = folder / log
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def run_folder(build, spec, bench, corner):
    # signoff sim keeps each bench in a folder of its own, signoff run keeps them all in one
    if spec:
        return Path(spec) / bench / corner
    return Path(build) / f"coaxpga.sim.{bench}" / "spec" / bench / corner


def collect(build, corner, spec=None, partial=False):
    """Rows of (label, value, unit, bench). With partial, a bench that has no run folder at
    the corner gives None, because a sign-off run skips the rows of fewer corners there; a
    bench that ran and printed no figure is always an error."""
    table = []
    cache = {}
    for label, bench, figure, unit in ROWS:
        if bench not in cache:
            folder = run_folder(build, spec, bench, corner)
            skipped = partial and not folder.is_dir()
            cache[bench] = folder, None if skipped else bench_figures(folder)
        folder, figures = cache[bench]
        if figures is None:
            table.append((label, None, unit, bench))
            continue
        if figure not in figures:
            raise MeasurementError(f"bench {bench} at {corner} printed no {figure} in {folder}")
        table.append((label, figures[figure], unit, bench))
    return table


def format_table(tables, view):
    """One column of values for each (corner, table) pair of tables."""
    first = tables[0][1]
    width = max(len(label) for label, *_ in first)
    corners = "".join(f"  {corner:>11}" for corner, _ in tables)
    heading = f"{'Figure':<{width}}{corners}  {'Unit':<4}  Bench ({view})"
    lines = [heading, "-" * len(heading)]
    for row, (label, _, unit, bench) in enumerate(first):
        values = "".join(f"  {'not run':>11}" if table[row][1] is None else f"  {table[row][1]:>11.2f}"
                         for _, table in tables)
        lines.append(f"{label:<{width}}{values}  {unit:<4}  {bench}")
    return "\n".join(lines)


def main(argv=None):
    command = parser("results", "print the table of bench figures")
    command.add_argument("--build", default="build/signoff", help="signoff's build folder")
    command.add_argument("--spec", help="one folder holding BENCH/CORNER for every bench (signoff run)")
    command.add_argument("--corner", default="tt", help="one corner, or several separated by commas")
    command.add_argument("--partial", action="store_true",
                         help="mark a bench that has no run folder at a corner as not run")
    command.add_argument("--view", default="schematic",
                         help="what was simulated, for the heading (schematic, extracted core)")
    try:
        options = command.parse_args(argv)
        corners = [corner for corner in options.corner.split(",") if corner]
        tables = [(corner, collect(options.build, corner, options.spec, options.partial))
                  for corner in corners]
        print(format_table(tables, options.view))
    except MeasurementError as error:
        print(f"measurement.results: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
