"""Coherent tone analysis of one window, and the reading of window files and plans.

A window's last sample is one step before its end (t_n = t_0 + n dt, N dt = cycles/f0), so with no
window function harmonic h falls exactly on DFT bin h*cycles. Amplitudes are peak, not rms.
"""

import math
import os
import re

import numpy as np

from . import PiaroError

#: A time step may deviate from the mean step by at most this fraction of it.
GRID_TOL = 1e-3
#: The window length N*dt must equal cycles/f0 within this fraction of one step.
LENGTH_TOL = 1e-3
#: A harmonic below the fundamental by more than this is reported at this level
#: (an exact zero in synthetic data would otherwise give -inf).
HD_FLOOR_DBC = -300.0


# --------------------------------------------------------------------------
# window files


class WindowData:
    """The columns of one window file: `time` and a dict name -> array."""

    def __init__(self, path, names, data):
        self.path = path
        self.time_name = names[0]
        self.names = names[1:]
        self.time = data[:, 0]
        self.columns = {n: data[:, i + 1] for i, n in enumerate(names[1:])}

    def __len__(self):
        return len(self.time)

    def column(self, name, what="column"):
        """Column `name`; a missing one is an error naming file and column."""
        try:
            return self.columns[name]
        except KeyError:
            raise PiaroError(
                f"{self.path}: missing {what} '{name}' (header has: "
                f"{' '.join([self.time_name] + self.names)})") from None


def read_window(path):
    """Read a wrdata window file: a header of column names (the first is time),
    then rows of numbers (lines starting with # before the header are comments). Errors: file missing or empty, a row that does not
    parse or has the wrong column count, a NaN or infinite value, duplicate
    column names."""
    if not os.path.isfile(path):
        raise PiaroError(f"{path}: window file not found")
    with open(path, "r", encoding="utf-8", errors="replace") as fh:
        lines = fh.read().splitlines()
    lines = [(i + 1, ln) for i, ln in enumerate(lines) if ln.strip()]
    while lines and lines[0][1].lstrip().startswith("#"):
        lines.pop(0)      # comment lines before the header (test cases name their generator)
    if not lines:
        raise PiaroError(f"{path}: empty window file")
    _, header = lines[0]
    names = [n.lower() for n in header.split()]
    try:
        float(names[0])
        raise PiaroError(f"{path}: first line is not a header of column names")
    except ValueError:
        pass
    if len(names) < 2:
        raise PiaroError(f"{path}: header has fewer than two columns")
    dup = sorted({n for n in names if names.count(n) > 1})
    if dup:
        raise PiaroError(f"{path}: duplicate column names {' '.join(dup)}")
    rows = lines[1:]
    if not rows:
        raise PiaroError(f"{path}: empty window file (header only, no rows)")
    data = np.empty((len(rows), len(names)))
    for r, (lineno, ln) in enumerate(rows):
        fields = ln.split()
        if len(fields) != len(names):
            raise PiaroError(
                f"{path}:{lineno}: {len(fields)} fields, the header has {len(names)}")
        try:
            data[r] = [float(f) for f in fields]
        except ValueError:
            raise PiaroError(f"{path}:{lineno}: unparsed line: {ln.strip()!r}") from None
    bad = ~np.isfinite(data)
    if bad.any():
        r, c = np.argwhere(bad)[0]
        raise PiaroError(
            f"{path}:{rows[r][0]}: NaN or infinite value in column '{names[c]}'")
    return WindowData(path, names, data)


def check_time_grid(t, what):
    """Uniform grid of times t (named `what` in errors): every step within GRID_TOL of the mean
    step. Returns dt."""
    if len(t) < 2:
        raise PiaroError(f"{what}: fewer than two samples")
    steps = np.diff(t)
    dt = float(np.mean(steps))
    if not dt > 0:
        raise PiaroError(f"{what}: time does not increase")
    dev = float(np.max(np.abs(steps - dt)))
    if dev >= GRID_TOL * dt:
        n = int(np.argmax(np.abs(steps - dt)))
        raise PiaroError(
            f"{what}: non-uniform time grid: step {n} is {steps[n]:.6g} s, "
            f"mean step {dt:.6g} s (deviation {dev / dt:.3g} of a step, "
            f"limit {GRID_TOL:g})")
    return dt


