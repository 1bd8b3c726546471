# =============================================================================
# figures.py  Datasheet plots and tables from a sign-off run
# =============================================================================
"""Run by make datasheet from the project root, after make check and make characterize:

    python3 doc/figures.py

Reads build/signoff/coaxpga (the last sign-off run) and build/characterize, and
writes doc/figures/*.png and the tables in doc/tables/. Any missing run folder,
data file or figure stops the script with an error.
"""

import datetime
import functools
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measurement import MeasurementError  # noqa: E402
from measurement.ac import PORTS, setting_curves, summarize  # noqa: E402
from measurement.results import bench_figures  # noqa: E402
from measurement.settle import block_gains  # noqa: E402
from measurement.table import read_table  # noqa: E402
from measurement.waveform import resample  # noqa: E402
from model import fit, fitting  # noqa: E402

SIGNOFF      = ROOT / "build" / "signoff" / "coaxpga"
CORE_SIGNOFF = ROOT / "build" / "signoff" / "core"
CHARACTERIZE = ROOT / "build" / "characterize"
FIGURES      = ROOT / "doc" / "figures"
TABLES       = ROOT / "doc" / "tables"
GENERATOR    = "doc/figures.py"
SOURCE       = "every block extracted"

CORNERS   = ("tt", "ss_hot", "ff_cold", "ss_cold", "ss_cold_bcs", "ss_hot_bcs", "tt_hot_lv_bcs")
EXTREMES  = ("ss_hot", "ff_cold")
SETTINGS  = (1, 2, 3, 4)
SIZE      = (6.4, 3.6)
STYLES    = {"tt": "-", "ss_hot": "--", "ff_cold": ":"}
COLORS    = {1: "tab:blue", 2: "tab:orange", 3: "tab:green", 4: "tab:red"}
MODE_BENCHES = ("powerdown", "wakeup", "twotone_z75")


class DatasheetError(Exception):
    pass


# ---- Run folders --------------------------------------------------------------

def run_name(folder):
    report = folder / "report.json"
    if not report.is_file():
        raise DatasheetError(f"{report}: no sign-off report; run make check first")
    stamp = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc)
    return f"sign-off run of {stamp:%Y-%m-%d %H:%M} UTC"


def bench_folder(spec, bench, corner):
    folder = spec / bench / corner
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such run folder")
    return folder


@functools.cache
def figures(spec, bench, corner):
    """Every 'name = number' line that a bench printed at one corner."""
    folder = bench_folder(spec, bench, corner)
    found = bench_figures(folder)
    if not found:
        raise DatasheetError(f"{folder}: no figures in its logs")
    return found


def figure(spec, bench, corner, name):
    values = figures(spec, bench, corner)
    if name not in values:
        raise DatasheetError(f"{bench} at {corner} printed no {name}")
    return values[name]


def limits():
    rows = []
    for path in (ROOT / "signoff" / "coaxpga.limits.toml", ROOT / "signoff" / "coaxpga.toml"):
        rows += tomllib.loads(path.read_text()).get("spec", [])
    return rows


def footer(figure_handle, run, source):
    figure_handle.text(0.01, 0.01, f"{run}, {source}; drawn by {GENERATOR}", fontsize=6,
                       color="0.4")


def finish(handle, axis, labels, title, run, source, name):
    axis.set_xlabel(labels[0])
    axis.set_ylabel(labels[1])
    if title:
        axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3)
    handle.tight_layout(rect=(0, 0.04, 1, 1))
    footer(handle, run, source)
    save(handle, name, run)


def save(figure_handle, name, run):
    FIGURES.mkdir(parents=True, exist_ok=True)
    figure_handle.savefig(FIGURES / name, dpi=100,
                          metadata={"Software": GENERATOR, "Comment": run})
    plt.close(figure_handle)


# ---- Plots ----------------------------------------------------------------------

def plot_gain_s11(spec, run, ohms=50.0):
    suffix = PORTS[ohms]
    handle, (gain_axis, s11_axis) = plt.subplots(1, 2, figsize=SIZE)
    for corner in ("tt", *EXTREMES):
        folder = bench_folder(spec, "ac", corner)
        for setting in SETTINGS:
            table = read_table(folder / f"ac{setting}{suffix}.txt", scale="frequency")
            gain, s11 = setting_curves(table, ohms)
            label = f"setting {setting}" if corner == "tt" else None
            gain_axis.plot(table.scale / 1e9, gain, STYLES[corner], color=COLORS[setting],
                           label=label)
            s11_axis.plot(table.scale / 1e9, s11, STYLES[corner], color=COLORS[setting])
    for axis, title in ((gain_axis, "gain (dB)"), (s11_axis, f"S11 (dB), {ohms:g} ohm port")):
        axis.set_xlabel("frequency (GHz)")
        axis.set_title(title, fontsize=9)
        axis.grid(alpha=0.3)
    s11_axis.axhline(-8, color="0.5", lw=0.8)
    gain_axis.legend(fontsize=6, loc="lower left")
    s11_axis.text(0.3, -7.6, "tt solid, ss_hot dashed, ff_cold dotted", fontsize=6)
    handle.tight_layout(rect=(0, 0.04, 1, 1))
    footer(handle, run, SOURCE)
    save(handle, f"gain_s11{suffix}.png", run)


