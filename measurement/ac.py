# =============================================================================
# ac.py  Gain steps and input match of the four settings
# =============================================================================

import sys

import numpy as np
import skrf

from . import MeasurementError, db20
from .band import band_points, check_band, interpolate
from .cli import parser, run
from .table import read_table

SETTINGS  = (1, 2, 3, 4)
BAND_LOW  = 0.3e9
BAND_HIGH = 2.5e9
CENTER    = 1.5e9
STEP_DB   = 6.0

# port resistance and the suffix of its files and figures
PORTS = {50.0: "", 75.0: "_z75"}


def port_current(table, ohms):
    source, port = (table.column(name, complex_values=True) for name in ("v(src)", "v(port)"))
    current = (source - port) / ohms
    if np.any(current == 0.0):
        raise MeasurementError(f"{table.path}: v(src) equals v(port), the port draws no current")
    return current


def setting_curves(table, ohms=50.0):
    """Gain in dB of v(load) over v(port) and S11 in dB at the grid of one file."""
    port, load = (table.column(name, complex_values=True) for name in ("v(port)", "v(load)"))
    gain = db20(load, f"{table.path}: v(load)") - db20(port, f"{table.path}: v(port)")

    impedance = port / port_current(table, ohms)
    network = skrf.Network(frequency=skrf.Frequency.from_f(table.scale, unit="Hz"),
                           z=impedance.reshape(-1, 1, 1), z0=ohms)
    return gain, network.s_db[:, 0, 0]


def rfin_capacitance(table, ohms, frequency=BAND_HIGH):
    """Capacitance in F on the RFIN pin, the port current over v(rfin) at one frequency."""
    check_band(table, frequency, frequency)
    pin = table.column("v(rfin)", complex_values=True)
    if np.any(pin == 0.0):
        raise MeasurementError(f"{table.path}: v(rfin) is zero")
    susceptance = np.imag(port_current(table, ohms) / pin)
    return interpolate(table, susceptance, np.array([frequency]))[0] / (2.0 * np.pi * frequency)


def summarize(tables, ohms=50.0, capacitance=False):
    """Figures from the tables of settings 1 to 4, in that order, for a port of OHMS.

    Names carry the port's suffix. With capacitance, the RFIN capacitance of each
    setting at the top of the band is added from the v(rfin) column.
    """
    suffix = PORTS[ohms]
    for table in tables:
        check_band(table, BAND_LOW, BAND_HIGH)
    points = band_points(tables, BAND_LOW, BAND_HIGH, extra=(CENTER,))
    center = int(np.searchsorted(points, CENTER))
    high = len(points) - 1

    gains, reflections = [], []
    for table in tables:
        gain, reflection = setting_curves(table, ohms)
        gains.append(interpolate(table, gain, points))
        reflections.append(interpolate(table, reflection, points))
    gains = np.array(gains)
    reflections = np.array(reflections)

    figures = {f"gain1_2g5{suffix}_db": gains[0, high]}
    for setting in SETTINGS:
        figures[f"gain{setting}_1g5{suffix}_db"] = gains[setting - 1, center]
    for setting in SETTINGS[:-1]:
        step = gains[setting - 1, center] - gains[setting, center]
        figures[f"step{setting}{setting + 1}{suffix}_db"] = step
    figures[f"step_err{suffix}_db"] = np.max(np.abs(gains[:-1] - gains[1:] - STEP_DB))

    worst = np.max(reflections, axis=1)
    for setting in SETTINGS:
        figures[f"s11_{setting}{suffix}_db"] = worst[setting - 1]
    figures[f"s11_max{suffix}_db"] = np.max(worst)
    figures[f"s11_worst_setting{suffix}"] = SETTINGS[int(np.argmax(worst))]
    if capacitance:
        for setting, table in zip(SETTINGS, tables):
            figures[f"rfin{setting}{suffix}_pf"] = 1e12 * rfin_capacitance(table, ohms)
    return figures


def main(argv=None):
    command = parser("ac", "Gain steps, S11 and RFIN capacitance of the four gain settings, "
                           "from a 50 and a 75 ohm port.")

    def measure(folder, options):
        figures = {}
        for ohms, suffix in PORTS.items():
            tables = [read_table(folder / f"ac{setting}{suffix}.txt", scale="frequency")
                      for setting in SETTINGS]
            figures.update(summarize(tables, ohms, capacitance=True))
        return figures

    return run("ac", command, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
