# =============================================================================
# fit.py  Model bench: fit at the corner, run the model, compare
# =============================================================================
"""Run as a command bench of signoff from the project root:

    python3 -m model.fit            the whole fit, model_agree and NPR
    python3 -m model.fit --steps    gain, pole and shelf from AC alone, the model's steps and its 75 ohm gains

Two ngspice decks run in $SIGNOFF_DIR on the cells of $SIGNOFF_NETLIST: the fit
(AC and .noise from 0.3 to 2.5 GHz in each setting at each port, with gain, pole and
low-frequency shelf fitted over the band), which ends with the transistors' top gain at
1.5 GHz that the fit never sees, and the two-tone transient of the cubic term in
setting 4 at 50 ohm.
The fitted model then runs in Icarus for its gains at 1.5 GHz and for the NPR. With
--steps only the AC sweeps run, the transistors' gains at 1.5 GHz from a 75 ohm port
are added, and the model, without cubic or noise, runs for its gains alone.
"""

import math
import sys
from pathlib import Path

import numpy as np

from measurement import command, db20
from measurement.ac import PORTS as PORT_SUFFIX, STEP_DB
from measurement.command import (CODES, PORTS, SETTINGS, BenchError, code_lines, deck, ngspice,
                                 port_lines, run)
from measurement.table import read_table
from measurement.twotone import phasors
from measurement.waveform import tone_phasor

from . import fitting

FIT_LOW, FIT_HIGH, HELD_OUT = 0.3e9, 2.5e9, 1.5e9
POINTS = 11                          # 0.3 to 2.5 GHz in 0.22 GHz steps, 1.5 GHz is not among them

PAIRS = tuple((setting, ohms) for ohms in PORTS for setting in SETTINGS)

TONE1, TONE2 = 1.50e9, 1.55e9
TONE_DBM     = -15.0                 # available power per tone
CUBIC_PAIR   = (4, 50)               # the NPR's, and the only one any row reads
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

# Every sweep solves its own operating point. The first Newton attempt never converges on
# this circuit, so it is skipped, and gmin steps of 3 take half the iterations of steps of
# 10 to the same point.
OP_OPTIONS = "noopiter gminfactor=3"


# ---- Decks ------------------------------------------------------------------

def tag(setting, ohms):
    return f"{setting}_{ohms}"


def fit_deck(root, noise=True, checked=()):
    """The fit's sweeps, then the transistors' gains at 1.5 GHz for the pairs checked"""
    control = []
    for ohms in PORTS:
        control += port_lines(ohms)
        for setting in SETTINGS:
            control += code_lines(setting)
            control += [f"ac lin {POINTS} {FIT_LOW:g} {FIT_HIGH:g}",
                        f"wrdata fit_gain{tag(setting, ohms)}.txt v(port) v(load)"]
            if noise:
                control += [f"noise v(load) vs lin {POINTS} {FIT_LOW:g} {FIT_HIGH:g}",
                            "setplot previous",
                            f"wrdata fit_noise{tag(setting, ohms)}.txt onoise_spectrum"]
    for setting, ohms in checked:
        control += port_lines(ohms) + code_lines(setting)
        control += [f"ac lin 1 {HELD_OUT:g} {HELD_OUT:g}",
                    f"wrdata check_ac{tag(setting, ohms)}.txt v(port) v(load)"]
    return deck("coaxpga model fit: gain, pole, shelf and noise in the four settings at each port",
                root, ["Vs src 0 0 ac 1", f".options {OP_OPTIONS}"], control)


def tone_amplitude(dbm):
    # open-circuit peak of a 50 ohm source with this available power
    return math.sqrt(8.0 * fitting.PORT_OHMS * 1e-3 * 10.0 ** (dbm / 10.0))


def twotone_deck(root):
    setting, ohms = CUBIC_PAIR
    amplitude = tone_amplitude(TONE_DBM)
    control = port_lines(ohms) + code_lines(setting)
    control += [f"alter @vs1[sin] = [ 0 {amplitude:.6g} {TONE1:g} ]",
                f"alter @vs2[sin] = [ 0 {amplitude:.6g} {TONE2:g} ]",
                f"tran 4p {TWOTONE_STOP:g} {TWOTONE_STOP - TWOTONE_WINDOW - 1e-9:g} "
                f"{TWOTONE_MAX_STEP:g}",
                f"wrdata fit_twotone{tag(setting, ohms)}.txt v(port) v(load)"]
    return deck(f"coaxpga model fit: two tones in setting {setting} at {ohms} ohm", root,
                [f"Vs1 tone 0   0 sin(0 0.1 {TONE1:g})",
                 f"Vs2 src  tone 0 sin(0 0.1 {TONE2:g})",
                 f".options method=gear reltol=1e-4 {OP_OPTIONS}"], control)


