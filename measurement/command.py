# =============================================================================
# command.py  Decks and runs of the command benches
# =============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import MeasurementError

SETTINGS = (1, 2, 3, 4)
PORTS    = (50, 75)
CODES    = {1: (1, 0, 0, 0, 0), 2: (0, 1, 1, 0, 0), 3: (0, 1, 0, 1, 0), 4: (0, 1, 0, 0, 1)}
PINS     = ("vchg", "vcatt", "vct1", "vct2", "vct3", "vcz75", "vcpd")
DUT      = "Xdut rfin load hg att t1 t2 t3 z75 pd iref vdd 0 coaxpga"

# Parameters of the fixture that a row's at may set. signoff puts a command bench's condition
# in its environment as SIGNOFF_<NAME>, and the header that would carry it comes before the
# fixture, whose default would then win, so each is set again after the fixture.
FIXTURE_PARAMETERS = ("iref",)

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                        r"unable to open|no such command|too (few|many) parameters", re.I | re.M)


class BenchError(Exception):
    """A simulation that failed or left no usable data."""


# ---- Decks ------------------------------------------------------------------

def top_level(root):
    """The coaxpga subcircuit without the includes of its blocks, which the netlist holds."""
    text = (root / "cells" / "coaxpga.spice").read_text()
    return "\n".join(line for line in text.splitlines()
                     if not line.lower().startswith(".include"))


def code_lines(setting):
    return [f"alter {pin} dc={value}" for pin, value in zip(PINS, CODES[setting])]


def port_lines(ohms):
    """The port's resistance and the Z75 pin that selects its match"""
    if ohms not in PORTS:
        raise BenchError(f"no match for a {ohms} ohm port")
    return [f"alter rport {ohms}", f"alter vcz75 dc={int(ohms == 75)}"]


def condition_lines(environ=os.environ):
    """.param lines for the fixture's parameters that signoff set for this run"""
    lines = []
    for name in FIXTURE_PARAMETERS:
        value = environ.get(f"SIGNOFF_{name.upper()}", "").strip()
        if not value:
            continue
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"SIGNOFF_{name.upper()} = {value!r} is not a number") from None
        if not math.isfinite(number):
            raise BenchError(f"SIGNOFF_{name.upper()} = {value!r} is not finite")
        lines.append(f".param {name} = {number:.9g}")
    return lines


def deck(title, root, sources, control):
    """The whole amplifier on the bench fixture, with the gain code held on PINS."""
    return "\n".join([
        f"* {title}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        top_level(root),
        f".include {root / 'benches' / 'fixture.spice'}",
        *condition_lines(),
        "",
        "Vdd   vdd  0 {vdd}",
        *(f"{pin:<5} {pin[1:]:<4} 0 0" for pin in PINS),
        *sources,
        "",
        DUT,
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *control,
        ".endc",
        ".end",
        "",
    ])


# ---- Running ----------------------------------------------------------------

def run(command, log, folder, what):
    # ngspice writes its notes to stderr unbuffered, which would split a printed line, so
    # the two streams are kept apart and the log holds stdout, then stderr.
    result = subprocess.run(command, cwd=folder, capture_output=True)
    text = (result.stdout + result.stderr).decode(errors="replace")
    (folder / log).write_text(text)
    if result.returncode != 0:
        raise BenchError(f"{what} exited with {result.returncode}; see {folder / log}")
    return text


def ngspice(folder, name, text, outputs=()):
    """Runs deck NAME in folder and returns its log; fails on an error line or a missing output"""
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / f"{name}.spice").write_text(text)
    log = run(["ngspice", "-b", f"{name}.spice"], f"{name}.log", folder, f"ngspice {name}")
    errors = [line.strip() for line in log.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise BenchError(f"ngspice {name}: {errors[0][:160]}")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise BenchError(f"ngspice {name} wrote no {', '.join(missing)}")
    return log


def main(program, bench):
    """Runs bench(root, folder) in $SIGNOFF_DIR and prints its figures, or one error line."""
    root = Path.cwd()
    try:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            if not os.environ.get(name):
                raise BenchError(f"{name} is not set; run as a command bench of signoff")
        figures = bench(root, Path(os.environ["SIGNOFF_DIR"]))
    except (BenchError, MeasurementError, OSError, ValueError) as error:
        print(f"{program}: error: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{program}: error: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.4f}")
    return 0
