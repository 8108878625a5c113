"""xschem view: generated schematics netlist headless in xschem with the kit, the
netlist is the Cell (devices, nets, sizes per subcircuit), its CDL is in the LVS
deck's form, planted changes are caught, and the committed cells/ have not drifted.

Without the kit (no $PDK_ROOT/ihp-sg13g2) or without xschem/ngspice the tests fail
with 'nokit' in the message; they never skip."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from kobias import xschem as xs
from kobias.cells import resbias_ref
from kobias.netlist import write_hierarchy
from kobias.sizing import SizingError, sizes_for
from kobias.tiler import driver

REPO = Path(__file__).resolve().parents[1]
CELLS = REPO / "cells"
LEAVES = ("unit_cell", "dummy_cell", "bias_cell", "bias_ref", "stab_cell", "decap_cell", "resbias_ref")


@pytest.fixture(scope="session")
def kit() -> Path:
    try:
        k = xs.kit_dir()
    except xs.XschemError as e:
        pytest.fail(str(e))  # message starts with 'nokit:'
    for tool in ("xschem", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"nokit: {tool} is not on PATH")
    return k


@pytest.fixture(scope="session")
def n1(kit, tmp_path_factory) -> dict:
    return xs.build(1, tmp_path_factory.mktemp("build") / "n1")


def _planted(n1: dict, tmp_path: Path, cell: str, edit) -> list[str]:
    """Deliberate test bug: copy the N=1 views, edit one leaf .sch of the copy, netlist
    it with xschem, compare."""
    d = tmp_path / "xschem"
    shutil.copytree(n1["xschem"], d)
    sch = d / f"{cell}.sch"
    before = sch.read_text()
    after = edit(before)
    assert after != before, "the plant did not change the schematic"
    sch.write_text(after)
    text = xs.netlist(d / "driver_n1.sch", tmp_path / "net").read_text()
    return xs.compare_to_cell(text, driver(1))


# ------------------------------------------------------------------ kit / tools
def test_nokit_message(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(xs.XschemError, match="nokit"):
        xs.kit_dir()


def test_kit_symbols_have_the_pins_used(kit):
    for kind, (_, term_pin) in xs.DEVICE_SYMBOLS.items():
        assert set(term_pin.values()) <= set(xs.kit_symbol_pins(kind)), kind


# ---------------------------------------------------------------------- build
def test_build_writes_views_netlist_cdl(n1):
    xdir = n1["xschem"]
    assert sorted(p.name for p in xdir.glob("*.sch")) == sorted([f"{c}.sch" for c in LEAVES] + ["driver_n1.sch"])
    assert sorted(p.name for p in xdir.glob("*.sym")) == sorted(f"{c}.sym" for c in LEAVES)
    spice = n1["spice"].read_text()
    assert n1["spice"].name == "driver_n1.spice" and n1["cdl"].name == "driver_n1.cdl"
    assert "IS MISSING" not in spice
    # xschem wrote the hierarchy: one .subckt per leaf used plus the top
    assert sorted(xs.parse_spice(spice)) == ["bias_cell", "bias_ref", "decap_cell", "driver_n1", "dummy_cell",
                                             "stab_cell", "unit_cell"]


def test_netlist_is_the_cell_n1(n1):
    assert xs.compare_to_cell(n1["spice"].read_text(), driver(1)) == []


def test_netlist_is_the_cell_n2(kit, tmp_path):
    r = xs.build(2, tmp_path / "n2")
    text = r["spice"].read_text()
    assert xs.compare_to_cell(text, driver(2)) == []
    assert [e.name for e in xs.parse_spice(text)["driver_n2"].elements] == ["XDL", "XU0", "XU1", "XDR", "XREF", "XB", "XS",
                                                                            "XD"]


@pytest.mark.parametrize("name", LEAVES)
def test_each_leaf_netlists_alone(n1, tmp_path, name):
    cell = resbias_ref(sizes_for(1)) if name == "resbias_ref" else \
        next(c for c in driver(1).subcells() if c.name == name)
    text = xs.netlist(n1["xschem"] / f"{name}.sch", tmp_path).read_text()
    assert xs.compare_to_cell(text, cell) == []


def test_cdl_is_the_cells_cdl(n1):
    got = xs.parse_spice(n1["cdl"].read_text())
    want = xs.parse_spice(write_hierarchy(driver(1), "cdl"))
    assert got.keys() == want.keys()
    for name in want:
        assert got[name] == want[name], name


CDL_FORMS = {
    "npn13G2": r"Q\w+( \S+){4} npn13G2 le=[\d.]+u we=[\d.]+u Nx=\d+ m=1",
    "rppd": r"R\w+( \S+){3} rppd w=[\d.]+u l=[\d.]+u m=1",
    "cap_cmim": r"C\w+( \S+){2} cap_cmim w=[\d.]+u l=[\d.]+u m=1",
    "sg13_hv_nmos": r"M\w+( \S+){4} sg13_hv_nmos w=[\d.]+u l=[\d.]+u ng=\d+ m=1",
    "cell": r"X\w+( \S+)+ (unit_cell|dummy_cell|bias_cell|bias_ref|stab_cell|decap_cell)",
}


def test_cdl_lines_in_the_decks_form(n1):
    body = [l for l in n1["cdl"].read_text().splitlines()
            if l.strip() and not l.startswith(("*", ".subckt", ".ends"))]
    seen = set()
    for line in body:
        kinds = [k for k, rx in CDL_FORMS.items() if re.fullmatch(rx, line)]
        assert kinds, f"not in the deck's form: {line!r}"
        seen.update(kinds)
    assert seen == set(CDL_FORMS)


def test_to_cdl_examples():
    spice = """.subckt t C B E S A SUB TOP BOT D G
