"""The generated case files are what tests/cases/make_cases.py writes, and each
names its generator in its first line."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
GEN = "tests/cases/make_cases.py"


def files(base):
    return sorted(p.relative_to(base) for p in base.rglob("*")
                  if p.is_file() and p.name != "make_cases.py" and "__pycache__" not in p.parts)


def same(a, b):
    """Equal text, or equal but for the last digits of numbers (rel 1e-9)."""
    if a == b:
        return True
    la, lb = a.splitlines(), b.splitlines()
    if len(la) != len(lb):
        return False
    for x, y in zip(la, lb):
        tx, ty = x.split(), y.split()
        if len(tx) != len(ty):
            return False
        for u, v in zip(tx, ty):
            if u == v:
                continue
            try:
                fu, fv = float(u), float(v)
            except ValueError:
                return False
            if abs(fu - fv) > 1e-9 * max(abs(fu), abs(fv), 1e-30):
                return False
    return True


def test_cases_are_current(tmp_path):
    r = subprocess.run([sys.executable, str(CASES / "make_cases.py"), "--out", str(tmp_path)],
                       capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stderr
    assert files(tmp_path) == files(CASES), "tests/cases differs from make_cases.py's output"
    stale = [str(f) for f in files(CASES)
             if not same((tmp_path / f).read_text(), (CASES / f).read_text())]
    assert not stale, f"regenerate with python3 {GEN}: {stale}"


def test_every_case_file_names_its_generator():
    for f in files(CASES):
        first = (CASES / f).read_text().splitlines()[0]
        assert GEN in first and first[0] in "#*", f