def check_grid(win):
    """Uniform grid of a window file. Returns dt."""
    return check_time_grid(win.time, win.path)


def is_pow2(n):
    return n >= 1 and (n & (n - 1)) == 0


def check_coherent(win, f0, cycles, samples):
    """A coherent window: uniform grid, `samples` points (a power of two) and a
    length N*dt of cycles/f0 within LENGTH_TOL of one step. Returns dt."""
    dt = check_grid(win)
    n = len(win)
    if not is_pow2(n):
        raise PiaroError(f"{win.path}: {n} samples, not a power of two")
    if n != samples:
        raise PiaroError(f"{win.path}: {n} samples, the plan says samples = {samples}")
    period = cycles / f0
    if abs(n * dt - period) > LENGTH_TOL * dt:
        hint = ""
        if abs((n - 1) * dt - period) <= LENGTH_TOL * dt:
            hint = " (the grid holds both end points; drop the last one)"
        raise PiaroError(
            f"{win.path}: not a whole number of cycles: window length N*dt = "
            f"{n * dt:.9g} s, {cycles} cycles of {f0:.6g} Hz = {period:.9g} s "
            f"(off by {abs(n * dt - period) / dt:.3g} steps){hint}")
    return dt


# --------------------------------------------------------------------------
# tones


def harmonics(x, cycles, hmax=3):
    """Complex amplitudes [A_0, A_1, ..., A_hmax] of a coherent window (A_0 is
    the mean, the others peak amplitudes)."""
    x = np.asarray(x, dtype=float)
    n = len(x)
    if hmax * cycles >= n // 2:
        raise PiaroError(
            f"harmonic {hmax} (bin {hmax * cycles}) is at or above Nyquist "
            f"(bin {n // 2}) for {n} samples")
    spec = np.fft.rfft(x) / n
    out = [complex(spec[0].real)]
    for h in range(1, hmax + 1):
        out.append(complex(2.0 * spec[h * cycles]))
    return np.array(out)


def power_dbm(amplitude, r_ohm):
    """Power of a sine of peak amplitude |amplitude| volts across r_ohm, in dBm."""
    p = abs(amplitude) ** 2 / (2.0 * r_ohm)
    if not p > 0:
        raise PiaroError("no fundamental tone (zero amplitude)")
    return 10.0 * math.log10(p / 1e-3)


def dbm_to_w(p_dbm):
    return 1e-3 * 10.0 ** (p_dbm / 10.0)


def hd_dbc(a_h, a_1):
    """Level of harmonic amplitude a_h relative to the fundamental a_1, dBc."""
    if abs(a_1) == 0:
        raise PiaroError("no fundamental tone (zero amplitude)")
    ratio = abs(a_h) / abs(a_1)
    if ratio <= 10 ** (HD_FLOOR_DBC / 20.0):
        return HD_FLOOR_DBC
    return 20.0 * math.log10(ratio)


# --------------------------------------------------------------------------
# plans


_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")
_NODE_COL = re.compile(r"^s\d+$")


class PlanWindow:
    def __init__(self, pass_name, k, pin_dbm, file, lineno):
        self.pass_name = pass_name
        self.k = k
        self.pin_dbm = pin_dbm
        self.file = file
        self.lineno = lineno

    def __repr__(self):
        return f"PlanWindow({self.pass_name} {self.k} {self.pin_dbm} {self.file})"


class Plan:
    """A run plan: scalars (f0_hz, cycles, samples, vdd_v, r0_ohm), saved nodes
    (column -> hierarchical node name, in file order), named columns, windows."""

    SCALARS = {"f0_hz": float, "cycles": int, "samples": int,
               "vdd_v": float, "r0_ohm": float}

    def __init__(self, path):
        self.path = path
        self.values = {}
        self.nodes = []          # [(column, node name)]
        self.columns = []        # named columns declared by `column = NAME`
        self.windows = []        # [PlanWindow]

    def __getattr__(self, key):
        if key in Plan.SCALARS:
            try:
                return self.values[key]
            except KeyError:
                raise PiaroError(f"{self.path}: missing key '{key}'") from None
        raise AttributeError(key)

    def node_columns(self):
        """dict node name -> column name."""
        return {name: col for col, name in self.nodes}


