# =============================================================================
# compression.py  Input 1 dB compression from a swept-level transient
# =============================================================================

import math
import sys

import numpy as np

from . import MeasurementError, db20
from .cli import parser, run
from .table import read_table
from .tran import tone_gain
from .waveform import whole_periods

SETTINGS           = (1, 4)
REFERENCE_OHMS     = 50.0
COMPRESSION_DB     = 1.0
SMALL_SIGNAL_SLACK = 0.1      # dB between the gains of the two lowest levels
LEVEL_SLACK        = 0.01     # dB, two files closer than this hold one level
MINIMUM_LEVELS     = 3


def available_power(table, frequency, start):
    """Available power in dBm of the tone at v(src) behind the 50 ohm port, from start on."""
    source = table.column("v(src)", complex_values=False)
    inside = table.scale >= start
    if whole_periods(table.scale[-1] - start, frequency) < 1:
        raise MeasurementError(f"{table.path}: no whole period of {frequency / 1e9:.6g} GHz "
                               f"after {start * 1e6:.6g} us")

    # The source is an ideal sine, so it is fitted on the simulator's own points. Linear
    # resampling would read it about 0.03 dB low at 20 ps steps.
    phase = 2.0 * np.pi * frequency * table.scale[inside]
    basis = np.column_stack((np.cos(phase), np.sin(phase), np.ones_like(phase)))
    (cosine, sine, _), *_ = np.linalg.lstsq(basis, source[inside], rcond=None)
    amplitude = db20(np.hypot(cosine, sine), f"{table.path}: tone at v(src)")
    return amplitude - 10.0 * math.log10(8.0 * REFERENCE_OHMS) + 30.0


def sweep(tables, frequency, start):
    """Available power in dBm and gain in dB of every table, in rising power."""
    points = sorted((available_power(table, frequency, start), tone_gain(table, frequency, start),
                     table.path) for table in tables)
    if len(points) < MINIMUM_LEVELS:
        raise MeasurementError(f"{len(points)} levels, at least {MINIMUM_LEVELS} are needed")
    for (lower, _, first), (upper, _, second) in zip(points, points[1:]):
        if upper - lower < LEVEL_SLACK:
            raise MeasurementError(f"{first} and {second} hold the same level, {lower:.3f} dBm")
    power, gain, _ = zip(*points)
    return np.array(power), np.array(gain)


def compression_point(power, gain):
    """Small-signal gain and the input power where the gain has fallen 1 dB below it.

    The lowest level gives the small-signal gain, and the next must agree with it.
    """
    small = gain[0]
    if abs(gain[1] - small) > SMALL_SIGNAL_SLACK:
        raise MeasurementError(
            f"the gain moves {gain[1] - small:+.3f} dB from {power[0]:.2f} to {power[1]:.2f} dBm, "
            "so the sweep does not start in the small-signal range")

    target = small - COMPRESSION_DB
    below = np.flatnonzero(gain <= target)
    if below.size == 0:
        raise MeasurementError(
            f"the gain falls at most {small - gain.min():.3f} dB below its small-signal "
            f"{small:.3f} dB up to {power[-1]:.2f} dBm, so the sweep ends before compression")

    # the first level past the point, against the one below it
    upper = int(below[0])
    lower = upper - 1
    fraction = (target - gain[lower]) / (gain[upper] - gain[lower])
    return small, power[lower] + fraction * (power[upper] - power[lower])


def main(argv=None):
    command = parser("compression", "Input 1 dB compression point from a level sweep.")
    command.add_argument("--freq", type=float, default=1.5e9, help="tone frequency in Hz")
    command.add_argument("--start", type=float, default=100e-9, help="window start in s")

    def measure(folder, options):
        figures = {}
        for setting in SETTINGS:
            paths = sorted(folder.glob(f"compression{setting}_*.txt"))
            if not paths:
                raise MeasurementError(f"{folder}: no files compression{setting}_*.txt")
            tables = [read_table(path, scale="time") for path in paths]
            try:
                small, point = compression_point(*sweep(tables, options.freq, options.start))
            except MeasurementError as error:
                raise MeasurementError(f"setting {setting}: {error}") from None
            figures[f"gain{setting}_db"] = small
            figures[f"ip1db_{setting}_dbm"] = point
        return figures

    return run("compression", command, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
