"""Sign-off of the sizes (issue 7): N = 4 and 16 through the layout check, DRC and LVS
with the Makefile's own targets, and N = 16 through the extraction too, for its
balanced base feed (N = 1 and 8 go further, in test_flow*.py). `make sweep` does
every N from 1 to 16 through the layout check, DRC and LVS, outside CI."""
from __future__ import annotations

import json
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("n", [4, 16])
def test_size_is_signed_off(tmp_path, n):
    build = tmp_path / f"n{n}"
    steps = ["layout/layout.ok", "drc/drc.ok", "lvs/lvs.ok"]
    if n == 16:
        steps.append(f"pex/driver_n{n}.pex.spice")
    p = subprocess.run(["make", "-C", str(REPO), f"N={n}", f"BUILD={build}", *(str(build / s) for s in steps)],
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert p.returncode == 0, f"make N={n} failed:\n{p.stdout[-3000:]}\n{p.stderr[-3000:]}"
    lay = json.loads((build / "layout" / "layout.json").read_text())
    assert lay["ok"] and lay["n_units"] == n and not lay["problems"], lay
    assert abs(lay["centroid_dx_um"]) <= 0.01 and abs(lay["centroid_dy_um"]) <= 0.01, lay
    drc = json.loads((build / "drc" / "drc.json").read_text())
    assert drc["count"] == 0 and drc["clean"], drc
    lvs = json.loads((build / "lvs" / "lvs.json").read_text())
    assert lvs["match"] and not lvs["problems"] and lvs["run_mode"] == "deep", lvs
    if n == 16:
        pex = json.loads((build / "pex" / "pex.json").read_text())
        assert not pex["problems"] and pex["mode"] == "RC", pex["problems"]
        rs = [u["r_ohm"] for u in pex["base_feed"]["units"]]
        assert len(rs) == 16
        mean = sum(rs) / 16
        assert max(abs(r - mean) for r in rs) <= 0.10 * mean, rs


MODULES_WITH_UNITS = ["kobias.spec", "kobias.figures", "kobias.report", "kobias.vbe_check"]


@pytest.mark.parametrize("module", MODULES_WITH_UNITS)
@pytest.mark.parametrize("text", [" 8", "08", "+8", "1_6", "8.0", "0", "17"])
def test_every_units_option_refuses_what_make_refuses(module, text, tmp_path):
    """`python -m kobias.X --units` takes N by the same rule as make and `kobias build`
    (kobias.units_input): one line, exit 2, nothing written."""
    p = subprocess.run([str(REPO / ".venv" / "bin" / "python"), "-m", module, "--units", text,
                        "--build", str(tmp_path / "b"), "--figures", str(tmp_path / "f.json")],
                       capture_output=True, text=True, cwd=REPO, stdin=subprocess.DEVNULL)
    assert p.returncode == 2 and "written plainly" in p.stderr, (p.stdout, p.stderr)
    assert list(tmp_path.iterdir()) == []
