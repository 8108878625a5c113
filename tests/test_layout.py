"""Layout generator: driver_n1 signs off (kit DRC 0, KLayout LVS match with sizes,
guard ring), and every planted fault fails its own gate and differs from the
clean layout only where it was planted.

Runs the kit's decks: 2 DRC (in parallel) and 6 LVS runs, about 50 s in all.
LVS runs in the deck's hierarchical mode (--run_mode=deep), the project's mode,
against the CDL exactly as kobias.netlist writes it: in flat mode identical
instances (the two end dummies, the units for N > 1) leave their internal nets
ambiguous (MatchWithWarning), which deep mode does not.

Without the kit the session stops in conftest with 'nokit'; a test reaching the
kit code without it fails with KitMissing('nokit: ...'), never skips.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb
import pytest

from kobias.layout import FAULTS, KitMissing, LayoutError, build_gds, check_guard_ring
from kobias.layout.__main__ import main as cli
from kobias.kit import kit_dir as kit_root
from kobias.netlist import write_hierarchy
from kobias.signoff.drc import run_drc
from kobias.signoff.lvs import run_lvs
from kobias.tiler import driver

N = 1


def _kit() -> None:
    try:
        kit_root()
    except KitMissing as e:  # message starts with 'nokit'
        pytest.fail(str(e))


@pytest.fixture(scope="module")
def built(tmp_path_factory) -> dict[str, Path]:
    """The clean driver_n1 and one GDS per planted fault, plus the LVS netlist."""
    _kit()
    d = tmp_path_factory.mktemp("layout")
    top = driver(N)
    out = {"cdl": d / "driver_n1.cdl"}
    out["cdl"].write_text(write_hierarchy(top, "cdl"))
    for f in (None,) + FAULTS:
        p = d / f"{f or 'clean'}.gds"
        build_gds(top, str(p), f)
        out[f or "clean"] = p
    return out


@pytest.fixture(scope="module")
def drc(built, tmp_path_factory) -> dict:
    """DRC of the clean and the 'spacing' layout, two at a time (machine rule)."""
    d = tmp_path_factory.mktemp("drc")
    with ThreadPoolExecutor(max_workers=2) as ex:
        jobs = {k: ex.submit(run_drc, str(built[k]), str(d / k)) for k in ("clean", "spacing")}
        return {k: j.result() for k, j in jobs.items()}


def _lvs(built, kind: str, tmp: Path, mode: str = "deep"):
    return run_lvs(str(built[kind]), str(built["cdl"]), str(tmp / kind), run_mode=mode)


def _layers(path: Path) -> dict[tuple[int, int], kdb.Region]:
    ly = kdb.Layout()
    ly.read(str(path))
    top = ly.top_cells()[0]
    return {(i.layer, i.datatype): kdb.Region(top.begin_shapes_rec(li)).merged()
            for li, i in zip(ly.layer_indexes(), ly.layer_infos())}


def _diff_layers(a: Path, b: Path) -> set[tuple[int, int]]:
    la, lb = _layers(a), _layers(b)
    return {k for k in set(la) | set(lb)
            if not (la.get(k, kdb.Region()) ^ lb.get(k, kdb.Region())).is_empty()}


# ------------------------------------------------------------------ clean sign-off
def test_top_cell_is_named_after_the_cell(built):
    ly = kdb.Layout()
    ly.read(str(built["clean"]))
    assert [c.name for c in ly.top_cells()] == ["driver_n1"]


def test_clean_drc_zero(drc):
    r = drc["clean"]
    assert r.count == 0, r.summary()


def test_clean_lvs_match(built, tmp_path):
    r = _lvs(built, "clean", tmp_path)
    assert r.match, r.summary()


def test_clean_has_guard_ring(built):
    assert check_guard_ring(str(built["clean"])) == []


# ------------------------------------------------------------------ planted faults
def test_spacing_fault_fails_drc_on_m4e_alone(drc):
    """Two wide Metal4 tracks 0.235 um apart: M4.e (0.24 um, lines wider than
    0.39 um over more than 1 um) is the rule there, and the only one broken."""
    r = drc["spacing"]
    assert r.count == 1 and not r.clean, r.summary()
    assert r.by_rule == {"M4.e": 1}, r.summary()


def test_spacing_fault_is_one_grid_step_under_m4e(built):
    """The planted gap itself, measured: one Metal4 space under 0.24 um, of 0.235 um,
    between lines both wider than 0.39 um (else M4.b 0.21 would be the rule)."""
    m4 = _layers(built["spacing"])[(50, 0)]
    pairs = list(m4.space_check(240).each())
    assert [p.distance() for p in pairs] == [235], pairs
    assert _layers(built["clean"])[(50, 0)].space_check(240).is_empty()
    wide = m4.sized(-195).sized(195)  # what is left of the lines wider than 0.39 um
    for e in (pairs[0].first, pairs[0].second):
        assert wide.interacting(kdb.Region(e.bbox().enlarged(1, 1))).count() == 1, e


@pytest.mark.parametrize("kind", ["open", "short", "missize"])
def test_fault_fails_lvs(built, tmp_path, kind):
    r = _lvs(built, kind, tmp_path)
    assert not r.match, f"{kind} passed LVS"
    if kind == "missize":
        assert any("size differs" in p for p in r.problems), r.summary()


def test_missize_5nm_is_the_ballast_one_grid_step_longer(built, tmp_path):
    """The planted fault 'missize_5nm' fails LVS on the units' ballast alone, with
    'size differs': drawn l = schematic l + 0.005 um, w alike."""
    unit = next(i.cell for i in driver(N).instances if i.cell.name == "unit_cell")
    l_um, w_um = unit.device("RE").params["l"] * 1e6, unit.device("RE").params["w"] * 1e6
    r = _lvs(built, "missize_5nm", tmp_path)
    assert not r.match, "missize_5nm passed LVS"
    bad = [p for p in r.problems if "size differs" in p]
    assert len(bad) == 1, r.summary()
    lay, sch = bad[0].split(" / schematic ")
    assert f"w={w_um:g} l={l_um + 0.005:g} " in lay and f"w={w_um:g} l={l_um:g} " in sch, bad[0]


def test_noguard_fails_guard_check(built):
    assert check_guard_ring(str(built["noguard"])) != []


# Layers each fault may touch (layer, datatype); anything else must be identical.
FAULT_LAYERS = {
    "spacing": {(50, 0)},
    "open": {(29, 0)},  # the base riser's Via2 at the unit's edge left out (the riser is shielded)
    "short": {(50, 0)},
    "noguard": {(1, 0), (14, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)},
    # the ballast is drawn longer: its body and heads, and the wiring above move up
    "missize": None,
    "missize_5nm": None,
}


@pytest.mark.parametrize("kind", FAULTS)
def test_fault_differs_only_where_planted(built, kind):
    changed = _diff_layers(built["clean"], built[kind])
    assert changed, f"{kind} layout equals the clean one"
    allowed = FAULT_LAYERS[kind]
    if allowed is not None:
        assert changed <= allowed, f"{kind} also changed {sorted(changed - allowed)}"
    else:
        assert (128, 0) in changed  # PolyRes: the resistor body itself


def test_missize_is_the_ballast_at_twice_its_length(built):
    """Only the units' RE body changes: its PolyRes grows by w*l per unit (l x 2)."""
    unit = next(i.cell for i in driver(N).instances if i.cell.name == "unit_cell")
    l_um, w_um = unit.device("RE").params["l"] * 1e6, unit.device("RE").params["w"] * 1e6
    a = _layers(built["clean"])[(128, 0)].area() * 1e-6
    b = _layers(built["missize"])[(128, 0)].area() * 1e-6
    assert b - a == pytest.approx(w_um * l_um, abs=1e-3)


