# =============================================================================
# fit.py  Model bench: fit at the corner, run the model, compare
# =============================================================================
"""Run as a command bench of signoff from the project root:

    python3 -m model.fit            the whole fit, model_agree and NPR
    python3 -m model.fit --steps    gain and pole from AC alone, the model's steps

Three ngspice decks run in $SIGNOFF_DIR on the cells of $SIGNOFF_NETLIST: the fit
(AC and .noise from 0.3 to 2.5 GHz in each setting, with gain and pole taken from the
ends of the band), the two-tone transients of the cubic terms, and the transistors'
top gain at 1.5 GHz, which the fit never sees. The fitted model then runs in Icarus
for its gains at 1.5 GHz and for the NPR. With --steps only the AC sweeps run, and the
model, without cubic or noise, runs for its gains alone.
"""

import math
import sys
from pathlib import Path

import numpy as np

from measurement import command, db20
from measurement.ac import STEP_DB
from measurement.command import CODES, SETTINGS, BenchError, code_lines, deck, ngspice, run
from measurement.table import read_table
from measurement.twotone import phasors
from measurement.waveform import tone_phasor

from . import fitting

FIT_LOW, FIT_HIGH, HELD_OUT = 0.3e9, 2.5e9, 1.5e9
POINTS = 11                          # 0.3 to 2.5 GHz in 0.22 GHz steps, 1.5 GHz is not among them

TONE1, TONE2 = 1.50e9, 1.55e9
TONE_DBM     = {1: -21.0, 2: -18.0, 3: -15.0, 4: -15.0}     # available power per tone
TWOTONE_STOP, TWOTONE_WINDOW = 60e-9, 20e-9
TWOTONE_MAX_STEP = 8e-12

STEP_S        = 10e-12
GAIN_LEVEL_V  = 0.01
GAIN_SETTLE   = 4000
GAIN_WINDOW   = 2000
CARRIERS      = 256
NPR_WINDOW_S  = 5.12e-6
NPR_SAMPLES   = 512000
NPR_LEAD      = 5000
NPR_TOTAL_DBM = -10.0
NPR_SETTING   = 4
SEED          = 1

MODEL_DIR = Path(__file__).resolve().parent


# ---- Decks ------------------------------------------------------------------

def fit_deck(root, noise=True):
    control = []
    for setting in SETTINGS:
        control += code_lines(setting)
        control += [f"ac lin {POINTS} {FIT_LOW:g} {FIT_HIGH:g}",
                    f"wrdata fit_gain{setting}.txt v(port) v(load)"]
        if noise:
            control += [f"noise v(load) vs lin {POINTS} {FIT_LOW:g} {FIT_HIGH:g}",
                        "setplot previous",
                        f"wrdata fit_noise{setting}.txt onoise_spectrum"]
    return deck("coaxpga model fit: gain, pole and noise in the four settings", root,
                ["Vs src 0 0 ac 1"], control)


def tone_amplitude(dbm):
    # open-circuit peak of a 50 ohm source with this available power
    return math.sqrt(8.0 * fitting.PORT_OHMS * 1e-3 * 10.0 ** (dbm / 10.0))


def twotone_deck(root):
    control = []
    for setting in SETTINGS:
        amplitude = tone_amplitude(TONE_DBM[setting])
        control += code_lines(setting)
        control += [f"alter @vs1[sin] = [ 0 {amplitude:.6g} {TONE1:g} ]",
                    f"alter @vs2[sin] = [ 0 {amplitude:.6g} {TONE2:g} ]",
                    f"tran 4p {TWOTONE_STOP:g} {TWOTONE_STOP - TWOTONE_WINDOW - 1e-9:g} "
                    f"{TWOTONE_MAX_STEP:g}",
                    f"wrdata fit_twotone{setting}.txt v(port) v(load)"]
    return deck("coaxpga model fit: two tones in the four settings", root,
                [f"Vs1 tone 0   0 sin(0 0.1 {TONE1:g})",
                 f"Vs2 src  tone 0 sin(0 0.1 {TONE2:g})",
                 ".options method=gear reltol=1e-4"], control)