XQ1 C B E S npn13G2 Nx=2
XR1 A B SUB rppd w=0.5e-6 l=2e-6 m=1 b=0
XC1 TOP BOT cap_cmim w=5e-6 l=5e-6 m=1
XM1 D G S B sg13_hv_nmos w=2e-6  l=0.45e-6 ng=2 m=1
.ends
"""
    lines = xs.to_cdl(spice).splitlines()
    assert "Q1 C B E S npn13G2 le=0.9u we=0.07u Nx=2 m=1" in lines
    assert "R1 A B SUB rppd w=0.5u l=2u m=1" in lines
    assert "C1 TOP BOT cap_cmim w=5u l=5u m=1" in lines
    assert "M1 D G S B sg13_hv_nmos w=2u l=0.45u ng=2 m=1" in lines


# ----------------------------------------------------------- planted changes
def test_planted_size_change_is_caught(n1, tmp_path):
    # the ballast's width as the generator wrote it, plus 1 um (read, not retyped)
    def edit(s: str) -> str:
        i = s.index("name=RE")
        w = re.search(r"w=([0-9.e-]+)", s[i:]).group(1)
        return s[:i] + s[i:].replace(f"w={w}", f"w={float(w) + 1e-6:g}", 1)
    diffs = _planted(n1, tmp_path, "unit_cell", edit)
    assert any("unit_cell: RE params" in d for d in diffs), diffs


def test_planted_nx_change_is_caught(n1, tmp_path):
    def edit(s: str) -> str:
        i = s.index("name=QT1")
        return s[:i] + s[i:].replace("Nx=1", "Nx=2", 1)
    diffs = _planted(n1, tmp_path, "bias_ref", edit)
    assert any("bias_ref: QT1 params" in d for d in diffs), diffs


def test_planted_dropped_wire_is_caught(n1, tmp_path):
    # the wire from Q1's emitter to its 'emit' label
    def edit(s: str) -> str:
        wire = next(l for l in s.splitlines() if l.startswith("N ") and "{lab=emit}" in l)
        return s.replace(wire + "\n", "", 1)
    diffs = _planted(n1, tmp_path, "unit_cell", edit)
    assert any(d.startswith("unit_cell: Q1 nets") for d in diffs), diffs


@pytest.mark.parametrize("cell, kind, name", [("bias_cell", "cap_cmim", "C1"), ("bias_cell", "rppd", "RFB"),
                                             ("bias_cell", "cap_cmim", "CA"), ("stab_cell", "cap_cmim", "CHS"),
                                             ("stab_cell", "rppd", "ROS"), ("stab_cell", "rppd", "RHP"),
                                             ("stab_cell", "cap_cmim", "CHP"),
                                             ("decap_cell", "cap_cmim", "CD"), ("decap_cell", "rppd", "RG")])
def test_planted_dropped_device_is_caught(n1, tmp_path, cell, kind, name):
    diffs = _planted(n1, tmp_path, cell, lambda s: _drop(s, kind, name))
    assert f"{cell}: {name} missing from the schematic" in diffs, diffs


def _drop(s: str, kind: str, name: str) -> str:
    """Deliberate test bug, on a copy of a .sch's text: the device `name` of `kind` left out."""
    return re.sub(r"C \{sg13g2_pr/" + kind + r"\.sym\}[^}]*name=" + name + r"\n[^}]*\}\n", "", s, count=1)