# ------------------------------------------------------------------ power path
def test_power_path_has_many_cuts():
    """The unit's DC path (collector -> cascode source, emitter -> ballast) runs on
    plates with via arrays, not single columns: tens of cuts at every level (the
    generic router gave 2-12), and the gnd bus reaches the leaf's bottom edge."""
    _kit()
    from kobias.layout.cells import build_leaf
    from kobias.layout.kit import new_layout

    unit = next(i.cell for i in driver(N).instances if i.cell.name == "unit_cell")
    leaf = build_leaf(new_layout(), unit)
    assert set(leaf.power_cuts) == {"collector Via1", "collector Via2", "emitter Via1",
                                    "source Via2", "strap Via3"}
    small = {k: v for k, v in leaf.power_cuts.items() if v < 30}
    assert not small, small
    assert {layer for layer, _, _ in leaf.ground_taps} >= {"Metal1", "Metal2", "Metal3"}


def test_gnd_pin_sits_on_the_bus(built):
    """The gnd pin is on the bus below the leaves (y < 0), under the middle of the
    units: within the mirror reference's span, between the units' two halves."""
    ly = kdb.Layout()
    ly.read(str(built["clean"]))
    top = ly.top_cells()[0]
    li = ly.find_layer(50, 25)
    texts = [s.dtext for s in top.shapes(li).each() if s.is_text() and s.dtext.string == "gnd"]
    assert len(texts) == 1 and texts[0].y < 0, texts
    ref = next(i for i in top.each_inst() if i.cell.name == "bias_ref")
    rb = ref.dbbox()
    assert rb.left <= texts[0].x <= rb.right


