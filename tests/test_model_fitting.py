# =============================================================================
# test_model_fitting.py  Fit numerics of the coaxpga model
# =============================================================================

import math
import os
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
