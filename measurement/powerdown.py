# =============================================================================
# powerdown.py  Supply current and node levels in power-down
# =============================================================================

import sys

import numpy as np

from . import MeasurementError
from .cli import file_list, parser, run, time_list

SUPPLY_PIN = "i(vpin)"         # 0 V source in series with the block's VDD pin
GROUND_PIN = "i(vpinss)"       # 0 V source in series with the block's VSS pin
SUPPLY     = "v(vdd)"
REFERENCE  = "v(iref)"


# ---- ASCII raw files ----------------------------------------------------------

def read_raw(path):
    """{name: values} of the last real plot of an ngspice ASCII raw file.

    Node voltages are named v(node) and branch currents i(source), in lower case.
    """
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    plots, index = [], 0
    while index < len(lines):
        header = {}
        while index < len(lines) and not lines[index].startswith("Variables:"):
            key, _, value = lines[index].partition(":")
            header[key.strip()] = value.strip()
            index += 1
        if index == len(lines):
            break
        try:
            count = int(header["No. Variables"])
            points = int(header["No. Points"])
        except (KeyError, ValueError):
            raise MeasurementError(f"{path}:{index}: plot header without its counts") from None
        names = [lines[index + 1 + k].split()[1].lower() for k in range(count)]
        index += count + 1
        if lines[index].strip() != "Values:":
            raise MeasurementError(f"{path}:{index + 1}: 'Values:' expected")
        index += 1
        # one line a value, a blank line after each point
        rows = []
        while index < len(lines) and len(rows) < points * count:
            if lines[index].strip():
                rows.append(lines[index])
            index += 1
        tokens = " ".join(rows).split()
        if header.get("Flags") == "complex":
            plots.append(None)
            continue
        try:
            data = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
        except ValueError:
            raise MeasurementError(f"{path}: values of plot {header.get('Plotname')!r} "
                                   "are cut short or not numbers") from None
        plots.append({_vector_name(name): data[:, k] for k, name in enumerate(names)})
    real = [plot for plot in plots if plot is not None]
    if not real:
        raise MeasurementError(f"{path}: no real plot")
    return real[-1]


def _vector_name(name):
    if name == "time" or name.startswith(("v(", "i(")):
        return name
    if name.endswith("#branch"):
        return f"i({name[:-len('#branch')]})"
    return f"v({name})"


# ---- Netlist ------------------------------------------------------------------

def metal_only(path):
    """Nets of the netlist's subcircuits that reach no device, only wiring capacitance.

    Extraction leaves such islands of metal, which float and take any level by coupling.
    """
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    found, ports, devices, nets = set(), set(), set(), set()
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            ports, devices, nets = {w.lower() for w in words[2:]}, set(), set()
        elif key == ".ends":
            found |= nets - devices - ports
        elif key[0] == "x":
            devices.update(w.lower() for w in words[1:] if "=" not in w)
        elif key[0] in "cr":
            nets.update(w.lower() for w in words[1:3])
    return found


# ---- Figures --------------------------------------------------------------------

def window(vectors, path, start, stop):
    time = vectors.get("time")
    if time is None:
        raise MeasurementError(f"{path}: no time vector")
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"{path}: data cover {time[0] * 1e6:.6g} to {time[-1] * 1e6:.6g} us, "
                               f"the window {start * 1e6:.6g} to {stop * 1e6:.6g} us is needed")
    return (time >= start) & (time <= stop)


def column(vectors, path, name):
    if name not in vectors:
        raise MeasurementError(f"{path}: no vector {name}")
    return vectors[name]


def outside_rails(vectors, inside, supply, islands=frozenset()):
    """Largest distance in V of any node beyond VSS or VDD, and that node, or 0.

    Nodes whose last name is in islands are left out, and so are the models' own inner
    nodes (names with #).
    """
    worst, node = 0.0, ""
    for name, values in vectors.items():
        if not name.startswith("v(") or "#" in name or name[2:-1].split(".")[-1] in islands:
            continue
        beyond = np.max(np.maximum(values[inside] - supply[inside], -values[inside]))
        if beyond > worst:
            worst, node = beyond, name
    return worst, node


def summarize(path, start, stop, name, islands=frozenset(), edge=None):
    """Figures of one run in the window start..stop, and with edge the largest excursion
    beyond the rails from edge to stop. Returns them and the worst node of the window."""
    vectors = read_raw(path)
    inside = window(vectors, path, start, stop)
    supply = column(vectors, path, SUPPLY)
    current = column(vectors, path, SUPPLY_PIN)
    ground = column(vectors, path, GROUND_PIN)
    beyond, node = outside_rails(vectors, inside, supply, islands)
    figures = {f"{name}_current_ua": 1e6 * np.max(current[inside]),
               f"{name}_ground_ua": 1e6 * np.mean(ground[inside]),
               f"{name}_iref_v": abs(np.mean(column(vectors, path, REFERENCE)[inside])),
               f"{name}_outside_mv": 1e3 * beyond}
    if edge is not None:
        after = window(vectors, path, edge, stop)
        figures[f"{name}_peak_mv"] = 1e3 * outside_rails(vectors, after, supply, islands)[0]
    return figures, node


def main(argv=None):
    command = parser("powerdown", "Block supply current and node levels in power-down.")
    command.add_argument("--files", type=file_list, default=["powerdown.raw"],
                         help="comma-separated ASCII raw files")
    command.add_argument("--names", type=file_list, default=["pd"],
                         help="figure name for each file")
    command.add_argument("--window", type=time_list, default=[2.5e-6, 3e-6],
                         help="start and end of the window that is judged, in s")
    command.add_argument("--edge", type=float, default=None,
                         help="time after PD is raised from which the peak beyond the rails "
                              "is judged, in s")
    command.add_argument("--netlist", default="cells.spice",
                         help="netlist in the run folder whose metal-only nets are left out")

    def measure(folder, options):
        if len(options.names) != len(options.files):
            raise MeasurementError(f"{len(options.files)} files need as many names")
        if len(options.window) != 2 or not options.window[1] > options.window[0]:
            raise MeasurementError("the window needs a start and a later end")
        if options.edge is not None and not options.edge < options.window[1]:
            raise MeasurementError("the edge must come before the window's end")
        islands = metal_only(folder / options.netlist)
        figures = {}
        for file, name in zip(options.files, options.names):
            found, node = summarize(folder / file, *options.window, name, islands, options.edge)
            figures.update(found)
            if node:
                print(f"{name}: {node} lies {found[name + '_outside_mv']:.3g} mV beyond a rail",
                      file=sys.stderr)

        # worst of every case
        for kind, worst in (("current_ua", "current_max_ua"), ("outside_mv", "outside_max_mv"),
                            ("peak_mv", "peak_max_mv")):
            values = [figures[f"{name}_{kind}"] for name in options.names
                      if f"{name}_{kind}" in figures]
            if values:
                figures[worst] = max(values)
        return figures

    return run("powerdown", command, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
