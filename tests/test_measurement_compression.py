# =============================================================================
# test_measurement_compression.py  Input P1dB from the level sweep
# =============================================================================

import numpy as np
import pytest

from measurement import MeasurementError
from measurement.compression import compression_point, sweep
from measurement.table import read_table

TONE = 1.5e9
START = 100e-9


def db(value):
    return 20 * np.log10(value)


def source_amplitude(dbm):
    return np.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def write_level(folder, write_table, time_grid, setting, dbm, amplifier):
    # matched port: half the source amplitude reaches it
    time = time_grid(95e-9, 114e-9, 8e-12)
    source = source_amplitude(dbm) * np.sin(2 * np.pi * TONE * time)
    port = 0.5 * source
    return write_table(folder / f"compression{setting}_{dbm:g}.txt", "time", time,
                       [("v(src)", source), ("v(port)", port), ("v(load)", amplifier(port))])


def cubic(linear, third):
    return lambda port: linear * port + third * port ** 3


def test_cubic_amplifier(case_dir, write_table, time_grid):
    # y = a1 x + a3 x^3 gains a1 + 3/4 a3 A^2 at port amplitude A
    linear, third = 3.0, -40.0
    levels = np.arange(-40.0, -4.5, 1.0)
    tables = [read_table(write_level(case_dir, write_table, time_grid, 1, level,
                                     cubic(linear, third)))
              for level in levels]

    power, gain = sweep(tables, TONE, START)
    small, point = compression_point(power, gain)

    amplitude = np.sqrt((1 - 10 ** (-1 / 20)) * linear / (0.75 * abs(third)))
    expected = 10 * np.log10((2 * amplitude) ** 2 / (8 * 50) / 1e-3)
    assert power == pytest.approx(levels, abs=0.001)
    assert small == pytest.approx(db(linear), abs=0.01)
    assert point == pytest.approx(expected, abs=0.05)


def test_cli(case_dir, write_table, time_grid, run_module, figures):
    for level in (-35, -25, -20, -15, -12, -10, -8):
        write_level(case_dir, write_table, time_grid, 1, level, cubic(3.0, -40.0))
    for level in (-20, -5, 0, 5, 8, 10, 12):
        write_level(case_dir, write_table, time_grid, 4, level, cubic(0.33, -0.1))

    result = run_module("compression", folder=case_dir)

    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["gain1_db", "ip1db_1_dbm", "gain4_db", "ip1db_4_dbm"]
    assert values["gain1_db"] == pytest.approx(db(3.0), abs=0.01)
    assert values["gain4_db"] == pytest.approx(db(0.33), abs=0.01)
    assert values["ip1db_4_dbm"] > values["ip1db_1_dbm"] + 10


def test_no_compression(case_dir, write_table, time_grid, run_module, assert_cli_error):
    for setting in (1, 4):
        for level in (-20, -10, 0):
            write_level(case_dir, write_table, time_grid, setting, level, cubic(3.0, -0.01))
    assert_cli_error(run_module("compression", folder=case_dir),
                     "setting 1", "the sweep ends before compression")


def test_not_small_signal_at_start():
    power = np.array([-10.0, -5.0, 0.0])
    gain = np.array([10.0, 9.5, 8.0])
    with pytest.raises(MeasurementError, match="does not start in the small-signal range"):
        compression_point(power, gain)


def test_garbled_file(case_dir, write_table, time_grid, run_module, assert_cli_error):
    for level in (-35, -25, -15):
        write_level(case_dir, write_table, time_grid, 1, level, cubic(3.0, -40.0))
    (case_dir / "compression1_-5.txt").write_text(
        " time v(src) v(port) v(load)\n 1e-7 0.1 0.05\n 1.1e-7 0.1 0.05 x\n")
    assert_cli_error(run_module("compression", folder=case_dir),
                     "compression1_-5.txt", "3 fields where the header has 4")
