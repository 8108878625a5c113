"""Damage that LVS alone must fail, on a copy of a signed-off build's CDL (the N=1 and
N=8 flow tests call these on their build): one device's W or L just past the tolerance
the LVS set-up applies to that kind (and just inside it, which must still match), and
two ports swapped in the top .subckt line. The GDS is the build's own, unchanged, and its
DRC verdict (drc.json, of exactly that GDS by sha256) must be clean: only LVS can fail
these copies.
"""
from __future__ import annotations

import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kobias.interface import PORTS
from kobias.provenance import sha256_file
from kobias.signoff.lvs import LvsResult, run_lvs
from tests.faults import cdl_size, cdl_swap_ports  # damage scripts (deliberate test bugs)

# the device each kind is edited on: the units' own where the unit has one
CELL_OF = {"npn13G2": "unit_cell", "rppd": "unit_cell", "sg13_hv_nmos": "unit_cell", "cap_cmim": "bias_cell"}
SWAPS = (("vcas", "vbias"), ("rfin", "rfout"))


def assert_drc_clean(build: Path, top: str) -> Path:
    """The build's GDS, whose own DRC verdict is clean (the verdict names its sha256)."""
    gds = build / f"{top}.gds"
    drc = json.loads((build / "drc" / "drc.json").read_text())
    assert drc["inputs"]["gds"]["sha256"] == sha256_file(gds), "drc.json is not the verdict of this GDS"
    assert drc["clean"] and drc["count"] == 0, drc
    return gds


def _lvs(gds: Path, cdl: Path, run: Path) -> LvsResult:
    return run_lvs(str(gds), str(cdl), str(run))


def size_edits(build: Path, top: str, tmp: Path) -> dict[str, tuple[dict, LvsResult]]:
    """LVS of the build's GDS against each just-past edit alone (one per kind) and
    against all four just-inside edits together; two LVS runs at a time."""
    gds = assert_drc_clean(build, top)
    cdl = build / f"{top}.cdl"
    cases: dict[str, tuple[dict, Path]] = {}
    for kind, cell in CELL_OF.items():
        dst = tmp / f"past_{kind}.cdl"
        cases[f"past:{kind}"] = (cdl_size.damage(cdl, dst, cell, kind, "past"), dst)
    inside = tmp / "inside_all.cdl"
    src, infos = cdl, []
    for kind, cell in CELL_OF.items():
        infos.append(cdl_size.damage(src, inside, cell, kind, "inside"))
        src = inside
    cases["inside:all"] = ({"edits": infos}, inside)
    with ThreadPoolExecutor(max_workers=2) as ex:
        runs = {k: ex.submit(_lvs, gds, p, tmp / f"lvs_{k.replace(':', '_')}") for k, (_, p) in cases.items()}
        return {k: (cases[k][0], f.result()) for k, f in runs.items()}


def port_swaps(build: Path, top: str, tmp: Path) -> dict[tuple[str, str], LvsResult]:
    """LVS of the build's GDS against the CDL with each pair of SWAPS exchanged."""
    gds = assert_drc_clean(build, top)
    out = {}
    for a, b in SWAPS:
        dst = tmp / f"swap_{a}_{b}.cdl"
        cdl_swap_ports.damage(build / f"{top}.cdl", dst, top, a, b)
        out[a, b] = _lvs(gds, dst, tmp / f"lvs_swap_{a}_{b}")
    return out


def check_size_edits(res: dict[str, tuple[dict, LvsResult]]) -> None:
    """Each just-past edit alone fails LVS on that device kind and on nothing of the
    interface; the four just-inside edits together match."""
    for kind in CELL_OF:
        info, r = res[f"past:{kind}"]
        assert info["k"] == 1.1 and info["new_um"] > info["old_um"], info
        assert not r.match, f"{kind} {info}: LVS matched a size just past the set-up's tolerance"
        named = [p for p in r.problems if kind.upper() in p.upper()]
        assert named, (kind, r.summary())
        assert not any("ports" in p for p in r.problems), r.summary()
    info, r = res["inside:all"]
    assert {e["compared"] for e in info["edits"]} == {"le", "l", "A", "L"}
    assert r.match, f"a size just inside the set-up's tolerance failed LVS: {info}\n{r.summary()}"


def check_port_swaps(res: dict[tuple[str, str], LvsResult], top: str) -> None:
    """Each swap fails LVS on the interface alone, naming the two ports."""
    for (a, b), r in res.items():
        assert not r.match, f"{a}/{b} swapped in {top}'s .subckt line matched"
        assert len(r.problems) == 1, r.summary()
        p = r.problems[0]
        assert p.startswith(f"{top}: CDL .subckt line") and p.endswith(f"{b} {a} out of place")
        assert " ".join(PORTS) in p, p