def transistor_gains(folder, pairs):
    return {pair: float(20.0 * np.log10(magnitudes(read_table(folder / f"check_ac{tag(*pair)}.txt",
                                                               scale="frequency"))[0]))
            for pair in pairs}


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


def gain_setting(folder, setting, ohms):
    """Gain, pole and shelf fitted over the band, and the gain over it"""
    table = band_table(folder, f"fit_gain{tag(setting, ohms)}.txt")
    gain = magnitudes(table)
    fit = fitting.gain_pole_shelf(table.scale, gain)
    return {"gain_db": 20.0 * math.log10(fit["gain"]), "pole_hz": fit["pole"],
            "zero_hz": fit["shelf_zero"], "shelf_hz": fit["shelf_pole"], "rms_db": fit["rms_db"],
            "cubic": 0.0, "noise": 0.0}, gain


def fit_setting(folder, setting, ohms):
    fit, gain = gain_setting(folder, setting, ohms)

    # input noise over the band
    noise = band_table(folder, f"fit_noise{tag(setting, ohms)}.txt")
    fit["noise"] = fitting.input_noise(noise.column("onoise_spectrum", complex_values=False), gain)

    # cubic from the two tones
    if (setting, ohms) == CUBIC_PAIR:
        table = read_table(folder / f"fit_twotone{tag(setting, ohms)}.txt", scale="time")
        tones, outputs = phasors(table, TONE1, TONE2, TWOTONE_WINDOW)
        amplitude = 0.5 * (abs(tones[0]) + abs(tones[1]))
        fit["cubic"] = fitting.cubic_from_tones(*outputs, amplitude)
    return fit


# ---- Model runs ---------------------------------------------------------------

def parameters(fits):
    lines = ["// Written by model/fit.py at the corner of the run"]
    for (setting, ohms), fit in fits.items():
        for kind, unit, key in (("GAIN", "DB", "gain_db"), ("POLE", "HZ", "pole_hz"),
                                ("SHELF_ZERO", "HZ", "zero_hz"), ("SHELF_POLE", "HZ", "shelf_hz"),
                                ("NOISE", "", "noise")):
            name = fitting.parameter_name(kind, setting, ohms, unit)
            lines.append(f"defparam dut.{name:<18} = {fit[key]:.9g};")
    cubic = fits.get(CUBIC_PAIR, {}).get("cubic", 0.0)
    lines.append(f"defparam dut.{fitting.parameter_name('CUBIC', *CUBIC_PAIR):<18} = {cubic:.9g};")
    lines.append(f"defparam dut.SEED = {SEED};")
    return "\n".join(lines) + "\n"


def code_number(setting, ohms):
    """The pins {pd, z75, hg, att, t1, t2, t3} as play.sv reads them"""
    return int("".join(map(str, (0, int(ohms == 75), *CODES[setting]))), 2)


def write_stimulus(path, codes, samples):
    Path(path).write_text("".join(f"{code:d} {sample:.9e}\n"
                                  for code, sample in zip(np.asarray(codes).tolist(),
                                                          np.asarray(samples).tolist())))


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
    time = STEP_S * np.arange(block * len(PAIRS))
    samples = GAIN_LEVEL_V * np.cos(2.0 * np.pi * HELD_OUT * time)
    codes = np.repeat([code_number(*pair) for pair in PAIRS], block)
    output = play(folder, "gain", codes, samples)

    gains = {}
    for index, (setting, ohms) in enumerate(PAIRS):
        window = slice(index * block + GAIN_SETTLE, (index + 1) * block)
        ratio = (tone_phasor(output[window], STEP_S, HELD_OUT)
                 / tone_phasor(samples[window], STEP_S, HELD_OUT))
        gains[setting, ohms] = float(db20(ratio, f"model gain in setting {setting} at {ohms} ohm"))
    return gains


