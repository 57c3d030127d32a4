# =============================================================================
# cli.py: command line of the post-processing entry point
# =============================================================================

import importlib
import math
import os
import sys
from pathlib import Path

from .errors import MeasureError

DATA_FILES = {
    "conversion":     ["conversion.dat"],
    "bandwidth":      ["bandwidth.dat"],
    "stability":      ["stability.dat"],
    "startup":        ["startup.dat", "startup_op.dat"],
    "enable_edge":    ["enable_edge.dat", "enable_edge_op.dat"],
    "supply_loss":    ["supply_loss.dat", "supply_loss_op.dat"],
    "supply_step":    ["supply_step.dat", "supply_step_held_op.dat", "supply_step_op.dat"],
    "mismatch":       ["mismatch_op.dat", "mismatch_ac.dat", "mismatch_lo.dat"],
    "two_tone":       ["two_tone.dat"],
    "output_release": ["output_release.dat", "output_release_op.dat"],
    "lo_buffer":      ["lo_buffer.dat"],
}


def data_paths(arguments, file_names):
    """Files named on the command line, else in $SIGNOFF_DIR.

    Files left unnamed after the first argument are taken from its folder.
    """
    if len(arguments) > len(file_names):
        raise MeasureError(f"too many arguments, expected at most {len(file_names)}")
    if arguments:
        folder = Path(arguments[0]).parent
        paths = [Path(name) for name in arguments] + \
                [folder / name for name in file_names[len(arguments):]]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("no data file given and SIGNOFF_DIR is not set")
        paths = [Path(folder) / name for name in file_names]
    for path in paths:
        if not path.is_file():
            raise MeasureError(f"{path}: file not found")
    return paths


def format_figures(figures):
    lines = []
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} is {value}, not a finite number")
        lines.append(f"{name} = {value:.9g}")
    return lines


def report(bench, compute):
    """Print every figure that compute returns, or one line of failure."""
    try:
        lines = format_figures(compute())
    except MeasureError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"{bench}: crashed with {type(error).__name__}: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


def run(bench, file_names, arguments=None):
    """Read, measure, and print every figure or none. Returns the exit code."""
    arguments = sys.argv[1:] if arguments is None else arguments

    def compute():
        paths = data_paths(arguments, file_names)
        datafile = importlib.import_module(".datafile", __package__)
        measurement = importlib.import_module(f".{bench}", __package__)
        tables = [datafile.read_table(path) for path in paths]
        return measurement.measure(*tables)

    return report(bench, compute)


def main(arguments=None):
    """Measure the bench named by the first argument. Returns the exit code."""
    arguments = sys.argv[1:] if arguments is None else arguments
    if not arguments or arguments[0] not in DATA_FILES:
        given = f"'{arguments[0]}'" if arguments else "no bench"
        print(f"post: {given} is not a bench with measurements; "
              f"expected one of {', '.join(DATA_FILES)}", file=sys.stderr)
        return 1
    return run(arguments[0], DATA_FILES[arguments[0]], arguments[1:])
