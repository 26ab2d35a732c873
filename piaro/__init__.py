"""Piaro measurement package: post-processing of the ngspice benches.

Every command prints its figures as ``name = number`` lines only after the whole computation has
succeeded; any error ends it with a message on stderr, exit status 2 and no figure.
"""

import os
import sys

__all__ = ["PiaroError", "run_dir", "print_figures", "cli_main", "design_arguments"]

#: Exit status of a command that stopped on an error.
EXIT_ERROR = 2


class PiaroError(Exception):
    """An input that cannot be measured: a missing file, node, column or an
    unparsed line. The message names the file and what is wrong."""


def run_dir(arg):
    """The run folder: --dir if given, else $SIGNOFF_DIR if set, else the cwd."""
    if arg:
        return arg
    env = os.environ.get("SIGNOFF_DIR")
    if env:
        return env
    return os.getcwd()


def fmt(x):
    """One figure value as printed: six significant digits."""
    return f"{x:.6g}"


def print_figures(figures, out=None):
    """Print ``name = number`` lines; every value must be a finite number."""
    out = out or sys.stdout
    import math
    for name, value in figures:
        if value is None or not math.isfinite(value):
            raise PiaroError(f"figure {name} is not a finite number ({value})")
    for name, value in figures:
        print(f"{name} = {fmt(value)}", file=out)


def cli_main(func, argv=None):
    """Run a command's main body; turn a PiaroError (or a missing file) into a
    message on stderr and exit status EXIT_ERROR."""
    try:
        func(argv)
    except PiaroError as err:
        print(f"error: {err}", file=sys.stderr)
        return EXIT_ERROR
    except OSError as err:
        print(f"error: {err}", file=sys.stderr)
        return EXIT_ERROR
    return 0


def design_arguments(ap, plan):
    """The options shared by the posts that read a run plan and the design's netlists."""
    ap.add_argument("--dir", default=None, help="run folder (default $SIGNOFF_DIR, else cwd)")
    ap.add_argument("--root", default=None, help="project root for the netlists (default cwd)")
    ap.add_argument("--top", default="spice/piaro.spice", help="top-level netlist")
    ap.add_argument("--inst", default="xdut", help="instance name of the top in the bench")
    ap.add_argument("--plan", default=plan, help="plan file in the run folder")