def test_mim_top_plate_stubs_are_narrow_strips(built):
    """Each MIM's top plate (TopMetal1) leaves its plate as a strip at most 2.5 um wide
    (over the plate's full width, C2's crossed its leaf's track bank as a plate of
    rfin, 16 x 31 um at N=1); one strip for each of the six MIMs."""
    ly = kdb.Layout()
    ly.read(str(built["clean"]))
    top = ly.top_cells()[0]
    tm1 = kdb.Region(top.begin_shapes_rec(ly.find_layer(126, 0))).merged()
    mim = kdb.Region(top.begin_shapes_rec(ly.find_layer(36, 0))).merged()
    plates = tm1.interacting(mim)
    out = (tm1 - mim.sized(round(1.0 / ly.dbu))).merged()
    assert plates.count() == 6 and out.count() == 6, (plates.count(), out.count())
    widths = sorted(p.bbox().width() * ly.dbu for p in out.each())
    assert widths[-1] <= 2.5 + 1e-9, widths


# ------------------------------------------------------------------ entry points
def test_noguard_layout_still_matches_lvs(built, tmp_path):
    """Leaving the ring out changes nothing electrical: the fault is for the ring check."""
    assert _lvs(built, "noguard", tmp_path).match


def test_bad_units_writes_nothing(tmp_path, capsys):
    out = tmp_path / "x.gds"
    for bad in ("0", "17", "two"):
        assert cli(["--units", bad, "--out", str(out)]) == 2
        assert "units" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_unknown_fault_raises(tmp_path):
    with pytest.raises(LayoutError, match="unknown fault"):
        build_gds(driver(1), str(tmp_path / "x.gds"), "melted")
    assert list(tmp_path.iterdir()) == []


# ------------------------------------------------------------------ reproducible GDS
def _gds_dates(path: Path) -> list[bytes]:
    """The date fields of the BGNLIB and BGNSTR records (12 int16 each)."""
    data, out, i = path.read_bytes(), [], 0
    while i + 4 <= len(data):
        n, rtype = int.from_bytes(data[i:i + 2], "big"), data[i + 2]
        if n < 4:
            break
        if rtype in (0x01, 0x05):  # BGNLIB, BGNSTR
            out.append(data[i + 4:i + n])
        i += n
    return out


def test_build_gds_is_reproducible(tmp_path):
    """driver_n1 built twice, a second apart: same sha256, and no date in the file."""
    import time

    from kobias.provenance import sha256_file

    _kit()
    a, b = tmp_path / "a" / "driver_n1.gds", tmp_path / "b" / "driver_n1.gds"
    build_gds(driver(N), str(a))
    time.sleep(1.1)  # GDS dates count seconds
    build_gds(driver(N), str(b))
    assert sha256_file(a) == sha256_file(b)
    dates = _gds_dates(a)
    assert len(dates) > 1 and all(d == bytes(24) for d in dates), dates[:3]


def test_cli_gds_is_reproducible(tmp_path):
    """Two runs of `python -m kobias.layout --units 1` (two processes): same sha256."""
    import subprocess
    import sys

    from kobias.kit import require_kit
    from kobias.provenance import sha256_file

    _kit()
    outs = [tmp_path / f"run{i}" / "driver_n1.gds" for i in (1, 2)]
    for out in outs:
        p = subprocess.run([sys.executable, "-m", "kobias.layout", "--units", "1", "--out", str(out)],
                           env=require_kit(), capture_output=True, text=True,
                           cwd=Path(__file__).resolve().parents[1])
        assert p.returncode == 0, p.stderr
    assert sha256_file(outs[0]) == sha256_file(outs[1])
    assert all(d == bytes(24) for d in _gds_dates(outs[0]))


def test_cli_writes_gds(tmp_path):
    _kit()
    out = tmp_path / "build" / "n2" / "driver_n2.gds"
    assert cli(["--units", "2", "--out", str(out)]) == 0
    ly = kdb.Layout()
    ly.read(str(out))
    assert [c.name for c in ly.top_cells()] == ["driver_n2"]
    assert [p.name for p in out.parent.iterdir()] == ["driver_n2.gds"]  # no temp left
