# =============================================================================
# headroom.py  Saturation margins of the biased devices, read from nets
# =============================================================================
"""Run as a command bench of signoff from the project root:

    python3 -m measurement.headroom

Devices inside a drawn block are renumbered in its extracted netlist, so only nets can
be read there. The first deck takes the operating point of the whole amplifier in each
setting and reads the nets at every terminal of the listed devices. The second deck
biases one schematic device of the same size at those voltages, which sets its current,
and reads its Vds and Vdsat. The margin is |Vds| - |Vdsat|.
"""

import os
import re
import sys

from .command import DUT, SETTINGS, BenchError, code_lines, deck, ngspice
from .command import main as command_main

# ---- Devices ----------------------------------------------------------------
# Every sink, follower, cascode and mirror device that carries bias current, by cell
# and instance, and those that carry it at top gain only.
ALWAYS = [("buffer", "XMB"), ("buffer", "XMSB"), ("gain_stage", "XM3"),
          ("bias", "XMN2"), ("bias", "XPSR"), ("bias", "XPN0"), ("bias", "XPST"),
          ("bias", "XMP1"), ("bias", "XMP1B"), ("bias", "XMP2"), ("bias", "XMR11"),
          ("bias", "XMR12"), ("bias", "XMR13"), ("bias", "XMR14"), ("bias", "XMDB"),
          ("bias", "XMSH")]
TOP_GAIN = [("gain_stage", "XM1"), ("match", "XM2"), ("match", "XMS"), ("bias", "XMH")]
ATTENUATING = [("bias", "XMR3B"), ("bias", "XMR3C")]

# Drain levels that the two drain-level loops hold at VD: the M1 replica's in every
# setting, the gain stage's at top gain only.
REFERENCE_LEVEL = ("bias", "vd")
HELD_LEVELS = {"replica": ("bias", "dr", SETTINGS), "drain": ("gain_stage", "d", (1,))}

VALUE = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")


# ---- Netlists ---------------------------------------------------------------

def subcircuits(root):
    """{cell: (ports, {instance: (nodes, model, {parameter: text})})} of cells/*.spice"""
    found = {}
    for path in sorted((root / "cells").glob("*.spice")):
        cell = None
        for line in path.read_text().splitlines():
            words = line.split(";")[0].split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                cell = words[1].lower()
                found[cell] = ([w.lower() for w in words[2:]], {})
            elif words[0].lower() == ".ends":
                cell = None
            elif cell and words[0][0] in "Xx":
                nodes = [w.lower() for w in words[1:] if "=" not in w]
                params = dict(w.split("=", 1) for w in words if "=" in w)
                found[cell][1][words[0].upper()] = (nodes[:-1], nodes[-1], params)
    return found


def parents(cells):
    """{cell: (the cell that holds it, its instance there)}"""
    return {model: (cell, instance) for cell, (_, instances) in cells.items()
            for instance, (_, model, _) in instances.items() if model in cells}


def bench_node(cells, cell, net):
    """The node of the bench deck (or a probe path inside the DUT) that NET of CELL is."""
    dut_nodes = DUT.lower().split()[1:-1]
    holder = parents(cells)
    while cell != "coaxpga":
        ports, _ = cells[cell]
        parent, instance = holder[cell]
        if net not in ports:
            path = [instance.lower()]
            while parent != "coaxpga":
                parent, above = holder[parent]
                path.insert(0, above.lower())
            return "xdut." + ".".join(path) + "." + net
        net = cells[parent][1][instance][0][ports.index(net)]
        cell = parent
    ports, _ = cells["coaxpga"]
    if net in ports:
        return dut_nodes[ports.index(net)]
    return "xdut." + net


def probe(node):
    return "0" if node == "0" else f"v({node})"


# ---- Decks ------------------------------------------------------------------

def devices(cells, setting):
    chosen = ALWAYS + (TOP_GAIN if setting == 1 else ATTENUATING)
    found = []
    for cell, name in chosen:
        nodes, model, params = cells[cell][1][name]
        found.append((cell, name, [bench_node(cells, cell, n) for n in nodes], model, params))
    return found


