"""`python3 -m piaro.idle`: stress scan of the pa_idle bench's en-low phase.

The deck prints its own current figures. This post first reads the deck's ngspice log (run.log,
beside the plan in the run folder) and refuses a run whose operating point ngspice reached only by
its transient fallback: that state is where a pseudo-transient stopped, not a DC solution, and
floating nodes may sit anywhere in it. It prints an `op:` line naming how the operating point was
found. It then reads idle_plan.txt (the sweep plan's form, with one `window = off 0 0 FILE` line)
and prints a `scan:` line a device, then voff_lv_max_v and voff_hv_max_v. The window is DC: a whole
number of cycles is not checked.
"""

import argparse
import os
import re
import sys

from . import PiaroError, cli_main, design_arguments, print_figures, run_dir
from .netlist import design_devices
from .stress import check_nodes, lv_hv_max, scan, window_voltage
from .tones import check_grid, read_plan, read_window


#: ngspice's notes on the way to an operating point (cktop.c): a rung that completed, the last first.
OP_RUNGS = (("Source stepping completed", "source stepping"),
            ("True gmin stepping completed", "true gmin stepping"),
            ("Dynamic gmin stepping completed", "dynamic gmin stepping"))
#: ngspice's fallback when every rung failed ("Note: Transient op started", "... finished successfully").
OP_FALLBACK = re.compile(r"^.*\btransient op\b.*$", re.IGNORECASE | re.MULTILINE)
#: The table that ngspice prints once a transient's operating point is found.
OP_TABLE = "Initial Transient Solution"


def op_method(text, path):
    """How ngspice found the transient's operating point, from its log: "Newton" (no note),
    or the stepping rung that completed. A fallback to a transient operating point, or a log
    without the operating point's table, is an error."""
    fallback = OP_FALLBACK.search(text)
    if fallback:
        raise PiaroError(f"{path}: the operating point was not found: ngspice fell back to a "
                         f"transient operating point ({fallback.group(0).strip()!r}), so the "
                         f"en-low state is not a DC solution")
    if OP_TABLE not in text:
        raise PiaroError(f"{path}: no '{OP_TABLE}' table: the log does not show the "
                         f"operating point")
    for note, method in OP_RUNGS:
        if note in text:
            return method
    return "Newton"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m piaro.idle", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    design_arguments(ap, "idle_plan.txt")
    ap.add_argument("--log", default="run.log", help="the deck's ngspice log in the run folder")
    args = ap.parse_args(argv)

    run = run_dir(args.dir)
    root = args.root or os.getcwd()
    log = os.path.join(run, args.log)
    if not os.path.isfile(log):
        raise PiaroError(f"{log}: ngspice log not found: the operating point cannot be judged")
    with open(log, "r", encoding="utf-8", errors="replace") as fh:
        method = op_method(fh.read(), log)
    plan = read_plan(os.path.join(run, args.plan), ("off",))
    if len(plan.windows) != 1:
        raise PiaroError(f"{plan.path}: {len(plan.windows)} window lines, "
                         f"want exactly one 'window = off 0 0 FILE'")
    devices = design_devices(root, args.top, args.inst)
    check_nodes(devices, [n for _, n in plan.nodes], plan.path)
    win = read_window(os.path.join(run, plan.windows[0].file))
    check_grid(win)
    for name in plan.columns:
        win.column(name)
    for col, node in plan.nodes:
        win.column(col, f"column {col} (node {node})")
    results = scan(devices, window_voltage(plan, win))
    vlv, vhv = lv_hv_max(results)
    print(f"op: {method}, no transient fallback")
    for r in results:
        print(r.line())
    print_figures([("voff_lv_max_v", vlv), ("voff_hv_max_v", vhv)])


if __name__ == "__main__":
    sys.exit(cli_main(main))
