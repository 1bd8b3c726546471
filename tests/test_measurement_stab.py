# =============================================================================
# test_measurement_stab.py  Tian loop gain and phase margin
# =============================================================================

from pathlib import Path

import numpy as np
import pytest

from measurement import MeasurementError
from measurement.stab import loop_gain, margins, phase_margin
from measurement.table import read_table

CASES = Path(__file__).resolve().parent / "cases"

# single pole plus delay: an inverting transconductor with delay drives node d,
# whose wire to the driven node x holds the probe
TRANSCONDUCTANCE = 20e-3
CONDUCTANCE      = (1e-3, 1e-3)        # at d, at x
CAPACITANCE      = (1e-12, 0.5e-12)
DELAY            = 20e-12
FREQUENCY        = np.logspace(6, 11, 2001)


def probe_runs(frequency, transconductance=TRANSCONDUCTANCE, delay=DELAY, reverse=0.0,
               turned=False):
    """Nodal analysis of both probe runs; returns v1, i1, v2, i2.

    The probe is Vi (+ on x, - on d) and Ii into x; turned puts the + terminal,
    the injection and the measured node on d instead.
    """
    s = 2j * np.pi * frequency
    y11 = CONDUCTANCE[0] + s * CAPACITANCE[0]
    y12 = transconductance * np.exp(-s * delay)
    y21 = np.full_like(s, reverse)
    y22 = CONDUCTANCE[1] + s * CAPACITANCE[1]
    plus = 0 if turned else 1          # node index of the + terminal: 0 is d, 1 is x

    results = []
    for source, current in ((1.0, 0.0), (0.0, 1.0)):
        voltages, probe_currents = [], []
        for k in range(len(frequency)):
            # unknowns v_d, v_x, i(Vi); KCL as network current = probe current into the node
            matrix = np.zeros((3, 3), complex)
            matrix[0, :2] = y11[k], y12[k]
            matrix[1, :2] = y21[k], y22[k]
            matrix[plus, 2] = 1.0
            matrix[1 - plus, 2] = -1.0
            matrix[2, plus], matrix[2, 1 - plus] = 1.0, -1.0
            right = np.zeros(3, complex)
            right[plus] = current
            right[2] = source
            solution = np.linalg.solve(matrix, right)
            voltages.append(solution[plus])
            probe_currents.append(solution[2])
        results += [np.array(voltages), np.array(probe_currents)]
    return results


def write_case(folder, write_table, name, runs, frequency=FREQUENCY):
    v1, i1, v2, i2 = runs
    return write_table(folder / f"stab_{name}.txt", "frequency", frequency,
                       [("v1", v1), ("i1", i1), ("v2", v2), ("i2", i2)])


def analytic_margin(transconductance=TRANSCONDUCTANCE, delay=DELAY):
    conductance, capacitance = sum(CONDUCTANCE), sum(CAPACITANCE)
    crossing = np.sqrt(transconductance ** 2 - conductance ** 2) / capacitance
    return 180 - np.degrees(np.arctan(crossing * capacitance / conductance) + crossing * delay)


def test_single_pole_with_delay(case_dir, write_table):
    path = write_case(case_dir, write_table, "loop", probe_runs(FREQUENCY))
    table = read_table(path)
    gain = loop_gain(table)

    s = 2j * np.pi * FREQUENCY
    expected = (TRANSCONDUCTANCE * np.exp(-s * DELAY)
                / (sum(CONDUCTANCE) + s * sum(CAPACITANCE)))
    np.testing.assert_allclose(gain, expected, rtol=1e-6)
    assert abs(gain[0]) == pytest.approx(10.0, rel=1e-4)
    assert abs(np.angle(gain[0])) < 0.01
    assert phase_margin(table, gain) == pytest.approx(analytic_margin(), abs=0.1)
    assert analytic_margin() == pytest.approx(80.5, abs=0.5)


def test_turned_probe_gives_the_same_margin(case_dir, write_table):
    path = write_case(case_dir, write_table, "turned", probe_runs(FREQUENCY, turned=True))
    table = read_table(path)
    assert phase_margin(table, loop_gain(table)) == pytest.approx(analytic_margin(), abs=0.1)


def test_swapped_runs_are_wrong(case_dir, write_table):
    v1, i1, v2, i2 = probe_runs(FREQUENCY)
    path = write_case(case_dir, write_table, "swapped", (v2, i2, v1, i1))
    table = read_table(path)
    with pytest.raises(MeasurementError, match="still above 1"):
        phase_margin(table, loop_gain(table))


def test_gain_below_one(case_dir, write_table):
    path = write_case(case_dir, write_table, "low", probe_runs(FREQUENCY, transconductance=1e-3))
    table = read_table(path)
    assert np.abs(loop_gain(table)).max() == pytest.approx(0.5, rel=1e-4)
    assert phase_margin(table, loop_gain(table)) == 180.0


