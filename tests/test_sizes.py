"""Sign-off of the sizes (issue 7): N = 4 and 16 through the layout check, DRC and LVS
with the Makefile's own targets (N = 1 and 8 go further, in test_flow*.py).
`make sweep` does every N from 1 to 16 the same way, outside CI."""
from __future__ import annotations

import json
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent


@pytest.mark.parametrize("n", [4, 16])
def test_size_is_signed_off(tmp_path, n):
    build = tmp_path / f"n{n}"
    targets = [str(build / t) for t in ("layout/layout.ok", "drc/drc.ok", "lvs/lvs.ok")]
    p = subprocess.run(["make", "-C", str(REPO), f"N={n}", f"BUILD={build}", *targets],
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert p.returncode == 0, f"make N={n} failed:\n{p.stdout[-3000:]}\n{p.stderr[-3000:]}"
    lay = json.loads((build / "layout" / "layout.json").read_text())
    assert lay["ok"] and lay["n_units"] == n and not lay["problems"], lay
    assert abs(lay["centroid_dx_um"]) <= 0.01 and abs(lay["centroid_dy_um"]) <= 0.01, lay
    drc = json.loads((build / "drc" / "drc.json").read_text())
    assert drc["count"] == 0 and drc["clean"], drc
    lvs = json.loads((build / "lvs" / "lvs.json").read_text())
    assert lvs["match"] and not lvs["problems"] and lvs["run_mode"] == "deep", lvs
