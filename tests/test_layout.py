"""The latch-up tie check of the drawn power stage (layout/check_ties.py): it catches a layout
whose upper substrate tie is missing (tests/faults/layout_no_upper_tie.patch, planted in a copy of
the layout script). The layout as built is judged by the same check in `make layout`."""

import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "layout_no_upper_tie.patch"


def run(cmd, cwd, env=None):
    return subprocess.run(cmd, cwd=cwd, env=env, capture_output=True, text=True, timeout=300)


def test_a_missing_upper_tie_is_caught(tmp_path):
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    r = run(["patch", "-p1", "-i", str(PATCH)], tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    out = tmp_path / "out"
    env = dict(os.environ, PA_POWER_OUT=str(out))
    with open(os.devnull) as null:
        r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "layout/pa_power.tcl"],
                           cwd=tmp_path, env=env, stdin=null, capture_output=True, text=True,
                           timeout=300)
    gds = out / "pa_power.gds"
    assert gds.stat().st_size > 0, r.stdout + r.stderr
    r = run(["klayout", "-b", "-r", str(ROOT / "layout" / "check_ties.py"), "-rd", f"gds={gds}"],
            tmp_path)
    assert r.returncode == 1, r.stdout + r.stderr
    assert r.stdout.count("LU.b: N+ Activ") == 26, r.stdout
    assert ": 26 of 52 N+ Activ shapes" in r.stdout, r.stdout
