# =============================================================================
# settle.py  Gain settling after gain-code changes
# =============================================================================

import sys

import numpy as np

from . import MeasurementError
from .cli import figure_name, file_list, parser, run, time_list
from .table import read_table
from .waveform import resample, tone_phasor, whole_periods

FILE_NAME = "modes.txt"

# Gain still to come after the final window, as a share of the band, above which the
# run is refused. An error of a quarter of the band in the final value shifts the band
# crossing of a first-order tail by ln(4/3), under a third of its time constant.
DRIFT_SHARE = 0.25


def block_gains(table, frequency, periods):
    """Gain in dB over consecutive blocks of whole periods from the start of data.

    Returns the block end times and the gains, which are not finite where a block
    holds no tone.
    """
    port, load = (table.column(name, complex_values=False) for name in ("v(port)", "v(load)"))
    start = table.scale[0]
    length = periods / frequency
    count = whole_periods(table.scale[-1] - start, frequency) // periods
    if count < 1:
        raise MeasurementError(f"{table.path}: data shorter than one block of {periods} periods")

    step, (port, load) = resample(table, (port, load), start, start + count * length, frequency,
                                  segments=count)
    # Blocks without a tone (before power-up) give no finite gain. That is only an
    # error for the blocks that settle_times actually uses.
    ratio = (np.abs(tone_phasor(load.reshape(count, -1), step, frequency))
             / np.abs(tone_phasor(port.reshape(count, -1), step, frequency)))
    with np.errstate(divide="ignore", invalid="ignore"):
        gains = 20.0 * np.log10(ratio)
    ends = start + length * np.arange(1, count + 1)
    return ends, gains


def remaining_drift(centres, gains, elapsed):
    """Gain change in dB still to come after the final window's middle, and its slope in dB/s.

    The slope over the window is carried on for the tail's time constant, which the slopes
    of the window's two halves give, and for at most the time since the change.
    """
    slope = np.polyfit(centres, gains, 1)[0]
    half = len(gains) // 2
    first = np.polyfit(centres[:half], gains[:half], 1)[0]
    second = np.polyfit(centres[-half:], gains[-half:], 1)[0]

    # A tail that does not slow down across the window, or noise on a flat gain, gives
    # no time constant. The time since the change then bounds the horizon.
    horizon = elapsed
    if first * second > 0.0 and abs(second) < abs(first):
        spacing = np.mean(centres[-half:]) - np.mean(centres[:half])
        horizon = min(horizon, spacing / np.log(first / second))
    return abs(slope) * horizon, slope


def settle_times(table, frequency, changes, periods=3, final_window=0.2e-6, tolerance=0.1):
    """Settling time in s after each change, to within tolerance dB of the final gain."""
    if not frequency > 0.0 or periods < 1 or not final_window > 0.0 or not tolerance > 0.0:
        raise MeasurementError("frequency, periods, final window and tolerance must be positive")
    if any(later <= earlier for earlier, later in zip(changes, changes[1:])):
        raise MeasurementError("code changes must be in increasing order")
    start, end = table.scale[0], table.scale[-1]
    if changes[0] <= start or changes[-1] >= end:
        raise MeasurementError(f"{table.path}: code changes must lie inside the data, "
                               f"{start * 1e6:.6g} to {end * 1e6:.6g} us")

    ends, gains = block_gains(table, frequency, periods)
    length = periods / frequency
    slack = 1e-6 * length

    times = []
    for index, change in enumerate(changes):
        stop = changes[index + 1] if index + 1 < len(changes) else end
        if stop - change < final_window:
            raise MeasurementError(
                f"{table.path}: only {(stop - change) * 1e6:.6g} us after the change at "
                f"{change * 1e6:.6g} us, the final value needs {final_window * 1e6:.6g} us")

        # final value
        final = (ends - length >= stop - final_window - slack) & (ends <= stop + slack)
        if not final.any():
            raise MeasurementError(f"{table.path}: no whole block in the final window "
                                   f"before {stop * 1e6:.6g} us")
        after = (ends > change + slack) & (ends <= stop + slack)
        if not np.all(np.isfinite(gains[final | after])):
            raise MeasurementError(f"{table.path}: no tone at v(port) or v(load) after the "
                                   f"change at {change * 1e6:.6g} us")
        final_gain = np.mean(gains[final])

        # gain still moving
        if final.sum() < 4:
            raise MeasurementError(f"{table.path}: {final.sum()} blocks in the final window "
                                   f"before {stop * 1e6:.6g} us, the drift check needs 4")
        drift, slope = remaining_drift(ends[final] - length / 2, gains[final], stop - change)
        if drift > DRIFT_SHARE * tolerance:
            raise MeasurementError(
                f"{table.path}: the gain still moves {slope * 1e-6:.3g} dB/us over the final "
                f"{final_window * 1e6:.6g} us before {stop * 1e6:.6g} us and would drift "
                f"{drift:.3g} dB further, more than the {DRIFT_SHARE * tolerance:.3g} dB "
                f"allowed; the run must be longer")

        outside = after & (np.abs(gains - final_gain) > tolerance)
        times.append(ends[outside].max() - change if outside.any() else 0.0)
    return times


def main(argv=None):
    command = parser("settle", "Gain settling time after each gain-code change.")
    command.add_argument("--freq", type=float, default=1.5e9, help="tone frequency in Hz")
    command.add_argument("--files", type=file_list, default=[FILE_NAME],
                         help="comma-separated data files, each run from its own operating point")
    command.add_argument("--changes", type=time_list, default=[2e-6, 4e-6],
                         help="comma-separated code change times in s; with several files, "
                              "one change in each file")
    command.add_argument("--periods", type=int, default=3, help="tone periods per block")
    command.add_argument("--final", type=float, default=0.2e-6,
                         help="window before the next change that sets the final gain, in s")
    command.add_argument("--tolerance", type=float, default=0.1, help="settling band in dB")
    command.add_argument("--figure", type=figure_name, default="settle",
                         help="name of the figures, NAME1_us and so on and NAME_us")

    def measure(folder, options):
        if len(options.files) == 1:
            runs = [(options.files[0], options.changes)]
        elif len(options.files) == len(options.changes):
            runs = [(name, [change]) for name, change in zip(options.files, options.changes)]
        else:
            raise MeasurementError(f"{len(options.files)} files need as many changes, "
                                   f"{len(options.changes)} given")
        times = []
        for name, changes in runs:
            table = read_table(folder / name, scale="time")
            times += settle_times(table, options.freq, changes, options.periods,
                                  options.final, options.tolerance)
        name = options.figure
        figures = {f"{name}{number}_us": value * 1e6 for number, value in enumerate(times, start=1)}
        figures[f"{name}_us"] = max(times) * 1e6
        return figures

    return run("settle", command, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
