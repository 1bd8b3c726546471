# =============================================================================
# test_model_fitting.py  Fit numerics of the coaxpga model
# =============================================================================

import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from measurement import MeasurementError
from measurement.waveform import tone_phasor
from model import fit, fitting

F1, F2 = 1.50e9, 1.55e9


# ---- Gain and pole ------------------------------------------------------------

@pytest.mark.parametrize("gain, pole", [(3.3, 3.9e9), (0.35, 6.0e9)])
def test_gain_and_pole_recovered(gain, pole):
    low = (0.3e9, float(fitting.one_pole(0.3e9, gain, pole)))
    high = (2.5e9, float(fitting.one_pole(2.5e9, gain, pole)))

    fitted_gain, fitted_pole = fitting.gain_and_pole(low, high)

    assert fitted_gain == pytest.approx(gain, rel=1e-9)
    assert fitted_pole == pytest.approx(pole, rel=1e-9)


def test_high_pass_is_taken_out():
    # 20 pF into 100 ohm takes 0.3 dB at 0.3 GHz and almost nothing at 2.5 GHz
    assert 20 * math.log10(fitting.high_pass(0.3e9)) == pytest.approx(-0.30, abs=0.01)
    assert 20 * math.log10(fitting.high_pass(2.5e9)) == pytest.approx(-0.01, abs=0.01)

    # a fit without it reads the gain low by that much
    low = (0.3e9, float(fitting.one_pole(0.3e9, 3.0, 4e9)))
    high = (2.5e9, float(fitting.one_pole(2.5e9, 3.0, 4e9)))
    plain, _ = fitting.gain_and_pole(low, high, tau=1.0)
    assert 20 * math.log10(3.0 / plain) == pytest.approx(0.29, abs=0.02)


@pytest.mark.parametrize("low, high", [
    ((0.3e9, 1.0), (2.5e9, 2.0)),           # rises with frequency
    ((2.5e9, 2.0), (0.3e9, 1.0)),           # frequencies swapped
    ((0.3e9, 0.0), (2.5e9, 1.0)),
    ((0.3e9, float("nan")), (2.5e9, 1.0)),
])
def test_gain_and_pole_garbled(low, high):
    with pytest.raises(MeasurementError):
        fitting.gain_and_pole(low, high)


# ---- Low-frequency shelf ---------------------------------------------------------

BAND = np.linspace(0.3e9, 2.5e9, 11)


def test_shelf_ends():
    assert fitting.shelf(0.0, 0.1e9, 0.4e9) == pytest.approx(0.25)
    assert fitting.shelf(1e15, 0.1e9, 0.4e9) == pytest.approx(1.0)
    assert fitting.shelf(0.3e9, 0.0, 0.3e9) == pytest.approx(1 / math.sqrt(2))


@pytest.mark.parametrize("gain, pole, zero, shelf_pole", [
    (3.55, 4.6e9, 0.10e9, 0.30e9),          # well inside the reach of the band
    (3.55, 4.6e9, 0.17e9, 0.20e9),          # as fitted to the top setting at tt
    (0.40, 8.2e9, 0.0, 0.15e9),             # a plain high-pass
])
def test_shelf_fit_recovers_known_terms(gain, pole, zero, shelf_pole):
    magnitude = fitting.response(BAND, gain, pole, zero, shelf_pole)
    fit = fitting.gain_pole_shelf(BAND, magnitude)

    assert fit["gain"] == pytest.approx(gain, rel=1e-4)
    assert fit["pole"] == pytest.approx(pole, rel=1e-3)
    assert fit["shelf_zero"] == pytest.approx(zero, abs=2e6)
    assert fit["shelf_pole"] == pytest.approx(shelf_pole, rel=1e-2)
    assert fit["rms_db"] < 1e-5


def test_shelf_fit_holds_out_the_center():
    # the two-point fit of the ends reads the shelf as gain and misses 1.5 GHz by 0.2 dB
    magnitude = fitting.response(BAND, 3.55, 4.6e9, 0.17e9, 0.20e9)
    truth = 20 * math.log10(fitting.response(1.5e9, 3.55, 4.6e9, 0.17e9, 0.20e9))

    fit = fitting.gain_pole_shelf(BAND, magnitude)
    shelf_db = 20 * math.log10(fitting.response(1.5e9, fit["gain"], fit["pole"], fit["shelf_zero"],
                                                fit["shelf_pole"]))
    ends = fitting.gain_and_pole((BAND[0], magnitude[0]), (BAND[-1], magnitude[-1]))
    ends_db = 20 * math.log10(fitting.one_pole(1.5e9, *ends))

    assert shelf_db == pytest.approx(truth, abs=1e-4)
    assert abs(ends_db - truth) > 0.15


