"""Layout generator: driver_n1 signs off (kit DRC 0, KLayout LVS match with sizes,
guard ring), and every planted fault fails its own gate and differs from the
clean layout only where it was planted.

The planted faults are deliberate test bugs in tests/faults/, never a switch of the
generator: gds_spacing, gds_open, gds_short and gds_noguard damage a copy of the built
GDS (klayout.db, finding their target in the GDS itself), src_missize.patch and
src_missize_5nm.patch are applied to a copy of the source, whose generator then draws
the GDS (python -m kobias.layout on the copy).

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

import subprocess
import sys

import klayout.db as kdb
import pytest

from kobias.layout import KitMissing, build_gds, check_guard_ring
from kobias.layout.__main__ import main as cli
from kobias.kit import kit_dir as kit_root
from kobias.netlist import write_hierarchy
from kobias.provenance import sha256_file
from kobias.signoff.drc import run_drc
from kobias.signoff.lvs import run_lvs
from kobias.tiler import driver
from tests.faults import HERE as FAULT_DIR, REPO, changed_layers, gds_layers, gds_noguard, gds_open, gds_short, \
    gds_spacing, run_module, source_copy

N = 1
# fault -> its damage script (on a copy of the built GDS) or its patch (to a copy of the source)
DAMAGE = {"spacing": gds_spacing, "open": gds_open, "short": gds_short, "noguard": gds_noguard}
PATCHES = {"missize": "src_missize.patch", "missize_5nm": "src_missize_5nm.patch"}
FAULTS = ("spacing", "open", "short", "missize", "noguard", "missize_5nm")


def _kit() -> None:
    try:
        kit_root()
    except KitMissing as e:  # message starts with 'nokit'
        pytest.fail(str(e))


@pytest.fixture(scope="module")
def built(tmp_path_factory) -> dict[str, Path]:
    """The clean driver_n1, the LVS netlist, and one GDS per planted fault: a damaged
    copy of the clean GDS, or the GDS that a patched copy of the source draws."""
    _kit()
    d = tmp_path_factory.mktemp("layout")
    top = driver(N)
    out = {"cdl": d / "driver_n1.cdl", "clean": d / "clean.gds"}
    out["cdl"].write_text(write_hierarchy(top, "cdl"))
    build_gds(top, str(out["clean"]))
    for kind, script in DAMAGE.items():
        out[kind] = script.damage(out["clean"], d / f"{kind}.gds")
    for kind, patch in PATCHES.items():
        copy = source_copy(d / f"src_{kind}", FAULT_DIR / patch)
        p = run_module(copy, "kobias.layout", "--units", str(N), "--out", str(d / f"{kind}.gds"))
        assert p.returncode == 0, f"{patch}: the patched generator failed:\n{p.stdout}\n{p.stderr}"
        out[kind] = d / f"{kind}.gds"
    assert set(out) == {"cdl", "clean", *FAULTS}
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


_layers, _diff_layers = gds_layers, changed_layers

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
    """Two wide Metal4 tracks 0.235 um apart (tests/faults/gds_spacing.py): M4.e (0.24 um,
    lines wider than 0.39 um over more than 1 um) is the rule there, and the only one
    broken."""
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
    """gds_open (the first unit's base riser's Via2 at its leaf's edge removed), gds_short
    (rfout and vcas bridged) and src_missize.patch (the units' RE drawn at twice its
    length) each fail LVS; the mis-size as a size difference."""
    r = _lvs(built, kind, tmp_path)
    assert not r.match, f"{kind} passed LVS"
    if kind == "missize":
        assert any("size differs" in p for p in r.problems), r.summary()


def test_missize_5nm_is_the_ballast_one_grid_step_longer(built, tmp_path):
    """The planted fault src_missize_5nm.patch fails LVS on the units' ballast alone,
    with 'size differs': drawn l = schematic l + 0.005 um, w alike."""
    unit = next(i.cell for i in driver(N).instances if i.cell.name == "unit_cell")
    l_um, w_um = unit.device("RE").params["l"] * 1e6, unit.device("RE").params["w"] * 1e6
    r = _lvs(built, "missize_5nm", tmp_path)
    assert not r.match, "missize_5nm passed LVS"
    bad = [p for p in r.problems if "size differs" in p]
    assert len(bad) == 1, r.summary()
    lay, sch = bad[0].split(" / schematic ")
    assert f"w={w_um:g} l={l_um + 0.005:g} " in lay and f"w={w_um:g} l={l_um:g} " in sch, bad[0]


def test_noguard_fails_guard_check(built):
    """The ring taken out of a copy of the GDS (tests/faults/gds_noguard.py)."""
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


# ------------------------------------------------------------------ the damage scripts themselves
def test_damage_leaves_the_built_gds_alone(built, tmp_path):
    """The damage scripts only read their source: the clean GDS the four damaged copies
    were made from is still byte for byte the generator's (a fresh build's sha256)."""
    fresh = tmp_path / "driver_n1.gds"
    build_gds(driver(N), str(fresh))
    assert sha256_file(built["clean"]) == sha256_file(fresh)


@pytest.mark.parametrize("kind", sorted(DAMAGE))
def test_damage_script_command_line(built, tmp_path, kind):
    """`python tests/faults/gds_<kind>.py SRC DST` writes the damaged copy damage() writes
    (layer by layer, merged) and exits 0."""
    dst = tmp_path / f"{kind}.gds"
    p = subprocess.run([sys.executable, str(FAULT_DIR / f"gds_{kind}.py"), str(built["clean"]), str(dst)],
                       capture_output=True, text=True, cwd=REPO, stdin=subprocess.DEVNULL)
    assert p.returncode == 0, p.stderr
    assert _diff_layers(built[kind], dst) == set()


def _edited_copy(src: Path, dst: Path, edit) -> Path:
    ly = kdb.Layout()
    ly.read(str(src))
    edit(ly, ly.top_cells()[0])
    ly.write(str(dst))
    return dst


def _no_vcas_label(ly: kdb.Layout, top: kdb.Cell) -> None:
    """Every text 'vcas' of the top cell erased (its pin box and track stay)."""
    n = 0
    for li in ly.layer_indexes():
        for s in [s for s in top.shapes(li).each() if s.is_text() and s.text.string == "vcas"]:
            top.shapes(li).erase(s)
            n += 1
    assert n == 2, n  # Metal4's pin and text datatypes


def _no_units(ly: kdb.Layout, top: kdb.Cell) -> None:
    """The unit_cell and its instances taken out (its devices stay where the dummies use them)."""
    ly.prune_cell(ly.cell("unit_cell").cell_index(), -1)
    assert len(ly.top_cells()) == 1


# what each script must find, taken out of the clean GDS, and the reason it gives
MISSING = {"spacing": (_no_vcas_label, "label 'vcas'"), "short": (_no_vcas_label, "label 'vcas'"),
           "open": (_no_units, "no instance of unit_cell"), "noguard": (None, "no Activ of its own")}


@pytest.mark.parametrize("kind", sorted(DAMAGE))
def test_damage_script_refuses_a_gds_without_its_target(built, tmp_path, kind):
    """A GDS without what the script damages (no vcas label for gds_spacing and gds_short,
    no unit_cell instance for gds_open, no guard ring for gds_noguard: its own damaged
    copy): damage() raises DamageError naming what is missing and writes no copy, and
    the command line exits 2 with that reason and writes none either."""
    edit, reason = MISSING[kind]
    src = built["noguard"] if edit is None else _edited_copy(built["clean"], tmp_path / "target_less.gds", edit)
    dst = tmp_path / "out" / "damaged.gds"
    script = DAMAGE[kind]
    with pytest.raises(script.DamageError, match=reason):
        script.damage(src, dst)
    assert not dst.exists()
    p = subprocess.run([sys.executable, str(FAULT_DIR / f"gds_{kind}.py"), str(src), str(dst)],
                       capture_output=True, text=True, cwd=REPO, stdin=subprocess.DEVNULL)
    assert p.returncode == 2 and reason in p.stderr, (p.returncode, p.stderr)
    assert not dst.exists()


@pytest.mark.parametrize("n", [3, 16])
def test_damage_scripts_find_their_target_at_any_n(tmp_path, n):
    """The damage scripts read their target from the GDS, not from N: on the block of
    another N (odd; the largest) each changes only its own layers, the spacing is one
    gap of 0.235 um, the open removes Via2 cuts and the ring check fails without the ring."""
    _kit()
    clean = tmp_path / f"driver_n{n}.gds"
    build_gds(driver(n), str(clean))
    out = {kind: script.damage(clean, tmp_path / f"{kind}.gds") for kind, script in DAMAGE.items()}
    for kind, path in out.items():
        changed = _diff_layers(clean, path)
        assert changed and changed <= FAULT_LAYERS[kind], (kind, sorted(changed))
    assert [p.distance() for p in _layers(out["spacing"])[(50, 0)].space_check(240).each()] == [235]
    assert _layers(out["open"])[(29, 0)].area() < _layers(clean)[(29, 0)].area()
    assert check_guard_ring(str(out["noguard"])) != []


# ------------------------------------------------------------------ power path
def test_power_path_has_many_cuts():
    """The unit's DC path (collector -> cascode source, emitter -> ballast) runs on
    plates with via arrays, not single columns: tens of cuts at every level (the
    generic router gave 2-12), and the vss bus reaches the leaf's bottom edge."""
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
    """The vss pin is on the bus below the leaves (y < 0), under the middle of the
    units: within the mirror reference's span, between the units' two halves."""
    ly = kdb.Layout()
    ly.read(str(built["clean"]))
    top = ly.top_cells()[0]
    li = ly.find_layer(50, 25)
    texts = [s.dtext for s in top.shapes(li).each() if s.is_text() and s.dtext.string == "vss"]
    assert len(texts) == 1 and texts[0].y < 0, texts
    ref = next(i for i in top.each_inst() if i.cell.name == "bias_ref")
    rb = ref.dbbox()
    assert rb.left <= texts[0].x <= rb.right


def test_mim_top_plate_stubs_are_narrow_strips(built):
    """Each MIM's top plate (TopMetal1) leaves its plate as a strip at most 2.5 um wide
    (over the plate's full width, C2's crossed its leaf's track bank as a plate of
    rfin, 16 x 31 um at N=1); one strip for each MIM of the block (eight at N=1: the
    bias cell's five, stab_cell's CHS and CHP, decap_cell's CD)."""
    n_mims = sum(d.kind == "cap_cmim" for i in driver(N).instances for d in i.cell.devices)
    assert n_mims == 8
    ly = kdb.Layout()
    ly.read(str(built["clean"]))
    top = ly.top_cells()[0]
    tm1 = kdb.Region(top.begin_shapes_rec(ly.find_layer(126, 0))).merged()
    mim = kdb.Region(top.begin_shapes_rec(ly.find_layer(36, 0))).merged()
    plates = tm1.interacting(mim)
    out = (tm1 - mim.sized(round(1.0 / ly.dbu))).merged()
    assert plates.count() == n_mims and out.count() == n_mims, (plates.count(), out.count())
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
    from kobias.kit import require_kit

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