def check_deck(root):
    control = code_lines(1) + [f"ac lin 1 {HELD_OUT:g} {HELD_OUT:g}",
                               "wrdata check_ac.txt v(port) v(load)"]
    return deck("coaxpga top gain at 1.5 GHz, transistors", root, ["Vs src 0 0 ac 1"], control)


# ---- Fit --------------------------------------------------------------------

def magnitudes(table):
    port = table.column("v(port)", complex_values=True)
    load = table.column("v(load)", complex_values=True)
    return np.abs(load) / np.abs(port)


def band_table(folder, name):
    """A table of the fit's sweep, which must hold its points and no others."""
    table = read_table(folder / name, scale="frequency")
    grid = np.linspace(FIT_LOW, FIT_HIGH, POINTS)
    if len(table.scale) != POINTS or not np.allclose(table.scale, grid, rtol=1e-6):
        raise BenchError(f"{name} does not hold the {POINTS} points of the fit")
    return table


def gain_setting(folder, setting):
    """Gain and pole from the ends of the band, and the gain over it"""
    gain = magnitudes(band_table(folder, f"fit_gain{setting}.txt"))
    linear, pole = fitting.gain_and_pole((FIT_LOW, gain[0]), (FIT_HIGH, gain[-1]))
    return {"gain_db": 20.0 * math.log10(linear), "pole_hz": pole, "cubic": 0.0,
            "noise": 0.0}, gain


def fit_setting(folder, setting):
    fit, gain = gain_setting(folder, setting)

    # input noise over the band
    noise = band_table(folder, f"fit_noise{setting}.txt")
    density = fitting.input_noise(noise.column("onoise_spectrum", complex_values=False), gain)

    # cubic from the two tones
    table = read_table(folder / f"fit_twotone{setting}.txt", scale="time")
    tones, outputs = phasors(table, TONE1, TONE2, TWOTONE_WINDOW)
    amplitude = 0.5 * (abs(tones[0]) + abs(tones[1]))
    cubic = fitting.cubic_from_tones(*outputs, amplitude)

    return dict(fit, cubic=cubic, noise=density)


# ---- Model runs ---------------------------------------------------------------

def parameters(fits):
    lines = ["// Written by model/fit.py at the corner of the run"]
    for setting, fit in fits.items():
        lines += [f"defparam dut.GAIN{setting}_DB = {fit['gain_db']:.9g};",
                  f"defparam dut.POLE{setting}_HZ = {fit['pole_hz']:.9g};",
                  f"defparam dut.CUBIC{setting}   = {fit['cubic']:.9g};",
                  f"defparam dut.NOISE{setting}   = {fit['noise']:.9g};"]
    lines.append(f"defparam dut.SEED = {SEED};")
    return "\n".join(lines) + "\n"


def code_number(setting):
    return int("".join(map(str, CODES[setting])), 2)


def write_stimulus(path, codes, samples):
    np.savetxt(path, np.column_stack([codes, samples]), fmt=["%d", "%.9e"])


def play(folder, name, codes, samples):
    write_stimulus(folder / f"{name}_in.txt", codes, samples)
    (folder / f"{name}_out.txt").unlink(missing_ok=True)
    run(["vvp", "-n", "model.vvp", f"+in={name}_in.txt", f"+out={name}_out.txt"],
        f"{name}.log", folder, f"model run {name}")
    output = np.loadtxt(folder / f"{name}_out.txt", ndmin=1)
    if output.shape != (len(samples),):
        raise BenchError(f"model run {name} gave {output.size} of {len(samples)} samples")
    return output