def test_shelf_fit_without_a_shelf():
    magnitude = fitting.one_pole(BAND, 1.8, 5.6e9)
    fit = fitting.gain_pole_shelf(BAND, magnitude)

    assert fit["gain"] == pytest.approx(1.8, rel=1e-4)
    assert fit["pole"] == pytest.approx(5.6e9, rel=1e-3)
    assert fit["shelf_zero"] <= fit["shelf_pole"]
    assert abs(20 * math.log10(fitting.shelf(BAND[0], fit["shelf_zero"], fit["shelf_pole"]))) < 1e-3


@pytest.mark.parametrize("frequency, magnitude", [
    (BAND[:4], np.ones(4)),                                   # too few points
    (BAND, np.append(np.ones(10), 0.0)),
    (BAND, np.append(np.ones(10), np.nan)),
    (BAND[::-1], np.ones(11)),                                # falling frequencies
    (BAND, np.ones(10)),
])
def test_shelf_fit_garbled(frequency, magnitude):
    with pytest.raises(MeasurementError):
        fitting.gain_pole_shelf(frequency, magnitude)


# ---- Parameter names ------------------------------------------------------------

KINDS = (("GAIN", "DB"), ("POLE", "HZ"), ("SHELF_ZERO", "HZ"), ("SHELF_POLE", "HZ"), ("NOISE", ""))


def test_parameter_names_of_eight_pairs():
    assert fitting.parameter_name("GAIN", 1, 50, "DB") == "GAIN1_DB"
    assert fitting.parameter_name("GAIN", 1, 75, "DB") == "GAIN1_Z75_DB"
    assert fitting.parameter_name("SHELF_POLE", 4, 75, "HZ") == "SHELF_POLE4_Z75_HZ"
    assert fitting.parameter_name("NOISE", 3, 75) == "NOISE3_Z75"

    names = [fitting.parameter_name(kind, setting, ohms, unit) for kind, unit in KINDS
             for setting, ohms in fit.PAIRS]
    assert len(fit.PAIRS) == 8
    assert len(set(names)) == len(names) == 40

    with pytest.raises(MeasurementError):
        fitting.parameter_name("GAIN", 5, 50, "DB")
    with pytest.raises(MeasurementError):
        fitting.parameter_name("GAIN", 1, 100, "DB")


def test_written_parameters_are_declared_in_the_model():
    declared = set(re.findall(r"parameter\s+real\s+(\w+)", (fit.MODEL_DIR / "coaxpga.sv").read_text()))
    entry = {"gain_db": 1.0, "pole_hz": 5e9, "zero_hz": 0.1e9, "shelf_hz": 0.2e9, "noise": 1e-9,
             "cubic": 0.0}
    fits = {pair: dict(entry, cubic=-0.1 if pair == fit.CUBIC_PAIR else 0.0) for pair in fit.PAIRS}
    written = re.findall(r"defparam dut\.(\w+)", fit.parameters(fits))

    assert written.count("CUBIC4") == 1
    assert not [name for name in written if name.startswith("CUBIC") and name != "CUBIC4"]
    assert set(written) - {"SEED"} <= declared
    assert len(written) == 42


def test_code_numbers_hold_port_and_power_down_low():
    # {pd, z75, hg, att, t1, t2, t3}
    assert fit.code_number(1, 50) == 0b0010000
    assert fit.code_number(4, 50) == 0b0001001
    assert fit.code_number(1, 75) == 0b0110000
    assert fit.code_number(3, 75) == 0b0101010


# ---- Cubic from two tones -------------------------------------------------------

def two_tone_phasors(gain, cubic, amplitude, delay=0.0):
    step = 1e-12
    time = step * np.arange(20000)            # 20 ns, whole periods of every tone
    x = amplitude * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time + 0.9))
    y = gain * (x + cubic * x ** 3)
    shift = int(round(delay / step))
    y = np.roll(y, shift)
    return [tone_phasor(y, step, f) for f in (F1, F2, 2 * F1 - F2, 2 * F2 - F1)]


@pytest.mark.parametrize("cubic", [-0.13, -2.0, -20.0, 0.5])
def test_cubic_recovered_with_sign(cubic):
    # at c = -20 the tones are compressed by 1 dB, which the fit takes out
    amplitude = 0.05
    phasors = two_tone_phasors(2.0, cubic, amplitude)
    assert fitting.cubic_from_tones(*phasors, amplitude) == pytest.approx(cubic, rel=1e-3)


def test_cubic_survives_a_delay():
    # a delay of 50 ps turns each phasor, but the ratio of the products keeps its sign
    phasors = two_tone_phasors(2.0, -0.5, 0.05, delay=50e-12)
    assert fitting.cubic_from_tones(*phasors, 0.05) == pytest.approx(-0.5, rel=0.01)


