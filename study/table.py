"""Tabulate the study runs of a `signoff sim` log: python3 study/table.py LOG [FIELD ...].

The log's lines name each run (bench, corner, --at values); signoff shortens a line after 30
figures, so the figures are read from the run's own folder (OUT/spec/BENCH/CORNER[_NAME_VALUE...],
OUT being LOG without .log): its post.log, or else its run.log, as `name = value` lines.
"""
import os
import re
import sys

FIG = re.compile(r"^\s*([A-Za-z]\w*)\s*=\s*([-+\d.eE]+)\s*$")


def folder_figures(path):
    for name in ("post.log", "run.log"):
        p = os.path.join(path, name)
        if os.path.exists(p):
            figs = dict(m.groups() for m in map(FIG.match, open(p)) if m)
            if figs:
                return figs
    return None


def read_runs(log):
    """[(corner, {name: value}, {figure: value})] of the runs named in LOG, as strings."""
    out = log[:-4] if log.endswith(".log") else log
    rows = []
    for line in open(log):
        # "BENCH CORNER[ NAME=VALUE ...]: FIG=VALUE, ..." (the conditions only with --at)
        m = re.match(r"(\w+) (\w+)((?: \w+=[-\d.e]+)*): (.*)", line.strip())
        if not m or "=" not in m.group(4):
            continue
        bench, corner = m.group(1), m.group(2)
        at = dict(kv.split("=") for kv in m.group(3).split())
        run = os.path.join(out, "spec", bench, corner + "".join(f"_{k}_{v}" for k, v in at.items()))
        figs = folder_figures(run)
        if figs is None:
            text = re.sub(r" and \d+ more$", "", m.group(4))
            figs = dict(kv.split("=") for kv in text.replace(",", "").split())
        rows.append((corner, at, figs))
    if not rows:
        sys.exit(f"table.py: no study line in {log}")
    return rows


def main(log, fields):
    rows = read_runs(log)
    fields = fields or sorted({k for _, _, f in rows for k in f})
    keys = sorted({k for _, a, _ in rows for k in a})
    print(" ".join(["corner".ljust(8)] + [k.rjust(6) for k in keys] + [f[:10].rjust(10) for f in fields]))
    for c, a, f in sorted(rows, key=lambda r: (r[0], [float(r[1][k]) for k in keys])):
        print(" ".join([c.ljust(8)] + [a[k].rjust(6) for k in keys] + [f.get(x, "-").rjust(10) for x in fields]))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