def model_gains(folder):
    block = GAIN_SETTLE + GAIN_WINDOW
    time = STEP_S * np.arange(block * len(SETTINGS))
    samples = GAIN_LEVEL_V * np.cos(2.0 * np.pi * HELD_OUT * time)
    codes = np.repeat([code_number(setting) for setting in SETTINGS], block)
    output = play(folder, "gain", codes, samples)

    gains = {}
    for index, setting in enumerate(SETTINGS):
        window = slice(index * block + GAIN_SETTLE, (index + 1) * block)
        ratio = (tone_phasor(output[window], STEP_S, HELD_OUT)
                 / tone_phasor(samples[window], STEP_S, HELD_OUT))
        gains[setting] = float(db20(ratio, f"model gain in setting {setting}"))
    return gains


def model_npr(folder):
    center = round(HELD_OUT * NPR_WINDOW_S)
    bins, loaded = fitting.carrier_bins(CARRIERS, center, CARRIERS // 2)
    frame = fitting.multitone(loaded, NPR_WINDOW_S, NPR_SAMPLES, NPR_TOTAL_DBM, SEED)
    samples = np.concatenate([frame[-NPR_LEAD:], frame])     # the frame repeats, so the lead-in is its tail
    codes = np.full(len(samples), code_number(NPR_SETTING))
    output = play(folder, "npr", codes, samples)
    return fitting.npr_db(output[NPR_LEAD:], loaded, bins[CARRIERS // 2])


# ---- Bench ------------------------------------------------------------------

def compile_model(folder, fits):
    (folder / "fitted.svh").write_text(parameters(fits))
    (folder / "model.vvp").unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-I", str(folder), f"-Pplay.STEP_S={STEP_S!r}", "-o", "model.vvp",
         str(MODEL_DIR / "coaxpga.sv"), str(MODEL_DIR / "play.sv")],
        "iverilog.log", folder, "iverilog")


def step_figures(gains):
    figures = {f"model_step{s}{s + 1}_db": gains[s] - gains[s + 1] for s in SETTINGS[:-1]}
    figures["model_step_err_db"] = max(abs(gains[s] - gains[s + 1] - STEP_DB)
                                      for s in SETTINGS[:-1])
    return figures


def bench(root, folder):
    ngspice(folder, "fit", fit_deck(root),
            [f"fit_{kind}{setting}.txt" for kind in ("gain", "noise") for setting in SETTINGS])
    ngspice(folder, "twotone", twotone_deck(root), [f"fit_twotone{s}.txt" for s in SETTINGS])
    ngspice(folder, "check", check_deck(root), ["check_ac.txt"])

    fits = {setting: fit_setting(folder, setting) for setting in SETTINGS}
    transistors = float(20.0 * np.log10(magnitudes(read_table(folder / "check_ac.txt",
                                                              scale="frequency"))[0]))
    compile_model(folder, fits)
    gains = model_gains(folder)
    npr = model_npr(folder)

    figures = {"gain_err_db": abs(gains[1] - transistors),
               "npr_db": npr,
               "model_gain1_1g5_db": gains[1],
               "transistor_gain1_1g5_db": transistors}
    figures.update(step_figures(gains))
    for setting, fit in fits.items():
        figures[f"fit_gain{setting}_db"] = fit["gain_db"]
        figures[f"fit_pole{setting}_ghz"] = fit["pole_hz"] / 1e9
        figures[f"fit_iip3_{setting}_dbm"] = fitting.intercept_dbm(fit["cubic"])
        figures[f"fit_noise{setting}_nv"] = fit["noise"] * 1e9
    return figures


def steps_bench(root, folder):
    ngspice(folder, "fit", fit_deck(root, noise=False),
            [f"fit_gain{setting}.txt" for setting in SETTINGS])
    fits = {setting: gain_setting(folder, setting)[0] for setting in SETTINGS}
    compile_model(folder, fits)
    return step_figures(model_gains(folder))


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if arguments not in ([], ["--steps"]):
        print(f"model.fit: error: unknown arguments {' '.join(arguments)}", file=sys.stderr)
        return 1
    return command.main("model.fit", steps_bench if arguments else bench)


if __name__ == "__main__":
    sys.exit(main())
