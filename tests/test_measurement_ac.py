# =============================================================================
# test_measurement_ac.py  Gain steps and S11 of the four settings
# =============================================================================

import numpy as np
import pytest

from measurement import MeasurementError
from measurement.ac import PORTS, summarize
from measurement.table import read_table

GHZ = 1e9

# gain in dB as offset + slope * f/GHz, RC input (ohm, F) for settings 1 to 4
GAINS  = [(10.0, 0.4), (4.0, 0.2), (-2.0, 0.2), (-8.1, 0.2)]
INPUTS = [(60.0, 0.2e-12), (75.0, 0.5e-12), (55.0, 0.1e-12), (65.0, 0.3e-12)]


def input_impedance(frequency, resistance, capacitance):
    return resistance / (1 + 2j * np.pi * frequency * resistance * capacitance)


def s11_db(frequency, resistance, capacitance, ohms=50.0):
    impedance = input_impedance(frequency, resistance, capacitance)
    return 20 * np.log10(np.abs((impedance - ohms) / (impedance + ohms)))


def gain_db(frequency, offset, slope):
    return offset + slope * frequency / GHZ


def write_settings(folder, write_table, frequency, gains=GAINS, inputs=INPUTS, ohms=50.0):
    # the DC block is left out, so v(rfin) is v(port)
    suffix = PORTS[ohms]
    for setting, ((offset, slope), (resistance, capacitance)) in enumerate(zip(gains, inputs), 1):
        impedance = input_impedance(frequency, resistance, capacitance)
        source = np.ones_like(frequency) + 0j
        port = source * impedance / (impedance + ohms)
        delay = np.exp(-2j * np.pi * frequency * 30e-12)
        load = port * 10 ** (gain_db(frequency, offset, slope) / 20) * delay
        write_table(folder / f"ac{setting}{suffix}.txt", "frequency", frequency,
                    [("v(src)", source), ("v(port)", port), ("v(load)", load), ("v(rfin)", port)])
    return [read_table(folder / f"ac{setting}{suffix}.txt") for setting in (1, 2, 3, 4)]


def expected_figures(band, gains=GAINS, inputs=INPUTS, reflections=None):
    """Figures from the analytic curves at the band points."""
    curves = np.array([gain_db(band, *gain) for gain in gains])
    if reflections is None:
        reflections = np.array([s11_db(band, *values) for values in inputs])
    worst = reflections.max(axis=1)
    figures = {"gain1_2g5_db": gain_db(2.5 * GHZ, *gains[0])}
    for setting in range(4):
        figures[f"gain{setting + 1}_1g5_db"] = gain_db(1.5 * GHZ, *gains[setting])
    for setting in range(3):
        figures[f"step{setting + 1}{setting + 2}_db"] = (gain_db(1.5 * GHZ, *gains[setting])
                                                         - gain_db(1.5 * GHZ, *gains[setting + 1]))
    figures["step_err_db"] = np.abs(curves[:-1] - curves[1:] - 6).max()
    for setting in range(4):
        figures[f"s11_{setting + 1}_db"] = worst[setting]
    figures["s11_max_db"] = worst.max()
    figures["s11_worst_setting"] = int(np.argmax(worst)) + 1
    return figures


def test_figures_on_grid(case_dir, write_table):
    frequency = np.arange(0.1, 3.0001, 0.05) * GHZ
    figures = summarize(write_settings(case_dir, write_table, frequency))

    band = frequency[(frequency > 0.2999 * GHZ) & (frequency < 2.5001 * GHZ)]
    expected = expected_figures(band)
    assert list(figures) == list(expected)
    assert figures == pytest.approx(expected, abs=1e-6)

    # hand values: step 1-2 is 6 + 0.2 f, worst at 2.5 GHz; setting 2 has the largest RC
    assert figures["step12_db"] == pytest.approx(6.3)
    assert figures["step_err_db"] == pytest.approx(0.5)
    assert figures["gain4_1g5_db"] == pytest.approx(-7.8)
    assert figures["s11_worst_setting"] == 2
    assert figures["s11_max_db"] == pytest.approx(s11_db(2.5 * GHZ, 75.0, 0.5e-12), abs=1e-6)


