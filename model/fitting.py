# =============================================================================
# fitting.py  Gain, pole, cubic, noise and NPR of the coaxpga model
# =============================================================================

import math

import numpy as np

from measurement import MeasurementError

PORT_OHMS  = 50.0
LOAD_OHMS  = 100.0
OUTPUT_CAP = 20e-12


def _finite(values, what):
    values = np.asarray(values)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError(f"{what} is empty or not finite")
    return values


# ---- Output high-pass ---------------------------------------------------------

def high_pass(frequency, tau=LOAD_OHMS * OUTPUT_CAP):
    """Magnitude of s tau / (1 + s tau)."""
    x = 2.0 * np.pi * np.asarray(frequency) * tau
    return x / np.sqrt(1.0 + x * x)


# ---- Gain and pole ------------------------------------------------------------

def gain_and_pole(low, high, tau=LOAD_OHMS * OUTPUT_CAP):
    """Gain and pole of |H| = gain / sqrt(1 + (f / pole)^2) times the high-pass.

    low and high are (frequency, linear magnitude) pairs. Returns (gain, pole in Hz).
    """
    (f1, m1), (f2, m2) = low, high
    _finite([f1, m1, f2, m2], "gain fit input")
    if not 0.0 < f1 < f2:
        raise MeasurementError("gain fit needs 0 < f_low < f_high")
    if m1 <= 0.0 or m2 <= 0.0:
        raise MeasurementError("gain fit needs positive magnitudes")

    # with the high-pass taken out, ratio = (1 + f2^2 a) / (1 + f1^2 a) and a = 1 / pole^2
    r1 = m1 / high_pass(f1, tau)
    r2 = m2 / high_pass(f2, tau)
    ratio = (r1 / r2) ** 2
    a = (ratio - 1.0) / (f2 * f2 - ratio * f1 * f1)
    if not ratio > 1.0 or not a > 0.0:
        raise MeasurementError(f"no real pole: the gain does not fall from "
                               f"{f1 / 1e9:.4g} to {f2 / 1e9:.4g} GHz as one pole can")
    return r1 * math.sqrt(1.0 + f1 * f1 * a), 1.0 / math.sqrt(a)


def one_pole(frequency, gain, pole, tau=LOAD_OHMS * OUTPUT_CAP):
    frequency = np.asarray(frequency)
    return gain / np.sqrt(1.0 + (frequency / pole) ** 2) * high_pass(frequency, tau)


# ---- Cubic term from two tones ------------------------------------------------

def cubic_from_tones(first, second, lower, upper, amplitude):
    """Cubic coefficient c of y = g (x + c x^3) from output phasors of a two-tone test.

    first and second are the phasors of the tones, lower and upper those of the
    products at 2 f1 - f2 and 2 f2 - f1, and amplitude is the peak of each tone at the
    input. The size is the mean of both products. The sign comes from their phase
    against the tones, taken over both, because memory in the circuit turns the two
    products apart.
    """
    _finite([first, second, lower, upper, amplitude], "two-tone input")
    if amplitude <= 0.0 or first == 0.0 or second == 0.0:
        raise MeasurementError("two-tone fit needs nonzero tones")

    # With q = (3/4) c A^2, each tone comes out as g A (1 + 3 q) and each product as
    # g A q, so r = Y_L Y_2 / Y_1^2 = q / (1 + 3 q), and the same with the tones swapped.
    ratios = [lower * second / (first * first), upper * first / (second * second)]
    size = 0.5 * (abs(ratios[0]) + abs(ratios[1]))
    r = size if (ratios[0] + ratios[1]).real >= 0.0 else -size
    if 3.0 * r >= 1.0:
        raise MeasurementError("the third-order products are as large as the tones")
    q = r / (1.0 - 3.0 * r)
    return q * 4.0 / (3.0 * amplitude * amplitude)


def intercept_dbm(cubic):
    """Input intercept of one tone in dBm at a matched port, from c of y = g (x + c x^3)."""
    if not math.isfinite(cubic) or cubic == 0.0:
        raise MeasurementError("the cubic term is zero or not finite")
    amplitude = math.sqrt(4.0 / (3.0 * abs(cubic)))
    return 10.0 * math.log10(amplitude * amplitude / (2.0 * PORT_OHMS) / 1e-3)


# ---- Input noise --------------------------------------------------------------

def input_noise(output_density, gain):
    """Input-referred white noise in V/sqrt(Hz): output densities over the gain, power mean."""
    output_density = _finite(output_density, "output noise")
    gain = np.abs(_finite(gain, "gain"))
    if output_density.shape != gain.shape:
        raise MeasurementError("output noise and gain differ in length")
    if np.any(gain == 0.0) or np.any(output_density < 0.0):
        raise MeasurementError("zero gain or negative noise density")
    return float(np.sqrt(np.mean((output_density / gain) ** 2)))


# ---- Multitone and NPR --------------------------------------------------------

def carrier_bins(count, center_bin, notch):
    """Bins of count carriers around center_bin, one a bin, without the notched one."""
    bins = center_bin - count // 2 + np.arange(count)
    if not 0 <= notch < count:
        raise MeasurementError("the notched carrier is outside the carriers")
    return bins, np.delete(bins, notch)


def multitone(bins, window, samples, total_dbm, seed):
    """Carriers on the given bins of a window of samples, seeded phases, total power at 50 ohm."""
    if len(bins) == 0:
        raise MeasurementError("no carriers")
    random = np.random.default_rng(seed)
    phases = random.uniform(0.0, 2.0 * np.pi, len(bins))
    power = 1e-3 * 10.0 ** (total_dbm / 10.0) / len(bins)
    amplitude = math.sqrt(2.0 * PORT_OHMS * power)
    time = window / samples * np.arange(samples)
    signal = np.zeros(samples)
    for frequency_bin, phase in zip(bins, phases):
        signal += amplitude * np.cos(2.0 * np.pi * frequency_bin / window * time + phase)
    return signal


def npr_db(samples, loaded, notch):
    """Mean power of the loaded carrier bins over the power in the notched bin, in dB.

    The samples must span exactly the coherent window of the carriers.
    """
    samples = _finite(samples, "output samples")
    spectrum = np.abs(np.fft.rfft(samples)) ** 2
    bins = np.append(loaded, notch)
    if np.any(bins < 1) or np.any(bins >= len(spectrum)):
        raise MeasurementError("a carrier lies outside the spectrum of the samples")
    floor = spectrum[notch]
    if floor <= 0.0:
        raise MeasurementError("the notched bin is empty")
    return 10.0 * math.log10(np.mean(spectrum[loaded]) / floor)
