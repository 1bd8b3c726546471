# =============================================================================
# stab.py  Phase margin by Tian's loop-gain probe
# =============================================================================
"""Loop gain by the method of M. Tian, V. Visvanathan, J. Hantgan and K. Kundert,
"Striving for small-signal stability", IEEE Circuits and Devices Magazine, 2001.

The deck breaks the loop at node x with this probe, where xd is the net that
drives x in the closed loop:

    Vi x xd dc 0 ac 1      + terminal on x, - terminal on the driving side
    Ii 0 x  dc 0 ac 0      current flows from ground into x

Run 1 has Vi at ac 1 and Ii at ac 0, run 2 has Vi at ac 0 and Ii at ac 1. The
injections must be exactly 1 V and 1 A, because the formula is normalized to them.
From each run the deck keeps v(x) and i(Vi) as ngspice reports them (i(Vi) enters
the + terminal and flows through the source) and writes them as v1 i1 v2 i2, for
example with let v1 = ac1.v(x) and so on, then wrdata stab_CASE.txt v1 i1 v2 i2.

    D = 2 (i1 v2 - v1 i2) + v1 + i2
    T = D / (1 - D)

T is the return ratio, so the closed loop is A / (1 + T), and T is positive real at
low frequency in a stable negative loop. The probe may be turned round (+ terminal
toward the driving side) without changing T, because the result is symmetric in
the two sides. Node x, the measured voltage and the injection must always stay at
the + terminal of Vi, and Ii must flow into x. A reversed Ii, or v taken at the
- terminal, gives a wrong T without any error.

If the circuit seen from the two sides of the break has the admittance matrix Y
(port 1 on the driving side, port 2 on the driven side), T = (Y12 + Y21) / (Y11 + Y22).
Without a reverse path this is the usual gm / (Y11 + Y22).
"""

import re
import sys

import numpy as np

from . import MeasurementError
from .cli import parser, run
from .table import read_table

PATTERN   = "stab_*.txt"
CASE_NAME = re.compile(r"[A-Za-z0-9_]+\Z")
COLUMNS   = ["v1", "i1", "v2", "i2"]
PORT_75   = "_z75"                  # cases of the 75 ohm port, kept apart from the locked row


def loop_gain(table):
    if list(table.columns) != COLUMNS:
        raise MeasurementError(f"{table.path}: columns must be {' '.join(COLUMNS)}, "
                               f"found {' '.join(table.columns)}")
    v1, i1, v2, i2 = (table.column(name, complex_values=True) for name in COLUMNS)
    difference = 2.0 * (i1 * v2 - v1 * i2) + v1 + i2
    if np.any(difference == 1.0):
        raise MeasurementError(f"{table.path}: loop gain is infinite")
    return difference / (1.0 - difference)


def phase_margin(table, gain):
    """Smallest 180 + angle(T) at the downward unity crossings, or 180 without any."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    frequency = table.scale

    if magnitude[-1] >= 1.0:
        raise MeasurementError(f"{table.path}: |T| is still above 1 at "
                               f"{frequency[-1] / 1e9:.6g} GHz, the sweep must go higher")
    if magnitude[0] >= 1.0 and abs(phase[0]) > 90.0:
        raise MeasurementError(
            f"{table.path}: |T| > 1 with a phase of {phase[0]:.1f} deg at "
            f"{frequency[0] / 1e9:.6g} GHz, start the sweep lower or check the probe")

    crossings = np.flatnonzero((magnitude[:-1] >= 1.0) & (magnitude[1:] < 1.0))
    if crossings.size == 0:
        return 180.0

    # interpolate the phase where |T| passes 0 dB
    with np.errstate(divide="ignore"):
        level = 20.0 * np.log10(magnitude)
    margins = []
    for index in crossings:
        fraction = level[index] / (level[index] - level[index + 1])
        crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
        margins.append(180.0 + crossing_phase)
    return min(margins)


def margins(folder):
    paths = sorted(folder.glob(PATTERN))
    if not paths:
        raise MeasurementError(f"{folder}: no {PATTERN} files")

    figures, smallest = {}, {}
    for path in paths:
        case = path.stem[len("stab_"):]
        if not CASE_NAME.match(case) or case in ("min", "min" + PORT_75):
            raise MeasurementError(f"{path}: case name {case!r} must be letters, digits or _, "
                                   "and not min")
        table = read_table(path, scale="frequency")
        margin = phase_margin(table, loop_gain(table))
        figures[f"pm_{case}_deg"] = margin
        suffix = PORT_75 if case.endswith(PORT_75) else ""
        smallest[suffix] = min(margin, smallest.get(suffix, margin))
    if "" not in smallest:
        raise MeasurementError(f"{folder}: every case is a 75 ohm case")
    for suffix, margin in smallest.items():
        figures[f"pm_min{suffix}_deg"] = margin
    return figures


def main(argv=None):
    command = parser("stab", "Phase margin of every stab_CASE.txt loop-gain probe.")
    return run("stab", command, lambda folder, options: margins(folder), argv)


if __name__ == "__main__":
    sys.exit(main())