def test_figures_between_grid_points(case_dir, write_table):
    frequency = np.arange(0.27, 2.6, 0.1) * GHZ
    tables = write_settings(case_dir, write_table, frequency)
    figures = summarize(tables)

    # gains are linear in f, so interpolated values are exact; S11 is interpolated in dB
    inside = frequency[(frequency > 0.3 * GHZ) & (frequency < 2.5 * GHZ)]
    band = np.concatenate(([0.3 * GHZ], inside[inside < 1.5 * GHZ], [1.5 * GHZ],
                           inside[inside > 1.5 * GHZ], [2.5 * GHZ]))
    reflections = np.array([np.interp(band, frequency, s11_db(frequency, *values))
                            for values in INPUTS])
    expected = expected_figures(band, reflections=reflections)
    assert figures == pytest.approx(expected, abs=1e-6)


def test_s11_of_a_resistor(case_dir, write_table):
    frequency = np.linspace(0.3, 2.5, 12) * GHZ
    inputs = [(75.0, 0.0), (100.0, 0.0), (50.0 / 3, 0.0), (60.0, 0.0)]
    figures = summarize(write_settings(case_dir, write_table, frequency, inputs=inputs))
    # |S11| is 0.2, 1/3, 0.5 and 1/11
    assert figures["s11_max_db"] == pytest.approx(20 * np.log10(0.5), abs=1e-6)
    assert figures["s11_worst_setting"] == 3