def plot_nf(spec, run):
    handle, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = read_table(bench_folder(spec, "noise", corner) / "noise.txt", scale="frequency")
        axis.plot(table.scale / 1e9, table.column("nf", complex_values=False), label=corner)
    axis.axhline(5, color="0.5", lw=0.8)
    axis.legend(fontsize=6, ncol=2)
    finish(handle, axis, ("frequency (GHz)", "NF (dB), setting 1"), None, run, SOURCE,
           "nf.png")


def plot_twotone(spec, run):
    table = read_table(bench_folder(spec, "twotone", "tt") / "twotone.txt", scale="time")
    load = table.column("v(load)", complex_values=False)
    end = table.scale[-1]
    step, (load,) = resample(table, (load,), end - 20e-9, end, 1.6e9)
    spectrum = np.abs(np.fft.rfft(load)) * 2.0 / len(load)
    frequency = np.fft.rfftfreq(len(load), step)
    band = (frequency > 1.3e9) & (frequency < 1.75e9)
    with np.errstate(divide="ignore"):
        level = 10.0 * np.log10(spectrum[band] ** 2 / 2.0 / fitting.LOAD_OHMS / 1e-3)
    handle, axis = plt.subplots(figsize=SIZE)
    axis.vlines(frequency[band] / 1e9, -160, level, color="tab:blue")
    axis.set_ylim(-140, 0)
    finish(handle, axis, ("frequency (GHz)", "power at the load (dBm)"),
           "setting 4, two tones of -15 dBm at 1.50 and 1.55 GHz, tt", run, SOURCE,
           "twotone.png")


