# =============================================================================
# twotone.py  Input-referred IIP3 from a two-tone transient
# =============================================================================
"""Levels are taken at v(load) in dB re 1 V peak. The intercept is referred to the
available power of one tone at the input port (--pavail, in dBm):

    IIP3 = Pavail + (P_fund - P_im3) / 2

P_fund is the mean level in dB of the two tones and P_im3 the larger of the two
products at 2f1 - f2 and 2f2 - f1. The result holds only while both tones are well
below compression, which the deck must ensure by its choice of Pavail.
"""

import sys

from . import MeasurementError, db20
from .cli import parser, run
from .table import read_table
from .waveform import resample, tone_phasor

FILE_NAME = "twotone.txt"


def phasors(table, first, second, window):
    """Peak phasors over the last window of data: v(port) at f1 and f2, and v(load) at f1,
    f2, 2 f1 - f2 and 2 f2 - f1."""
    port = table.column("v(port)", complex_values=False)
    load = table.column("v(load)", complex_values=False)

    if not 0.0 < first < second < 2.0 * first:
        raise MeasurementError("tones must satisfy 0 < f1 < f2 < 2 f1")
    if not window > 0.0:
        raise MeasurementError("window must be positive")
    end = table.scale[-1]
    if end - table.scale[0] < window * (1 - 1e-9):
        raise MeasurementError(
            f"{table.path}: data span {(end - table.scale[0]) * 1e9:.6g} ns, "
            f"the last {window * 1e9:.6g} ns are needed")

    lower, upper = 2.0 * first - second, 2.0 * second - first
    step, (port, load) = resample(table, (port, load), end - window, end, upper)
    return ([tone_phasor(port, step, frequency) for frequency in (first, second)],
            [tone_phasor(load, step, frequency) for frequency in (first, second, lower, upper)])


def intercept(table, first, second, window, available_power):
    _, outputs = phasors(table, first, second, window)
    frequencies = (first, second, 2.0 * first - second, 2.0 * second - first)
    levels = [db20(phasor, f"{table.path}: v(load) at {frequency / 1e9:.6g} GHz")
              for phasor, frequency in zip(outputs, frequencies)]

    fundamental = 0.5 * (levels[0] + levels[1])
    product = max(levels[2], levels[3])
    return {
        "iip3_dbm": available_power + 0.5 * (fundamental - product),
        "fund_db":  fundamental,
        "im3_db":   product,
    }


def main(argv=None):
    command = parser("twotone", "Input-referred third-order intercept from two tones.")
    command.add_argument("--pavail", type=float, default=-15.0,
                         help="available power per tone at the port in dBm")
    command.add_argument("--f1", type=float, default=1.50e9, help="first tone in Hz")
    command.add_argument("--f2", type=float, default=1.55e9, help="second tone in Hz")
    command.add_argument("--window", type=float, default=20e-9,
                         help="analysis window at the end of data in s")

    def measure(folder, options):
        table = read_table(folder / FILE_NAME, scale="time")
        return intercept(table, options.f1, options.f2, options.window, options.pavail)

    return run("twotone", command, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
