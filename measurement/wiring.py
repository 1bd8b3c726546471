# =============================================================================
# wiring.py  Extracted wiring capacitance on the core's nets
# =============================================================================

import re
import sys
from pathlib import Path

from . import MeasurementError
from .cli import parser

NETS      = ("RFIN", "VO", "D", "G3", "xatt_x", "xatt_tap2", "xatt_tap3", "xatt_bot")
SUFFIX    = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def value(text, where):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnu]?)", text)
    if not match:
        raise MeasurementError(f"{where}: unreadable capacitance {text!r}")
    try:
        number = float(match.group(1))
    except ValueError:
        raise MeasurementError(f"{where}: unreadable capacitance {text!r}") from None
    return number * SUFFIX.get(match.group(2), 1.0)


def net_capacitance(path, nets=NETS):
    """Total and to-VSS capacitance in fF of each net, from the C lines of a netlist."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such netlist")
    totals = {net: [0.0, 0.0] for net in nets}
    found = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("C"):
            continue
        words = line.split()
        if len(words) != 4:
            raise MeasurementError(f"{path}:{number}: a capacitor line needs two nets and a value")
        farads = value(words[3], f"{path}:{number}")
        found += 1
        for net in {words[1], words[2]} & set(nets):
            totals[net][0] += farads * 1e15
            if "VSS" in (words[1], words[2]):
                totals[net][1] += farads * 1e15
    if not found:
        raise MeasurementError(f"{path}: no capacitor, so it is not an extracted netlist")
    absent = [net for net, (total, _) in totals.items() if total == 0.0]
    if absent:
        raise MeasurementError(f"{path}: no capacitance on {', '.join(absent)}")
    return totals


def main(argv=None):
    command = parser("wiring", "print the extracted capacitance on the core's nets")
    command.add_argument("netlist", help="extracted netlist of the core")
    try:
        options = command.parse_args(argv)
        for net, (total, ground) in net_capacitance(options.netlist).items():
            print(f"wiring_{net.lower()}_ff = {total:.1f}")
            print(f"wiring_{net.lower()}_vss_ff = {ground:.1f}")
    except MeasurementError as error:
        print(f"measurement.wiring: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