def levels_deck(root, cells):
    control = []
    for setting in SETTINGS:
        nodes = {n for d in devices(cells, setting) for n in d[2] if n != "0"}
        nodes |= {bench_node(cells, *net) for net in level_nets()}
        nodes = sorted(nodes)
        control += code_lines(setting) + ["op", f"echo setting {setting}"]
        control += [f"print {probe(n)}" for n in nodes]
    return deck("coaxpga operating point at the terminals of the biased devices", root,
                ["Vs src 0 dc 0"], control)


def level_nets():
    return [REFERENCE_LEVEL] + [(cell, net) for cell, net, _ in HELD_LEVELS.values()]


def level_errors(cells, levels):
    """Largest |level - VD| in mV of each held drain level over the settings where it is held"""
    reference = bench_node(cells, *REFERENCE_LEVEL)
    errors = {}
    for name, (cell, net, settings) in HELD_LEVELS.items():
        node = bench_node(cells, cell, net)
        for setting in settings:
            if node not in levels[setting] or reference not in levels[setting]:
                raise BenchError(f"no level read for {node} or {reference} in setting {setting}")
        errors[f"{name}_level_error_mv"] = 1e3 * max(
            abs(levels[s][node] - levels[s][reference]) for s in settings)
    return errors


def read_levels(log):
    levels, setting = {}, None
    for line in log.splitlines():
        if line.startswith("setting "):
            setting = int(line.split()[1])
            levels[setting] = {"0": 0.0}
            continue
        match = VALUE.match(line)
        if setting and match and match.group(1).startswith("v("):
            levels[setting][match.group(1)[2:-1]] = float(match.group(2))
    return levels


def margin_deck(header, cells, levels):
    lines = ["* coaxpga saturation margins of schematic copies at the extracted levels",
             f".include {header}", ""]
    probes = []
    for setting in SETTINGS:
        for cell, name, nodes, model, params in devices(cells, setting):
            tag = f"s{setting}_{cell}_{name.lower()}"
            terminals = []
            for index, node in enumerate(nodes):
                if node not in levels[setting]:
                    raise BenchError(f"no level read for {node} in setting {setting}")
                terminals.append(f"{tag}_{index}")
                lines.append(f"V{tag}_{index} {tag}_{index} 0 {levels[setting][node]:.9g}")
            sizes = " ".join(f"{k}={v}" for k, v in params.items())
            lines.append(f"X{tag} {' '.join(terminals)} {model} {sizes}")
            inner = "n" + model
            probes.append((setting, cell, name, f"@n.x{tag}.{inner}"))
    lines += ["", ".control", "op"]
    for setting, cell, name, path in probes:
        lines.append(f"let vds = {path}[vds]")
        lines.append(f"let vdsat = {path}[vdss]")
        lines.append("let margin = abs(vds) - abs(vdsat)")
        lines.append(f"echo margin {setting} {cell}.{name} $&margin")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), len(probes)


def read_margins(log, expected):
    margins = []
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["margin"]:
            try:
                margins.append((int(words[1]), words[2], float(words[3])))
            except (IndexError, ValueError):
                raise BenchError(f"unreadable margin line: {line.strip()}") from None
    if len(margins) != expected:
        raise BenchError(f"{len(margins)} of {expected} margins read")
    return margins


# ---- Bench ------------------------------------------------------------------

def bench(root, folder):
    cells = subcircuits(root)
    log = ngspice(folder, "levels", levels_deck(root, cells))
    levels = read_levels(log)
    if sorted(levels) != list(SETTINGS):
        raise BenchError(f"levels read for settings {sorted(levels)}")
    text, count = margin_deck(os.environ["SIGNOFF_HEADER"], cells, levels)
    margins = read_margins(ngspice(folder, "margins", text), count)
    (folder / "margins.txt").write_text(
        "".join(f"{s} {d} {m * 1e3:.1f}\n" for s, d, m in sorted(margins, key=lambda x: x[2])))
    errors = level_errors(cells, levels)
    return {"headroom_min_mv": 1e3 * min(margin for _, _, margin in margins),
            "level_error_mv": max(errors.values()), **errors}


def main():
    return command_main("measurement.headroom", bench)


if __name__ == "__main__":
    sys.exit(main())
