# ============================================================================
# test_pex_match.py   make pex stops on a merged netlist unlike the layout
# ============================================================================

import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "pex_width_divided.patch"


def test_width_divided_by_count_stops_make_pex(tmp_path):
    # A copy of the Makefile and the layout scripts is enough for make pex.
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, check=True,
                   stdout=subprocess.DEVNULL)
    result = subprocess.run(["make", "pex"], cwd=tmp_path, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            env=dict(os.environ))
    assert result.returncode != 0, result.stdout[-2000:]
    assert "does not match Magic's per-finger netlist" in result.stdout
    assert not (tmp_path / "build" / "pex" / "integrator_core.spice").exists()
    assert "Netlists do not match." in (tmp_path / "build" / "pex" / "match.out").read_text()