def test_cubic_garbled():
    phasors = two_tone_phasors(2.0, -0.5, 0.05)
    with pytest.raises(MeasurementError):
        fitting.cubic_from_tones(*phasors, 0.0)
    with pytest.raises(MeasurementError):
        fitting.cubic_from_tones(phasors[0], phasors[1], complex("nan"), phasors[3], 0.05)
    with pytest.raises(MeasurementError):
        fitting.cubic_from_tones(phasors[0], phasors[1], 10 * phasors[0], phasors[3], 0.05)


def test_cubic_sign_from_both_products():
    # memory turns the lower product by +60 and the upper by -100 degrees
    lower, upper = two_tone_phasors(2.0, -0.5, 0.05)[2:]
    first, second = two_tone_phasors(2.0, -0.5, 0.05)[:2]
    turned = (lower * np.exp(1j * np.pi / 3), upper * np.exp(-1j * np.pi * 100 / 180))
    cubic = fitting.cubic_from_tones(first, second, *turned, 0.05)
    assert cubic == pytest.approx(-0.5, rel=1e-3)


def test_intercept_of_known_cubic():
    # c = -4/3 puts the intercept at 1 V peak, 10 mW into 50 ohm
    assert fitting.intercept_dbm(-4.0 / 3.0) == pytest.approx(10.0, abs=1e-9)
    with pytest.raises(MeasurementError):
        fitting.intercept_dbm(0.0)


# ---- Input noise ----------------------------------------------------------------

def test_input_noise_power_mean():
    output = np.array([4e-9, 6e-9])
    gain = np.array([2.0, 2.0])
    assert fitting.input_noise(output, gain) == pytest.approx(math.sqrt((4 + 9) / 2) * 1e-9)


@pytest.mark.parametrize("output, gain", [
    (np.array([1e-9, 2e-9]), np.array([1.0])),
    (np.array([1e-9, float("nan")]), np.array([1.0, 1.0])),
    (np.array([1e-9, 1e-9]), np.array([1.0, 0.0])),
    (np.array([]), np.array([])),
])
def test_input_noise_garbled(output, gain):
    with pytest.raises(MeasurementError):
        fitting.input_noise(output, gain)


# ---- Multitone and NPR ----------------------------------------------------------

WINDOW, SAMPLES, CENTER = 5.12e-6, 65536, 7680


def test_multitone_power_and_bins():
    bins, loaded = fitting.carrier_bins(256, CENTER, 128)
    assert len(loaded) == 255 and CENTER not in loaded
    assert bins[0] == CENTER - 128 and bins[-1] == CENTER + 127

    signal = fitting.multitone(loaded, WINDOW, SAMPLES * 4, -10.0, seed=3)
    watts = np.mean(signal ** 2) / fitting.PORT_OHMS
    assert 10 * math.log10(watts / 1e-3) == pytest.approx(-10.0, abs=0.05)

    spectrum = np.abs(np.fft.rfft(signal))
    assert spectrum[CENTER] < 1e-6 * spectrum[loaded].max()


def test_npr_of_known_notch():
    bins, loaded = fitting.carrier_bins(256, CENTER, 128)
    signal = fitting.multitone(loaded, WINDOW, SAMPLES * 4, -10.0, seed=3)
    carrier = math.sqrt(2 * 50 * 1e-4 / 255)
    time = WINDOW / (SAMPLES * 4) * np.arange(SAMPLES * 4)

    # a tone 40 dB below each carrier in the notch
    signal += 0.01 * carrier * np.cos(2 * np.pi * CENTER / WINDOW * time)
    assert fitting.npr_db(signal, loaded, CENTER) == pytest.approx(40.0, abs=0.01)


def test_npr_garbled():
    bins, loaded = fitting.carrier_bins(256, CENTER, 128)
    signal = fitting.multitone(loaded, WINDOW, SAMPLES, -10.0, seed=3)
    with pytest.raises(MeasurementError):
        fitting.npr_db(signal[:1000], loaded, CENTER)         # the carriers lie above the spectrum
    with pytest.raises(MeasurementError):
        fitting.npr_db(np.append(signal, np.nan), loaded, CENTER)
    with pytest.raises(MeasurementError):
        fitting.npr_db(np.zeros(SAMPLES), loaded, CENTER)
    with pytest.raises(MeasurementError):
        fitting.carrier_bins(256, CENTER, 256)


# ---- Bench ---------------------------------------------------------------------

def test_fit_grid_holds_out_the_center():
    grid = np.linspace(fit.FIT_LOW, fit.FIT_HIGH, fit.POINTS)
    assert grid[0] == fit.FIT_LOW and grid[-1] == fit.FIT_HIGH
    assert np.min(np.abs(grid - fit.HELD_OUT)) > 50e6


def test_bench_outside_signoff_fails():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "model.fit"], cwd=fit.MODEL_DIR.parent, env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_HEADER is not set" in result.stderr