def test_ngspice_probe():
    # tests/cases/stab_ngspice/probe.spice: T = (gm + gr) / (Y11 + Y22), 12.5 / (1 + s 0.75 ns)
    table = read_table(CASES / "stab_ngspice" / "stab_loop.txt")
    gain = loop_gain(table)
    s = 2j * np.pi * table.scale
    np.testing.assert_allclose(gain, 25e-3 / (2e-3 + s * 1.5e-12), rtol=1e-5)
    expected = 180 - np.degrees(np.arctan(np.sqrt(12.5 ** 2 - 1)))
    assert phase_margin(table, gain) == pytest.approx(expected, abs=1.0)


@pytest.mark.parametrize("order", ["open_worse", "a50_worse"])
def test_smallest_margin_either_order(case_dir, write_table, order):
    delays = {"a50": 20e-12, "open": 50e-12}
    if order == "a50_worse":
        delays = {"a50": 50e-12, "open": 20e-12}
    for name, delay in delays.items():
        write_case(case_dir, write_table, name, probe_runs(FREQUENCY, delay=delay))

    figures = margins(case_dir)

    assert list(figures) == ["pm_a50_deg", "pm_open_deg", "pm_min_deg"]
    for name, delay in delays.items():
        assert figures[f"pm_{name}_deg"] == pytest.approx(analytic_margin(delay=delay), abs=0.1)
    assert figures["pm_min_deg"] == pytest.approx(analytic_margin(delay=50e-12), abs=0.1)


def test_75_ohm_cases_apart(case_dir, write_table):
    # the 75 ohm cases have their own smallest margin and leave the 50 ohm one alone
    delays = {"matched": 20e-12, "open": 30e-12, "matched_z75": 50e-12, "open_z75": 40e-12}
    for name, delay in delays.items():
        write_case(case_dir, write_table, name, probe_runs(FREQUENCY, delay=delay))

    figures = margins(case_dir)

    assert figures["pm_min_deg"] == pytest.approx(analytic_margin(delay=30e-12), abs=0.1)
    assert figures["pm_min_z75_deg"] == pytest.approx(analytic_margin(delay=50e-12), abs=0.1)
    assert figures["pm_open_z75_deg"] == pytest.approx(analytic_margin(delay=40e-12), abs=0.1)


def test_75_ohm_cases_alone(case_dir, write_table):
    write_case(case_dir, write_table, "matched_z75", probe_runs(FREQUENCY))
    with pytest.raises(MeasurementError, match="every case is a 75 ohm case"):
        margins(case_dir)


@pytest.mark.parametrize("case", ["min", "min_z75"])
def test_reserved_case_name(case_dir, write_table, case):
    write_case(case_dir, write_table, case, probe_runs(FREQUENCY))
    with pytest.raises(MeasurementError, match="must be letters, digits or _, and not min"):
        margins(case_dir)


def test_sweep_ends_above_unity(case_dir, write_table):
    frequency = np.logspace(6, 9, 301)
    write_case(case_dir, write_table, "short", probe_runs(frequency), frequency=frequency)
    with pytest.raises(MeasurementError, match="still above 1 .* sweep must go higher"):
        margins(case_dir)


def test_column_order(case_dir, write_table):
    v1, i1, v2, i2 = probe_runs(FREQUENCY[:5])
    write_table(case_dir / "stab_x.txt", "frequency", FREQUENCY[:5],
                [("i1", i1), ("v1", v1), ("v2", v2), ("i2", i2)])
    with pytest.raises(MeasurementError, match="columns must be v1 i1 v2 i2, found i1 v1 v2 i2"):
        margins(case_dir)


def test_cli(case_dir, write_table, run_module, figures):
    write_case(case_dir, write_table, "a50", probe_runs(FREQUENCY))
    write_case(case_dir, write_table, "low", probe_runs(FREQUENCY, transconductance=1e-3))
    result = run_module("stab", folder=case_dir)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {
        "pm_a50_deg": pytest.approx(analytic_margin(), abs=0.1),
        "pm_low_deg": 180.0,
        "pm_min_deg": pytest.approx(analytic_margin(), abs=0.1),
    }


@pytest.mark.parametrize("text, message", [
    (None, "no stab_*.txt files"),
    ("", "stab_a50.txt: empty file"),
    (" frequency v1 v1 i1 i1 v2 v2 i2 i2\n 1e6 1 0 1 0 1 0 1 ?\n",
     "stab_a50.txt:2: '?' is not a number"),
], ids=["missing", "empty", "garbled"])
def test_cli_bad_file(case_dir, run_module, assert_cli_error, text, message):
    if text is not None:
        (case_dir / "stab_a50.txt").write_text(text)
    assert_cli_error(run_module("stab", folder=case_dir), message)