def model_npr(folder):
    center = round(HELD_OUT * NPR_WINDOW_S)
    bins, loaded = fitting.carrier_bins(CARRIERS, center, CARRIERS // 2)
    frame = fitting.multitone(loaded, NPR_WINDOW_S, NPR_SAMPLES, NPR_TOTAL_DBM, SEED)
    samples = np.concatenate([frame[-NPR_LEAD:], frame])     # the frame repeats, so the lead-in is its tail
    codes = np.full(len(samples), code_number(NPR_SETTING, 50))
    output = play(folder, "npr", codes, samples)
    return fitting.npr_db(output[NPR_LEAD:], loaded, bins[CARRIERS // 2])


# ---- Bench ------------------------------------------------------------------

def compile_model(folder, fits):
    (folder / "fitted.svh").write_text(parameters(fits))
    (folder / "model.vvp").unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-I", str(folder), f"-Pplay.STEP_S={STEP_S!r}", "-o", "model.vvp",
         str(MODEL_DIR / "coaxpga.sv"), str(MODEL_DIR / "play.sv")],
        "iverilog.log", folder, "iverilog")


def suffix(ohms):
    return PORT_SUFFIX[ohms]


def step_figures(gains, ohms):
    steps = {s: gains[s, ohms] - gains[s + 1, ohms] for s in SETTINGS[:-1]}
    figures = {f"model_step{s}{s + 1}{suffix(ohms)}_db": step for s, step in steps.items()}
    figures[f"model_step_err{suffix(ohms)}_db"] = max(abs(step - STEP_DB) for step in steps.values())
    return figures


def fit_figures(fits):
    figures = {}
    for (setting, ohms), fit in fits.items():
        name = f"{setting}{suffix(ohms)}"
        figures[f"fit_gain{name}_db"] = fit["gain_db"]
        figures[f"fit_pole{name}_ghz"] = fit["pole_hz"] / 1e9
        figures[f"fit_shelf_zero{name}_ghz"] = fit["zero_hz"] / 1e9
        figures[f"fit_shelf_pole{name}_ghz"] = fit["shelf_hz"] / 1e9
        figures[f"fit_rms{name}_db"] = fit["rms_db"]
        if fit["noise"] > 0.0:
            figures[f"fit_noise{name}_nv"] = fit["noise"] * 1e9
        if fit["cubic"] != 0.0:
            figures[f"fit_iip3_{name}_dbm"] = fitting.intercept_dbm(fit["cubic"])
    return figures


def bench(root, folder):
    top = (1, 50)
    ngspice(folder, "fit", fit_deck(root, checked=[top]),
            [f"fit_{kind}{tag(*pair)}.txt" for kind in ("gain", "noise") for pair in PAIRS]
            + [f"check_ac{tag(*top)}.txt"])
    ngspice(folder, "twotone", twotone_deck(root), [f"fit_twotone{tag(*CUBIC_PAIR)}.txt"])

    fits = {pair: fit_setting(folder, *pair) for pair in PAIRS}
    transistors = transistor_gains(folder, [top])[top]
    compile_model(folder, fits)
    gains = model_gains(folder)
    npr = model_npr(folder)

    figures = {"gain_err_db": abs(gains[top] - transistors),
               "npr_db": npr,
               "model_gain1_1g5_db": gains[top],
               "transistor_gain1_1g5_db": transistors}
    for ohms in PORTS:
        figures.update(step_figures(gains, ohms))
    figures.update(fit_figures(fits))
    return figures


def steps_bench(root, folder):
    checked = [(setting, 75) for setting in SETTINGS]
    ngspice(folder, "fit", fit_deck(root, noise=False, checked=checked),
            [f"fit_gain{tag(*pair)}.txt" for pair in PAIRS]
            + [f"check_ac{tag(*pair)}.txt" for pair in checked])

    fits = {pair: gain_setting(folder, *pair)[0] for pair in PAIRS}
    transistors = transistor_gains(folder, checked)
    compile_model(folder, fits)
    gains = model_gains(folder)

    figures = {}
    for ohms in PORTS:
        figures.update(step_figures(gains, ohms))
    figures["gain_err_z75_db"] = max(abs(gains[pair] - transistors[pair]) for pair in checked)
    for setting, ohms in checked:
        figures[f"gain_err{setting}_z75_db"] = abs(gains[setting, ohms] - transistors[setting, ohms])
    return figures


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if arguments not in ([], ["--steps"]):
        print(f"model.fit: error: unknown arguments {' '.join(arguments)}", file=sys.stderr)
        return 1
    return command.main("model.fit", steps_bench if arguments else bench)


if __name__ == "__main__":
    sys.exit(main())
