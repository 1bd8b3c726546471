# =============================================================================
# fitting.py  Gain, pole, cubic, noise and NPR of the coaxpga model
# =============================================================================

import math

import numpy as np
from scipy.optimize import least_squares

from measurement import MeasurementError
from measurement.command import PORTS, SETTINGS

PORT_OHMS  = 50.0
LOAD_OHMS  = 100.0
OUTPUT_CAP = 20e-12

SHELF_MIN_HZ  = 1e6
SHELF_MAX_HZ  = 1e9
POLE_RANGE_HZ = (0.5e9, 500e9)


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


# ---- Low-frequency shelf --------------------------------------------------------

def shelf(frequency, zero, pole):
    """Magnitude of (s + 2 pi zero) / (s + 2 pi pole): unity well above the pole."""
    frequency = np.asarray(frequency)
    return np.sqrt((frequency ** 2 + zero ** 2) / (frequency ** 2 + pole ** 2))


def response(frequency, gain, pole, shelf_zero, shelf_pole, tau=LOAD_OHMS * OUTPUT_CAP):
    """The model's magnitude: gain, one pole, the low-frequency shelf and the output high-pass."""
    return one_pole(frequency, gain, pole, tau) * shelf(frequency, shelf_zero, shelf_pole)


def gain_pole_shelf(frequency, magnitude, tau=LOAD_OHMS * OUTPUT_CAP):
    """Gain, pole, shelf zero and shelf pole fitted to a sweep, least squares in dB.

    Returns a dict with gain (linear) and pole, shelf_zero and shelf_pole in Hz. The shelf
    zero never exceeds its pole, and a shelf with no fall of its own comes back with the
    zero on the pole.
    """
    frequency = _finite(frequency, "fit frequencies").astype(float)
    magnitude = _finite(magnitude, "fit magnitudes").astype(float)
    if frequency.shape != magnitude.shape or frequency.size < 5:
        raise MeasurementError("the shelf fit needs five or more points of frequency and gain")
    if np.any(frequency <= 0.0) or np.any(np.diff(frequency) <= 0.0):
        raise MeasurementError("the shelf fit needs rising positive frequencies")
    if np.any(magnitude <= 0.0):
        raise MeasurementError("the shelf fit needs positive magnitudes")
    measured = 20.0 * np.log10(magnitude)

    # x = (gain dB, ln pole, ln shelf pole, zero over shelf pole)
    def residual(x):
        shelf_pole = math.exp(x[2])
        model = response(frequency, 10.0 ** (x[0] / 20.0), math.exp(x[1]), x[3] * shelf_pole,
                         shelf_pole, tau)
        return 20.0 * np.log10(model) - measured

    try:
        gain, pole = gain_and_pole((frequency[0], magnitude[0]), (frequency[-1], magnitude[-1]), tau)
    except MeasurementError:
        gain, pole = magnitude[-1] / high_pass(frequency[-1], tau), frequency[-1] * 3.0
    pole = min(max(pole, POLE_RANGE_HZ[0] * 1.01), POLE_RANGE_HZ[1] * 0.99)
    lower = [-100.0, math.log(POLE_RANGE_HZ[0]), math.log(SHELF_MIN_HZ), 0.0]
    upper = [100.0, math.log(POLE_RANGE_HZ[1]), math.log(SHELF_MAX_HZ), 1.0]

    # Several starts, because a shelf well below the band leaves its zero and pole
    # nearly interchangeable, and one start can stall on that ridge.
    best = None
    for shelf_start in (0.05e9, 0.15e9, 0.4e9):
        for ratio in (0.3, 0.9):
            start = [20.0 * math.log10(gain), math.log(pole), math.log(shelf_start), ratio]
            result = least_squares(residual, start, bounds=(lower, upper), x_scale=[1.0, 1.0, 1.0, 0.3],
                                   xtol=1e-12, ftol=1e-12, gtol=1e-12)
            if best is None or result.cost < best.cost:
                best = result
    if not best.success:
        raise MeasurementError(f"the shelf fit did not converge: {best.message}")
    x = best.x
    shelf_pole = math.exp(x[2])
    return {"gain": 10.0 ** (x[0] / 20.0), "pole": math.exp(x[1]), "shelf_zero": x[3] * shelf_pole,
            "shelf_pole": shelf_pole, "rms_db": float(np.sqrt(np.mean(best.fun ** 2)))}


# ---- Parameter names ------------------------------------------------------------

def parameter_name(kind, setting, ohms, unit=""):
    """Name of one parameter of the model: GAIN1_DB at 50 ohm, GAIN1_Z75_DB at 75 ohm."""
    if setting not in SETTINGS or ohms not in PORTS:
        raise MeasurementError(f"no model parameter for setting {setting} at {ohms} ohm")
    name = f"{kind}{setting}" + ("_Z75" if ohms == 75 else "")
    return f"{name}_{unit}" if unit else name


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
    bins = np.asarray(bins)
    if len(bins) == 0:
        raise MeasurementError("no carriers")
    if np.any(bins < 1) or np.any(2 * bins >= samples):
        raise MeasurementError("a carrier lies outside the spectrum of the samples")
    random = np.random.default_rng(seed)
    phases = random.uniform(0.0, 2.0 * np.pi, len(bins))
    power = 1e-3 * 10.0 ** (total_dbm / 10.0) / len(bins)
    amplitude = math.sqrt(2.0 * PORT_OHMS * power)

    # one inverse FFT in place of a cosine for each carrier
    spectrum = np.zeros(samples // 2 + 1, dtype=complex)
    np.add.at(spectrum, bins, 0.5 * samples * amplitude * np.exp(1j * phases))
    return np.fft.irfft(spectrum, samples)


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