def plot_settling(spec, run):
    folder = bench_folder(spec, "modes", "tt")
    handle, axes = plt.subplots(1, 2, figsize=SIZE)
    for axis, (name, title) in zip(axes, (("modes21.txt", "setting 2 to 1"),
                                          ("modes12.txt", "setting 1 to 2"))):
        table = read_table(folder / name, scale="time")
        ends, gains = block_gains(table, 0.3e9, 3)
        axis.plot(ends * 1e6, gains, lw=0.8)
        axis.axvline(0.02, color="0.5", lw=0.8)
        axis.set_title(f"{title} at 0.02 us, tt", fontsize=9)
        axis.set_xlabel("time (us)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("gain at 0.3 GHz (dB)")
    handle.tight_layout(rect=(0, 0.04, 1, 1))
    footer(handle, run, SOURCE)
    save(handle, "settling.png", run)


def plot_npr(spec, run):
    folder = bench_folder(spec, "model", "tt")
    output = np.loadtxt(folder / "npr_out.txt")[fit.NPR_LEAD:]
    if len(output) != fit.NPR_SAMPLES:
        raise DatasheetError(f"{folder}: npr_out.txt holds {len(output)} window samples")
    spectrum = np.abs(np.fft.rfft(output)) * 2.0 / len(output)
    center = round(fit.HELD_OUT * fit.NPR_WINDOW_S)
    bins = np.arange(center - 200, center + 200)
    with np.errstate(divide="ignore"):
        level = 10.0 * np.log10(spectrum[bins] ** 2 / 2.0 / fitting.LOAD_OHMS / 1e-3)
    frequency = bins / fit.NPR_WINDOW_S
    npr = figure(spec, "model", "tt", "npr_db")
    handle, axis = plt.subplots(figsize=SIZE)
    axis.plot(frequency / 1e9, level, lw=0.6)
    finish(handle, axis, ("frequency (GHz)", "power per bin at the load (dBm)"),
           f"256 carriers, -10 dBm total, setting 4, tt: NPR {npr:.1f} dB", run,
           "model fitted at tt", "npr.png")


# ---- Tables ---------------------------------------------------------------------

def table(caption, header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [caption, "", rule, "  ".join(f"{cell:<{w}}" for cell, w in zip(header, widths)), rule]
    lines += ["  ".join(f"{str(cell):<{w}}" for cell, w in zip(row, widths)) for row in rows]
    return lines + [rule, "", ""]


def number(value, digits=2):
    return f"{value:.{digits}f}"


def spread(values, digits=2):
    values = list(values)
    return number(min(values), digits), number(max(values), digits)


def is_mode_row(row):
    return "_z75" in row["name"] or row["figure"].split(".")[0] in MODE_BENCHES


def characteristics(spec, run, modes=False):
    rows = []
    for row in limits():
        if "samples" in row or is_mode_row(row) != modes:
            continue
        bench, name = row["figure"].split(".")
        corners = row.get("corners", CORNERS)
        swept = "at" in row
        runs = corners
        if swept:
            runs = [f"{corner}_{key}_{float(value)}" for corner in corners
                    for key, values in row["at"].items() for value in values]
        values = [figure(spec, bench, run_name, name) for run_name in runs]
        if "min" in row and "max" in row:
            limit = f"{row['min']:g} to {row['max']:g}"
        elif "min" in row:
            limit = f"at least {row['min']:g}"
        else:
            limit = f"at most {row['max']:g}"
        if row.get("stretch"):
            limit += " (stretch)"
        typical = number(figure(spec, bench, "tt", name)) if not swept and "tt" in corners else "-"
        low, high = spread(values)
        source = "model" if bench.startswith("model") else SOURCE
        rows.append((row["name"], limit, low, typical, high, row.get("unit", ""), source))
    if modes:
        caption = (f"The rows of the 75 ohm mode and of power-down are given below from the {run}, "
                   "over the corners of each row (min and max) and at tt (typ).")
    else:
        caption = (f"Every row of the 50 ohm mode is given below from the {run}, over its seven "
                   "corners (min and max) and at tt (typ). The rows with mismatch samples are in "
                   "the mismatch section, and the rows named _iref give the spread over 95 and "
                   "105 uA of reference current at their own corner.")
    return table(caption, ("row", "limit", "min", "typ", "max", "unit", "source"), rows)


def per_setting(spec, run, characterisation):
    codes, corners, characterisation_run = characterisation
    rows = []
    for setting in SETTINGS:
        code = fit.code_number(setting, 50)
        current = [figure(codes, "codes", c, f"idd_c{code:02d}_ma") for c in corners]
        gain = [figure(spec, "ac", c, f"gain{setting}_1g5_db") for c in CORNERS]
        flatness = []
        for corner in CORNERS:
            curve, _ = setting_curves(read_table(bench_folder(spec, "ac", corner)
                                                 / f"ac{setting}.txt", scale="frequency"))
            flatness.append(float(np.ptp(curve)))
        rows.append((setting, *spread(gain), number(gain[0]), *spread(flatness),
                     number(flatness[0]), *spread(current),
                     number(current[corners.index("tt")])))
    header = ("setting", "gain min", "gain max", "gain typ", "flat min", "flat max", "flat typ",
              "IDD min", "IDD max", "IDD typ")
    return table(f"The gain at 1.5 GHz (dB) and the flatness over 0.3 to 2.5 GHz (dB, largest "
                 f"minus smallest gain) of each setting are given below from the {run}, over "
                 f"its seven corners and at tt. The supply current (mA) comes from the "
                 f"{characterisation_run}, over {', '.join(corners)}.", header, rows)


def mismatch(spec, run):
    rows = []
    for corner in CORNERS:
        samples = sorted((spec / "ac").glob(f"{corner}_sample_*"))
        if not samples:
            continue
        results = [summarize([read_table(folder / f"ac{s}.txt", scale="frequency")
                              for s in SETTINGS]) for folder in samples]
        sigma = {name: float(np.std([r[name] for r in results], ddof=1))
                 for name in ("gain1_1g5_db", "gain1_2g5_db", "step12_db", "step23_db",
                              "step34_db")}
        worst = max(r["step_err_db"] for r in results)
        rows.append((corner, len(samples), *(number(sigma[n], 3) for n in sigma), number(worst)))
    if not rows:
        raise DatasheetError(f"{spec / 'ac'}: no mismatch samples")

    # the core alone, from its own configuration
    values = CORE_SIGNOFF / "spec" / "values.csv"
    if not values.is_file():
        raise DatasheetError(f"{values}: no sign-off run of the core")
    units = [float(line.split(",")[2]) for line in values.read_text().splitlines()[1:]
             if line.startswith("step_units,")]
    if not units:
        raise DatasheetError(f"{values}: no step_units values")
    header = ("corner", "samples", "top 1.5G", "top 2.5G", "step 1-2", "step 2-3", "step 3-4",
              "worst step err")
    return table(f"Standard deviation (dB) of the top gain and of each step under mismatch, and "
                 f"the largest step error of any sample (dB), from the {run}. The ladder steps "
                 f"of the core alone reach {max(units):.2f} dB at most over {len(units)} samples "
                 "in its own sign-off run (signoff/core.toml).", header, rows)


def model_parameters(spec, run):
    rows = []
    keys = ("gain{s}_db", "pole{s}_ghz", "shelf_zero{s}_ghz", "shelf_pole{s}_ghz", "noise{s}_nv")
    for ohms, suffix in PORTS.items():
        for setting in SETTINGS:
            name = f"{setting}{suffix}"
            cells = []
            for key in keys:
                series = [figure(spec, "model", c, f"fit_{key.format(s=name)}") for c in CORNERS]
                cells += [number(series[0]), "{} to {}".format(*spread(series))]
            rows.append((setting, f"{ohms:g}", *cells))
    header = ("setting", "port", "gain typ", "gain range", "pole typ", "pole range", "zero typ",
              "zero range", "shelf typ", "shelf range", "noise typ", "noise range")
    iip3 = [figure(spec, "model", c, "fit_iip3_4_dbm") for c in CORNERS]
    return table(f"Model parameters fitted at each corner of the {run}: gain (dB), pole (GHz), "
                 "the shelf's zero and pole (GHz) and the input noise density at the port "
                 "(nV/sqrt(Hz)). The cubic term is fitted in setting 4 of the 50 ohm mode alone, "
                 f"with an intercept of {number(iip3[0], 1)} dBm at tt "
                 "({} to {} dBm over the corners).".format(*spread(iip3, 1)), header, rows)


def characterisation_run(run_folder):
    spec = run_folder / "spec"
    if not spec.is_dir():
        raise DatasheetError(f"{spec}: no characterisation run; run make characterize first")
    stamp = datetime.datetime.fromtimestamp(spec.stat().st_mtime, datetime.timezone.utc)
    run = f"characterisation run (make characterize) of {stamp:%Y-%m-%d %H:%M} UTC"
    corners = sorted(path.name for path in (spec / "codes").iterdir() if path.is_dir())
    if "tt" not in corners:
        raise DatasheetError(f"{spec / 'codes'}: no run at tt")
    return spec, corners, run


def characterized(characterisation):
    spec, corners, run = characterisation

    rows = []
    for setting in (1, 4):
        values = [figure(spec, "compression", c, f"ip1db_{setting}_dbm") for c in corners]
        rows.append((setting, *(number(v, 1) for v in values)))
    compression = table(f"The input 1 dB compression point (dBm, available power at the port, "
                        f"1.5 GHz) is given below, from the {run}.", ("setting", *corners), rows)

    rows = []
    for code in range(32):
        currents = [number(figure(spec, "codes", c, f"idd_c{code:02d}_ma")) for c in corners]
        gain = figure(spec, "codes", "tt", f"gain_c{code:02d}_db")
        s11 = figure(spec, "codes", "tt", f"s11_c{code:02d}_db")
        legal = {fit.code_number(setting, 50): str(setting) for setting in SETTINGS}.get(code, "-")
        rows.append((format(code, "05b"), legal, number(gain, 1), number(s11, 1), *currents))
    codes = table(f"Every code of HG, ATT, T1, T2 and T3 (bits in that order) is listed below with "
                  f"its gain and S11 at 1.5 GHz at tt and its supply current (mA) at each corner, "
                  f"from the {run}.",
                  ("code", "setting", "gain dB", "S11 dB", *(f"IDD {c}" for c in corners)), rows)
    return compression, codes


def write_table(name, lines, run):
    TABLES.mkdir(parents=True, exist_ok=True)
    header = [f".. Generated by {GENERATOR} from the {run}; run make datasheet to redraw.", ""]
    (TABLES / name).write_text("\n".join(header + lines).rstrip() + "\n")


def main():
    try:
        spec = SIGNOFF / "spec"
        run = run_name(SIGNOFF)
        plot_gain_s11(spec, run)
        plot_gain_s11(spec, run, 75.0)
        plot_nf(spec, run)
        plot_twotone(spec, run)
        plot_settling(spec, run)
        plot_npr(spec, run)

        write_table("characteristics.rst", characteristics(spec, run), run)
        write_table("modes.rst", characteristics(spec, run, modes=True), run)
        characterisation = characterisation_run(CHARACTERIZE)
        write_table("settings.rst", per_setting(spec, run, characterisation),
                    f"{run} and the {characterisation[2]}")
        write_table("mismatch.rst", mismatch(spec, run), run)
        write_table("model.rst", model_parameters(spec, run), run)
        compression, codes = characterized(characterisation)
        write_table("compression.rst", compression, characterisation[2])
        write_table("codes.rst", codes, characterisation[2])
    except (DatasheetError, MeasurementError, OSError, ValueError, KeyError) as error:
        print(f"figures: error: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    print(f"wrote the tables in {TABLES.relative_to(ROOT)} and {len(list(FIGURES.glob('*.png')))} plots "
          f"in {FIGURES.relative_to(ROOT)} from the {run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