def _parse_number(path, lineno, key, text, kind):
    try:
        if kind is int:
            v = float(text)
            if v != int(v):
                raise ValueError
            return int(v)
        v = float(text)
        if not math.isfinite(v):
            raise ValueError
        return v
    except ValueError:
        raise PiaroError(
            f"{path}:{lineno}: {key} = {text!r} is not a"
            f"{'n integer' if kind is int else ' number'}") from None


def read_plan(path, passes):
    """Read a plan file. `passes` is the set of pass names a window line may use.
    Every line that is not blank, a comment (`*` or `#`) or a known
    `key = value` line is an error."""
    if not os.path.isfile(path):
        raise PiaroError(f"{path}: plan file not found")
    plan = Plan(path)
    seen_cols, seen_nodes = {}, {}
    with open(path, "r", encoding="utf-8", errors="replace") as fh:
        lines = fh.read().splitlines()
    for lineno, raw in enumerate(lines, 1):
        line = raw.strip()
        if not line or line[0] in "*#":
            continue
        m = _LINE.match(line)
        if not m:
            raise PiaroError(f"{path}:{lineno}: unparsed line: {raw!r}")
        key, value = m.group(1).lower(), m.group(2)
        if key in Plan.SCALARS:
            if key in plan.values:
                raise PiaroError(f"{path}:{lineno}: {key} given twice")
            plan.values[key] = _parse_number(path, lineno, key, value, Plan.SCALARS[key])
        elif key == "node":
            f = value.split()
            if len(f) != 2 or not _NODE_COL.match(f[0].lower()):
                raise PiaroError(
                    f"{path}:{lineno}: unparsed node line (want 'node = sK NAME'): {raw!r}")
            col, name = f[0].lower(), f[1].lower()
            if col in seen_cols:
                raise PiaroError(f"{path}:{lineno}: column {col} given twice "
                                 f"(first at line {seen_cols[col]})")
            if name in seen_nodes:
                raise PiaroError(f"{path}:{lineno}: node {name} given twice "
                                 f"(first at line {seen_nodes[name]})")
            if name in ("0", "gnd"):
                raise PiaroError(f"{path}:{lineno}: node 0 (ground) is never listed")
            seen_cols[col], seen_nodes[name] = lineno, lineno
            plan.nodes.append((col, name))
        elif key == "column":
            f = value.split()
            if len(f) != 1:
                raise PiaroError(f"{path}:{lineno}: unparsed column line: {raw!r}")
            plan.columns.append(f[0].lower())
        elif key == "window":
            f = value.split()
            if len(f) != 4:
                raise PiaroError(
                    f"{path}:{lineno}: unparsed window line (want "
                    f"'window = PASS K PIN_DBM FILE'): {raw!r}")
            p = f[0].lower()
            if p not in passes:
                raise PiaroError(
                    f"{path}:{lineno}: window pass '{f[0]}' is not one of "
                    f"{', '.join(sorted(passes))}")
            k = _parse_number(path, lineno, "window K", f[1], int)
            pin = _parse_number(path, lineno, "window PIN_DBM", f[2], float)
            plan.windows.append(PlanWindow(p, k, pin, f[3], lineno))
        else:
            raise PiaroError(f"{path}:{lineno}: unknown key '{key}': {raw!r}")
    if "samples" in plan.values:
        s = plan.values["samples"]
        if not is_pow2(s):
            raise PiaroError(f"{path}: samples = {s} is not a power of two")
    if "cycles" in plan.values and plan.values["cycles"] < 1:
        raise PiaroError(f"{path}: cycles must be at least 1")
    for key in ("f0_hz", "r0_ohm"):
        if key in plan.values and not plan.values[key] > 0:
            raise PiaroError(f"{path}: {key} must be positive")
    if not plan.windows:
        raise PiaroError(f"{path}: no window lines")
    seen = {}
    for w in plan.windows:
        if (w.pass_name, w.k) in seen:
            raise PiaroError(f"{path}:{w.lineno}: window {w.pass_name} {w.k} given "
                             f"twice (first at line {seen[(w.pass_name, w.k)]})")
        seen[(w.pass_name, w.k)] = w.lineno
    return plan
