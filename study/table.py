"""Tabulate the study lines of a `signoff sim` log: python3 study/table.py LOG [FIELD ...]."""
import re
import sys

rows = []
for line in open(sys.argv[1]):
    # "BENCH CORNER[ NAME=VALUE ...]: FIG=VALUE, ..." (the conditions only with --at)
    m = re.match(r"(\w+) (\w+)((?: \w+=[-\d.e]+)*): (.*)", line.strip())
    if not m or "=" not in m.group(4):
        continue
    at = dict(kv.split("=") for kv in m.group(3).split())
    figs = dict(kv.split("=") for kv in m.group(4).replace(",", "").split())
    rows.append((m.group(2), at, figs))
if not rows:
    sys.exit(f"table.py: no study line in {sys.argv[1]}")
fields = sys.argv[2:] or sorted({k for _, _, f in rows for k in f})
keys = sorted({k for _, a, _ in rows for k in a})
print(" ".join(["corner".ljust(8)] + [k.rjust(6) for k in keys] + [f[:10].rjust(10) for f in fields]))
for c, a, f in sorted(rows, key=lambda r: (r[0], [float(r[1][k]) for k in keys])):
    print(" ".join([c.ljust(8)] + [a[k].rjust(6) for k in keys] + [f.get(x, "-").rjust(10) for x in fields]))
