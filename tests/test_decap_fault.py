"""The planted fault of issue 24: the gates' decoupling capacitor cut from a copy of the
layout fails LVS (tests/faults/gds_decap_cut.py: the MIM and its Vmim cuts taken out of
every square of CD in the decap cell, so the units' gate net vg keeps no capacitor to
vss).

The block is the generator's driver_n1 (build_gds, the GDS `make N=1` writes: no
timestamps, so the same bytes) and its CDL as kobias.netlist writes it; the damage is
applied to a copy. LVS runs the kit's deck in its hierarchical mode, the project's.
"""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from kobias.layout import build_gds
from kobias.netlist import write_hierarchy
from kobias.provenance import sha256_file
from kobias.signoff.lvs import run_lvs
from kobias.sizing import sizes_for
from kobias.tiler import driver
from tests.faults import HERE as FAULT_DIR, REPO, changed_layers, gds_layers, gds_decap_cut

MIM, VMIM = (36, 0), (129, 0)


def _block(d: Path, n: int) -> dict[str, Path]:
    """The clean driver_nN (GDS and CDL) in d and the damaged copy of its GDS."""
    top = driver(n)
    out = {"cdl": d / f"driver_n{n}.cdl", "clean": d / f"driver_n{n}.gds"}
    out["cdl"].write_text(write_hierarchy(top, "cdl"))
    build_gds(top, str(out["clean"]))
    out["cut"] = gds_decap_cut.damage(out["clean"], d / f"driver_n{n}_decap_cut.gds")
    return out


@pytest.fixture(scope="module")
def n1(tmp_path_factory) -> dict[str, Path]:
    return _block(tmp_path_factory.mktemp("decap_n1"), 1)


_layers, _changed = gds_layers, changed_layers

def test_intact_block_matches_lvs(n1, tmp_path):
    """The control: the block the fault is cut from matches its CDL."""
    r = run_lvs(str(n1["clean"]), str(n1["cdl"]), str(tmp_path / "lvs"))
    assert r.match, r.summary()


def _missing_caps(problems: list[str]) -> list[str]:
    return [p for p in problems if p.startswith("DECAP_CELL: device layout - / schematic CAP_CMIM ")]


def _names_cd(problems: list[str], parts: int) -> bool:
    """The deck's word on the cut: the schematic's cap_cmim from vg to vss (its squares in
    parallel, m = their count) with no layout device, and the cell's net vg mismatched."""
    cap = _missing_caps(problems)
    return (len(cap) == 1 and "[mim_top=VG mim_btm=VSS]" in cap[0] and cap[0].endswith(f" m={parts}): Mismatch")
            and any(p.startswith("DECAP_CELL: net ") and p.split(": net ")[1].upper().startswith(("VG ", "- / VG:"))
                    for p in problems))


def test_decap_cut_fails_lvs_on_the_capacitor(n1, tmp_path):
    """CD cut: LVS fails in decap_cell, naming the schematic's cap_cmim from vg to vss as
    missing from the layout and the cell's net vg; the block's other cells are not
    blamed."""
    r = run_lvs(str(n1["cut"]), str(n1["cdl"]), str(tmp_path / "lvs"))
    assert not r.match, r.summary()
    assert _names_cd(r.problems, sizes_for(1).cd_parts), r.summary()
    # the top is skipped (a subcircuit differs), the deck says so, nothing else is blamed
    ours = ("DECAP_CELL: ", "circuit decap_cell / DECAP_CELL: ", "circuit driver_n1 / DRIVER_N1: Skipped",
            "the deck says the netlists don't match")
    assert all(p.startswith(ours) for p in r.problems), r.summary()


def _mim_lost_um2(b: dict[str, Path]) -> float:
    return (_layers(b["clean"])[MIM] - _layers(b["cut"]).get(MIM, kdb.Region())).area() * 1e-6


def test_decap_cut_takes_out_the_mim_of_cd_alone(n1):
    """The copy differs from the block only on MIM and Vmim, and lost exactly CD's MIM
    (cd_parts squares of cd_side, from kobias.sizing)."""
    assert _changed(n1["clean"], n1["cut"]) == {MIM, VMIM}
    s = sizes_for(1)
    assert _mim_lost_um2(n1) == pytest.approx(s.cd_parts * (s.cd_side * 1e6) ** 2, abs=1e-6)


def test_decap_cut_leaves_its_source_alone_and_its_cli_writes_the_same(n1, tmp_path):
    """damage() only reads its source (the clean GDS is still the generator's bytes), and
    `python tests/faults/gds_decap_cut.py SRC DST` writes the same damaged copy, exit 0;
    the copy may not overwrite its source."""
    fresh = tmp_path / "fresh.gds"
    build_gds(driver(1), str(fresh))
    assert sha256_file(n1["clean"]) == sha256_file(fresh)
    dst = tmp_path / "cli.gds"
    p = subprocess.run([sys.executable, str(FAULT_DIR / "gds_decap_cut.py"), str(n1["clean"]), str(dst)],
                       capture_output=True, text=True, cwd=REPO, stdin=subprocess.DEVNULL)
    assert p.returncode == 0, p.stderr
    assert _changed(n1["cut"], dst) == set()
    with pytest.raises(gds_decap_cut.DamageError, match="must not overwrite"):
        gds_decap_cut.damage(fresh, fresh)


def test_decap_cut_refuses_a_gds_without_its_capacitor(n1, tmp_path):
    """A GDS whose decap cell has no capacitor (the damaged copy itself): damage() raises
    DamageError naming it and writes nothing; the command line exits 2 with that reason
    and writes nothing either."""
    dst = tmp_path / "out" / "again.gds"
    reason = "no device with MIM in decap_cell (CD)"
    with pytest.raises(gds_decap_cut.DamageError, match=re.escape(reason)):
        gds_decap_cut.damage(n1["cut"], dst)
    assert not dst.exists()
    p = subprocess.run([sys.executable, str(FAULT_DIR / "gds_decap_cut.py"), str(n1["cut"]), str(dst)],
                       capture_output=True, text=True, cwd=REPO, stdin=subprocess.DEVNULL)
    assert p.returncode == 2 and reason in p.stderr, (p.returncode, p.stderr)
    assert not dst.exists()


def test_decap_cut_finds_its_target_at_n16(tmp_path):
    """The script reads its target from the GDS, not from N: at N=16 (CD in several
    squares) it takes out the MIM of every square and nothing else, and LVS fails naming
    CD (the deck joins the parallel squares into one device of m = their count)."""
    b = _block(tmp_path, 16)
    s = sizes_for(16)
    assert s.cd_parts > 1
    assert _changed(b["clean"], b["cut"]) == {MIM, VMIM}
    assert _mim_lost_um2(b) == pytest.approx(s.cd_parts * (s.cd_side * 1e6) ** 2, abs=1e-6)
    r = run_lvs(str(b["cut"]), str(b["cdl"]), str(tmp_path / "lvs"))
    assert not r.match and _names_cd(r.problems, s.cd_parts), r.summary()
