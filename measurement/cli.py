# =============================================================================
# cli.py  Command line, run folder and figure printing
# =============================================================================

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError

FIGURE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasurementError(message)


def parser(module, description):
    result = _Parser(prog=f"python3 -m measurement.{module}", description=description)
    result.add_argument("--dir", help="run folder with the data files (default: $SIGNOFF_DIR)")
    return result


def time_list(text):
    try:
        values = [float(item) for item in text.split(",") if item.strip()]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a comma-separated list of times: {text!r}") from None
    if not values:
        raise argparse.ArgumentTypeError("no times given")
    return values


def file_list(text):
    names = [item.strip() for item in text.split(",") if item.strip()]
    if not names or any("/" in name for name in names):
        raise argparse.ArgumentTypeError(f"not a comma-separated list of file names: {text!r}")
    return names


def figure_name(text):
    if not FIGURE_NAME.match(text):
        raise argparse.ArgumentTypeError(f"not a figure name: {text!r}")
    return text


def run_folder(given):
    folder = given or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("no run folder: give --dir or set SIGNOFF_DIR")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no such folder")
    return folder


def format_figure(name, value):
    if isinstance(value, (int, np.integer)):
        return f"{name} = {int(value)}"
    value = float(value)
    if not math.isfinite(value):
        raise MeasurementError(f"{name} is not finite")
    return f"{name} = {value:.4f}"


def run(module, command, measure, argv=None):
    """Parse, measure and print every figure, or print one error line and return 1.

    measure(folder, options) returns a dict of figure name to value.
    """
    try:
        options = command.parse_args(argv)
        folder = run_folder(options.dir)
        lines = [format_figure(name, value) for name, value in measure(folder, options).items()]
    except MeasurementError as error:
        message = " ".join(str(error).split())
        print(f"measurement.{module}: error: {message}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
