"""The latch-up tie check of the drawn power stage (layout/check_ties.py): it catches a layout
whose upper substrate tie is missing (tests/faults/layout_no_upper_tie.patch, planted in a copy of
the layout script), so that `make layout` stops."""

import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "layout_no_upper_tie.patch"


def run(cmd, cwd, env=None):
    with open(os.devnull) as null:
        return subprocess.run(cmd, cwd=cwd, env=env, stdin=null, capture_output=True, text=True,
                              timeout=300)


def test_a_missing_upper_tie_is_caught(tmp_path):
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    r = run(["patch", "-p1", "-i", str(PATCH)], tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    out = tmp_path / "out"
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    r = run(["make", "-s", "-f", str(ROOT / "mk" / "layout.mk"), "layout", f"LAYOUT_OUT={out}"],
            tmp_path, env)
    assert (out / "pa_power.gds").stat().st_size > 0, r.stdout + r.stderr
    assert r.returncode != 0, r.stdout + r.stderr
    assert r.stdout.count("LU.b: N+ Activ") == 26, r.stdout
    assert ": 26 of 52 N+ Activ shapes" in r.stdout, r.stdout