def test_planted_dropped_output_shunt_is_refused(n1, tmp_path):
    """ROS and RHP are stab_cell's only devices on rfout: without both xschem itself refuses
    the net (one alone is a device missing from the schematic, above)."""
    with pytest.raises(xs.XschemError, match="undriven node: rfout"):
        _planted(n1, tmp_path, "stab_cell", lambda s: _drop(_drop(s, "rppd", "ROS"), "rppd", "RHP"))


def test_planted_pin_change_is_caught():
    cell_text = write_hierarchy(driver(1), "cdl")
    spice = "\n".join(l.replace("XU0 rfout vg base vss", "XU0 rfout vg vss vss")
                      for l in ("\n" + cell_text).splitlines())
    # the Cell's CDL as an xschem-like netlist: device lines carry the X spiceprefix
    spice = re.sub(r"^([QRCM]\w*) ", r"X\1 ", spice, flags=re.M)
    diffs = xs.compare_to_cell(spice, driver(1))
    assert diffs == ["driver_n1: XU0 nets ('rfout', 'vg', 'vss', 'vss') != "
                     "Cell ('rfout', 'vg', 'base', 'vss')"], diffs


# ---------------------------------------------------------- xschem failures
def test_missing_symbol_fails(n1, tmp_path):
    d = tmp_path / "x"
    shutil.copytree(n1["xschem"], d)
    (d / "unit_cell.sym").unlink()
    with pytest.raises(xs.XschemError, match="unit_cell"):
        xs.netlist(d / "driver_n1.sch", tmp_path / "net")


def test_missing_kit_symbol_fails(n1, tmp_path):
    d = tmp_path / "x"
    shutil.copytree(n1["xschem"], d)
    s = (d / "unit_cell.sch").read_text()
    (d / "unit_cell.sch").write_text(s.replace("sg13g2_pr/rppd.sym", "sg13g2_pr/rppd_nosuch.sym"))
    with pytest.raises(xs.XschemError, match="rppd_nosuch"):
        xs.netlist(d / "driver_n1.sch", tmp_path / "net")


def test_missing_leaf_schematic_fails(n1, tmp_path):
    d = tmp_path / "x"
    shutil.copytree(n1["xschem"], d)
    (d / "bias_cell.sch").unlink()
    with pytest.raises(xs.XschemError, match="bias_cell.sch"):
        xs.netlist(d / "driver_n1.sch", tmp_path / "net")


def test_log_errors_and_empty_netlist_fail(tmp_path):
    ok = subprocess.CompletedProcess([], 0, "", "")
    sch = tmp_path / "a.sch"
    spice = tmp_path / "a.spice"
    spice.write_text(".subckt a x\n.ends\n")
    wrong_pdk = ("Tcl_AppInit() error: can not execute .../xschemrc, please fix:\n"
                 'couldn\'t read file "/opt/pdk/nokit/libs.tech/xschem/xschem-drc"')
    with pytest.raises(xs.XschemError, match="Tcl_AppInit"):
        xs._check_run(sch, ok, wrong_pdk, spice)
    with pytest.raises(xs.XschemError, match="exit 3"):
        xs._check_run(sch, subprocess.CompletedProcess([], 3, "", ""), "", spice)
    spice.write_text("  \n")
    with pytest.raises(xs.XschemError, match="no netlist"):
        xs._check_run(sch, ok, "", spice)
    spice.write_text("*  XU0 -  unit_cell  IS MISSING !!!!\n")
    with pytest.raises(xs.XschemError, match="IS MISSING"):
        xs._check_run(sch, ok, "", spice)


