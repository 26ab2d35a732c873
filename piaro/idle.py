"""`python3 -m piaro.idle`: stress scan of the pa_idle bench's en-low phase (DR7).

The deck prints its own current figures. This post reads idle_plan.txt (the sweep plan's form, with
one `window = off 0 0 FILE` line) and prints a `scan:` line a device, then voff_lv_max_v and
voff_hv_max_v. The window is DC: a whole number of cycles is not checked.
"""

import argparse
import os
import sys

from . import PiaroError, cli_main, design_arguments, print_figures, run_dir
from .netlist import design_devices
from .stress import check_nodes, lv_hv_max, scan, window_voltage
from .tones import check_grid, read_plan, read_window


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m piaro.idle", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    design_arguments(ap, "idle_plan.txt")
    args = ap.parse_args(argv)

    run = run_dir(args.dir)
    root = args.root or os.getcwd()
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
    for r in results:
        print(r.line())
    print_figures([("voff_lv_max_v", vlv), ("voff_hv_max_v", vhv)])


if __name__ == "__main__":
    sys.exit(cli_main(main))
