"""Terminal-pair stress scan of every device instance of the leaf cells (DR6).

Bulk is a terminal. Resistors and capacitors are scanned and listed but enter neither vlv_max_v nor
vhv_max_v. A device terminal on a node that the run did not save is an error.
"""

from itertools import combinations

import numpy as np

from . import PiaroError

LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
HV_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")


class DeviceStress:
    def __init__(self, device, vmax, pair):
        self.device = device
        self.vmax = vmax
        self.pair = pair          # e.g. 'd-s'

    def line(self):
        return (f"scan: {self.device.path} {self.device.model} "
                f"max={self.vmax:.4f} pair={self.pair}")


def check_nodes(devices, saved, where):
    """Every non-ground device node must be saved; else an error naming the
    first missing nodes and their devices."""
    saved = set(saved)
    missing = []
    for d in devices:
        for t, n in zip(d.terminals, d.nodes):
            if n != "0" and n not in saved:
                missing.append((n, d, t))
    if missing:
        names = []
        for n, _, _ in missing:
            if n not in names:
                names.append(n)
        n, d, t = missing[0]
        more = f" and {len(names) - 1} more: {' '.join(names[1:6])}" if len(names) > 1 else ""
        raise PiaroError(
            f"{where}: missing node {n} (terminal {t} of {d.path} {d.model}, "
            f"{d.where}) is not among the saved nodes{more}; "
            f"regenerate the save list with python3 -m piaro.nodes")


def scan(devices, voltage):
    """`voltage(node)` returns the node's samples (ground is handled here).
    Returns a list of DeviceStress in device order."""
    out = []
    for d in devices:
        best, pair = -1.0, None
        for (ta, na), (tb, nb) in combinations(zip(d.terminals, d.nodes), 2):
            if na == nb:
                v = 0.0
            else:
                va = 0.0 if na == "0" else voltage(na)
                vb = 0.0 if nb == "0" else voltage(nb)
                v = float(np.max(np.abs(np.asarray(va) - np.asarray(vb))))
            if v > best:
                best, pair = v, f"{ta}-{tb}"
        out.append(DeviceStress(d, best, pair))
    return out


def class_max(results, models, what):
    vals = [r.vmax for r in results if r.device.model in models]
    if not vals:
        raise PiaroError(f"no {what} device ({', '.join(models)}) found in the "
                         f"leaf cells; the {what} stress cannot be computed")
    return max(vals)


def lv_hv_max(results):
    """(largest stress over the lv MOSFETs, over the hv MOSFETs)."""
    return class_max(results, LV_MODELS, "sg13_lv"), class_max(results, HV_MODELS, "sg13_hv")


def window_voltage(plan, win):
    """A voltage(node) function over a window file, via the plan's columns."""
    cols = plan.node_columns()

    def voltage(node):
        if node not in cols:
            raise PiaroError(f"{plan.path}: missing node {node}")
        return win.column(cols[node], f"column for node {node}")
    return voltage