def test_75_ohm_port(case_dir, write_table):
    frequency = np.linspace(0.3, 2.5, 12) * GHZ
    inputs = [(90.0, 0.0), (112.5, 0.0), (50.0, 0.0), (75.0, 0.8e-12)]
    tables = write_settings(case_dir, write_table, frequency, inputs=inputs, ohms=75.0)
    figures = summarize(tables, 75.0, capacitance=True)
    assert all(name.endswith(("_z75_db", "_z75_pf", "_z75")) for name in figures)

    # |S11| is 1/11, 0.2 and 0.2; setting 4 is worst at 2.5 GHz
    assert figures["s11_2_z75_db"] == pytest.approx(20 * np.log10(0.2), abs=1e-6)
    assert figures["s11_3_z75_db"] == pytest.approx(20 * np.log10(0.2), abs=1e-6)
    assert figures["s11_max_z75_db"] == pytest.approx(s11_db(2.5 * GHZ, 75.0, 0.8e-12, 75.0),
                                                      abs=1e-6)
    assert figures["s11_worst_setting_z75"] == 4
    assert figures["rfin4_z75_pf"] == pytest.approx(0.8, abs=1e-6)
    assert figures["rfin1_z75_pf"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("order", ["second_worst", "third_worst"])
def test_worst_s11_setting_either_order(case_dir, write_table, order):
    frequency = np.linspace(0.2, 2.6, 25) * GHZ
    inputs = [(52.0, 0.0), (90.0, 0.0), (70.0, 0.0), (55.0, 0.0)]
    if order == "third_worst":
        inputs[1], inputs[2] = inputs[2], inputs[1]
    figures = summarize(write_settings(case_dir, write_table, frequency, inputs=inputs))
    assert figures["s11_worst_setting"] == (2 if order == "second_worst" else 3)
    assert figures["s11_max_db"] == pytest.approx(20 * np.log10(40 / 140), abs=1e-6)


@pytest.mark.parametrize("order", ["first_step", "last_step"])
def test_worst_step_either_order(case_dir, write_table, order):
    frequency = np.linspace(0.2, 2.6, 25) * GHZ
    # step errors as (offset, slope per GHz); the middle one passes 0.9 dB only above 2.5 GHz
    errors = [(0.9, 0.0), (0.0, 0.35), (-0.5, 0.0)]
    if order == "last_step":
        errors.reverse()
    gains = [(-8.0, 0.0)]
    for offset, slope in reversed(errors):
        gains.insert(0, (gains[0][0] + 6 + offset, gains[0][1] + slope))
    figures = summarize(write_settings(case_dir, write_table, frequency, gains=gains))
    assert figures["step_err_db"] == pytest.approx(0.9, abs=1e-6)
    assert figures[f"step{'12' if order == 'first_step' else '34'}_db"] == pytest.approx(6.9)


def test_band_not_covered(case_dir, write_table):
    frequency = np.linspace(0.35, 2.5, 20) * GHZ
    with pytest.raises(MeasurementError, match="ac1.txt: data cover 0.35 to 2.5 GHz"):
        summarize(write_settings(case_dir, write_table, frequency))


def test_real_port_column(case_dir, write_table):
    frequency = np.linspace(0.3, 2.5, 5) * GHZ
    tables = write_settings(case_dir, write_table, frequency)
    write_table(case_dir / "ac2.txt", "frequency", frequency,
                [("v(src)", frequency * 0 + 1j), ("v(port)", frequency * 0 + 0.5),
                 ("v(load)", frequency * 0 + 1j)])
    tables[1] = read_table(case_dir / "ac2.txt")
    with pytest.raises(MeasurementError, match="ac2.txt: column v.port. is real"):
        summarize(tables)


def test_cli(case_dir, write_table, run_module, figures):
    frequency = np.arange(0.1, 3.0001, 0.05) * GHZ
    write_settings(case_dir, write_table, frequency)
    gains = [(offset - 0.5, slope) for offset, slope in GAINS]
    write_settings(case_dir, write_table, frequency, gains=gains, ohms=75.0)
    result = run_module("ac", folder=case_dir)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    names = ["gain1_2g5_db", "gain1_1g5_db", "gain2_1g5_db", "gain3_1g5_db", "gain4_1g5_db",
             "step12_db", "step23_db", "step34_db", "step_err_db", "s11_1_db", "s11_2_db",
             "s11_3_db", "s11_4_db", "s11_max_db", "s11_worst_setting", "rfin1_pf", "rfin2_pf",
             "rfin3_pf", "rfin4_pf"]
    assert list(values) == names + [name.replace("_db", "_z75_db").replace("_pf", "_z75_pf")
                                    .replace("setting", "setting_z75") for name in names]
    assert "s11_worst_setting = 2" in result.stdout.splitlines()
    assert values["gain1_2g5_db"] == pytest.approx(11.0, abs=1e-4)
    assert values["gain1_2g5_z75_db"] == pytest.approx(10.5, abs=1e-4)
    assert values["rfin2_pf"] == pytest.approx(0.5, abs=1e-6)
    assert values["s11_2_z75_db"] == pytest.approx(s11_db(2.5 * GHZ, 75.0, 0.5e-12, 75.0),
                                                   abs=1e-4)


@pytest.mark.parametrize("text, message", [
    (None, "ac3.txt: no such file"),
    ("", "ac3.txt: empty file"),
    (" frequency v(src) v(src) v(port) v(port) v(load) v(load)\n 1e9 1 0 0.5 0 1 zero\n",
     "ac3.txt:2: 'zero' is not a number"),
], ids=["missing", "empty", "garbled"])
def test_cli_bad_file(case_dir, write_table, run_module, assert_cli_error, text, message):
    write_settings(case_dir, write_table, np.linspace(0.3, 2.5, 5) * GHZ)
    (case_dir / "ac3.txt").unlink()
    if text is not None:
        (case_dir / "ac3.txt").write_text(text)
    assert_cli_error(run_module("ac", folder=case_dir), message)