def test_empty_home_is_left_alone(kit, tmp_path, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    r = xs.build(1, tmp_path / "n1")
    assert r["spice"].is_file()
    assert list(home.iterdir()) == []


# ---------------------------------------------------------------- bad N
# only 1..16 written plainly is an N (kobias/units_input.py): int() would read ' 8', '08'
@pytest.mark.parametrize("bad", ["0", "17", "x", "1.5", "", "1 x", " 8", "08", "+8", "-1"])
def test_bad_units_write_nothing(tmp_path, capsys, bad):
    out = tmp_path / "out"
    cells = tmp_path / "cells"
    assert xs.main(["--units", bad, "--out", str(out), "--cells-dir", str(cells)]) == 2
    captured = capsys.readouterr()
    lines = [l for l in captured.err.splitlines() if l.strip()]
    assert len(lines) == 1 and "units must be" in lines[0] and repr(bad) in lines[0], captured.err
    assert captured.out == "" and list(tmp_path.iterdir()) == []
    with pytest.raises(SizingError):
        xs.build(bad, out)
    assert not out.exists()


# ---------------------------------------------------------------- ngspice
def _op(deck_dir: Path, netlist: Path, kit: Path) -> dict[str, float]:
    """A quick op of the driver with the kit's models; returns the printed values."""
    deck_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", deck_dir / ".spiceinit")
    shutil.copy(netlist, deck_dir / "dut.spice")
    (deck_dir / "op.cir").write_text("""* op of driver_n1 with the kit models
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include dut.spice
X1 rfin rfout vcc vcas vbias 0 driver_n1
Vcc vcc 0 1.5
Vout rfout 0 1.5
Vcas vcas 0 1.2
Vbias vbias 0 2.5
Rin rfin 0 1e9
.control
set num_threads=1
op
print v(x1.base) v(x1.vref) i(vout) i(vbias)
.endc
.end
""")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.parent), HOME=str(deck_dir))
    r = subprocess.run(["ngspice", "-b", "op.cir"], cwd=deck_dir, env=env, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)  # no timeout: no verdict by seconds
    log = r.stdout + r.stderr
    assert r.returncode == 0, log[-3000:]
    for bad in ("not found", "unknown subckt", "Error", "error:"):
        assert bad not in log, log[-3000:]
    vals = dict(re.findall(r"^(\S+\(\S+\)) = (\S+)$", r.stdout, re.M))
    assert len(vals) == 4, log[-3000:]
    return {k: float(v) for k, v in vals.items()}


def test_netlist_loads_in_ngspice_and_matches_the_cell(n1, kit, tmp_path):
    got = _op(tmp_path / "xschem", n1["spice"], kit)
    cell_net = tmp_path / "cell.spice"
    cell_net.write_text(write_hierarchy(driver(1), "sim"))
    want = _op(tmp_path / "cell", cell_net, kit)
    assert 0.1e-3 < -got["i(vout)"] < 3e-3, got  # a unit conducting in its range
    for k in want:
        assert got[k] == pytest.approx(want[k], rel=1e-9, abs=1e-15), k


# ---------------------------------------------------------- committed cells
def test_committed_cells_match_the_generator(tmp_path):
    fresh = tmp_path / "cells"
    written = xs.write_cells(fresh, 1)
    names = sorted(p.name for p in written)
    assert names == sorted(f"{c}.{e}" for c in LEAVES for e in ("sch", "sym"))
    committed = sorted(p.name for p in CELLS.iterdir() if p.suffix in (".sch", ".sym"))
    assert committed == names, "cells/ holds other files than the generator writes"
    for n in names:
        assert (CELLS / n).read_text() == (fresh / n).read_text(), \
            f"cells/{n} drifted: run `python -m kobias.xschem --units 1 --cells-dir cells`"


def test_committed_cells_netlist_as_the_cells(kit, tmp_path):
    d = tmp_path / "cells"
    shutil.copytree(CELLS, d)
    for name in LEAVES:
        cell = resbias_ref(sizes_for(1)) if name == "resbias_ref" else \
            next(c for c in driver(1).subcells() if c.name == name)
        text = xs.netlist(d / f"{name}.sch", tmp_path / "net").read_text()
        assert xs.compare_to_cell(text, cell) == [], name


def test_build_writes_no_netlist_when_it_differs(n1, tmp_path, monkeypatch):
    out = tmp_path / "n1"
    xs.build(1, out)
    monkeypatch.setattr(xs, "compare_to_cell", lambda text, top: ["unit_cell: RE planted"])
    with pytest.raises(xs.XschemError, match="RE planted"):
        xs.build(1, out)
    assert not (out / "driver_n1.spice").exists() and not (out / "driver_n1.cdl").exists()
