"""The block's interface declared once (kobias.interface), the LVS set-up's size tolerance
read from the deck (kobias.signoff.lvs_setup), and LVS on inputs it cannot judge: a
missing or truncated .lvsdb and a garbled CDL fail, never match.

The LVS runs use driver_n1 as kobias.layout draws it and the CDL kobias.netlist writes
(made here, about 4 s a run).
"""
from __future__ import annotations

import json
import shutil
from pathlib import Path

import pytest

from kobias import interface
from kobias.interface import PORTS, instance_line, port_problems
from kobias.netlist import write_hierarchy
from kobias.signoff import kit, lvs, lvs_setup
from kobias.tiler import driver, driver_resbias


# ------------------------------------------------------------------ the interface
def test_every_view_writer_takes_the_ports_from_the_interface():
    """The tiler's block and the bench reference carry PORTS in order; the SPICE and CDL
    writers write them so; the benches' DUT line is PORTS by position."""
    for n in (1, 8, 16):
        for cell in (driver(n), driver_resbias(n)):
            assert cell.pins == PORTS, cell.name
        for form in ("sim", "cdl"):
            text = write_hierarchy(driver(n), form)
            assert f"\n.subckt driver_n{n} {' '.join(PORTS)}\n" in text
    assert instance_line("XDUT", "driver_n8", {"rfout": "out", "vss": "0"}) == \
        "XDUT rfin out vcc vcas vbias 0 driver_n8"
    with pytest.raises(ValueError, match="no port"):
        instance_line("XDUT", "driver_n8", {"rf_out": "out"})


def test_benches_hold_no_port_list_of_their_own():
    """No bench deck instantiates the block by a port list of its own: the DUT line is
    filled from the interface (%{dut}) in the frame and in the deck that has no frame."""
    benches = Path(__file__).resolve().parents[1] / "benches"
    decks = {d.name: d.read_text() for d in benches.iterdir()}
    assert not [n for n, t in decks.items() if any(ln.startswith("XDUT") for ln in t.splitlines())]
    assert "%{dut}" in decks["common.inc"] and "%{dut}" in decks["tran_icq.sp"]


@pytest.mark.parametrize("got, want", [
    (PORTS, []),
    (tuple(p.upper() for p in PORTS), []),  # the CDL reader upper-cases names
    (("rfin", "rfout", "vcc", "vbias", "vcas", "vss"), ["vbias vcas out of place"]),
    (("rfout", "rfin", "vcc", "vcas", "vbias", "vss"), ["rfout rfin out of place"]),
    (("rfin", "rfout", "vcc", "vcas", "vss", "vbias"), ["vss vbias out of place"]),
    (("rfin", "rfout", "vcc", "vcas", "vbias"), ["ports vss missing"]),
    (PORTS + ("vdd",), ["ports vdd not in the interface"]),
    (("rfin", "rfin", "rfout", "vcc", "vcas", "vbias", "vss"), ["ports rfin given more than once"]),
])
def test_port_problems_name_the_ports(got, want):
    probs = port_problems("X", got)
    assert len(probs) == len(want), probs
    for p, w in zip(probs, want):
        assert w in p, probs


def test_a_layouts_pins_are_a_set():
    """The layout's pins have no order: only a missing or extra one is a problem."""
    assert port_problems("X", tuple(reversed(PORTS)), ordered=False) == []
    assert "ports vcas missing" in port_problems("X", PORTS[:3] + PORTS[4:], ordered=False)[0]


def test_block_names():
    assert [interface.is_block(f"driver_n{n}") for n in (1, 8, 16)] == [True] * 3
    assert not any(interface.is_block(x) for x in ("driver_n0", "driver_n17", "driver_res_n8", "unit_cell",
                                                   "driver_n08"))


def test_cdl_ports_reads_the_top_line_with_continuations(tmp_path):
    cdl = tmp_path / "x.cdl"
    cdl.write_text(".subckt unit_cell a b\n.ends\n.subckt driver_n1 rfin rfout vcc\n+ vcas vbias vss\nX1 a b unit_cell\n"
                   ".ends driver_n1\n")
    assert lvs.cdl_ports(cdl, "driver_n1") == list(PORTS)
    assert lvs.cdl_ports(cdl, "DRIVER_N1") == list(PORTS)


@pytest.mark.parametrize("text", ["", "garbage\x00\x01 not a netlist\n", ".subckt driver_n2 rfin\n.ends\n",
                                  ".subckt driver_n1 rfin\n.ends\n.subckt driver_n1 rfin\n.ends\n"])
def test_cdl_ports_refuses_a_cdl_without_one_top_line(tmp_path, text):
    cdl = tmp_path / "x.cdl"
    cdl.write_text(text)
    with pytest.raises(kit.SignoffError, match="driver_n1"):
        lvs.cdl_ports(cdl, "driver_n1")


# ------------------------------------------------------------------ the set-up's tolerance
def test_default_tolerance_is_klayouts_relative_1e_6():
    """KLayout's default comparer as probed on the installed klayout.db: relative 1e-6
    (dbDeviceClass.cc: default_relative_tolerance = 1e-6, default_absolute 0), within
    the comparer's own 0.5e-10 rounding allowance."""
    assert lvs_setup.klayout_default_relative() == pytest.approx(1e-6, rel=2e-4)


def test_deck_tolerances_are_read_from_the_deck():
    """The deck states two comparers (inductor 5 % on w, s, d; diode 1 % on A, P): the
    reader finds both, so a tolerance the deck states is not missed."""
    t = lvs_setup.deck_tolerances()
    assert t["DeviceCustomInd"] == {"w": (0.0, 0.05), "s": (0.0, 0.05), "d": (0.0, 0.05)}
    assert t["EnDiode"] == {"A": (0.0, 0.01), "P": (0.0, 0.01)}


def test_the_projects_kinds_are_compared_on_their_sizes():
    """Each kind's compared parameters include the sizes the CDL edits move (the MIM's
    w and l only through A and P); each at KLayout's default (no comparer in the deck)."""
    d = (0.0, lvs_setup.klayout_default_relative())
    want = {"npn13G2": {"le", "we", "Nx"}, "rppd": {"w", "l"}, "cap_cmim": {"A", "P"}, "sg13_hv_nmos": {"L", "W"}}
    for kind, params in want.items():
        tol = lvs_setup.size_tolerance(kind)
        assert params <= set(tol), (kind, tol)
        assert all(tol[p] == d for p in params), (kind, tol)
    assert "w" not in lvs_setup.size_tolerance("cap_cmim")  # not primary in the MIM class
    assert "wfeed" not in lvs_setup.size_tolerance("cap_cmim")  # rfcmim's, after its return


def _deck_copy(tmp_path: Path, monkeypatch) -> Path:
    d = tmp_path / "lvs"
    shutil.copytree(lvs_setup.deck_dir(), d)
    monkeypatch.setattr(lvs_setup, "deck_dir", lambda: d)
    return d


def test_a_tolerance_added_to_the_deck_is_read(tmp_path, monkeypatch):
    """A 2 % comparer given to the MIM class in a copy of the deck: A reads 2 %."""
    d = _deck_copy(tmp_path, monkeypatch)
    f = d / "rule_decks" / "custom_mim_extractor.lvs"
    text = f.read_text()
    anchor = "    self.combiner = MIMCAPNDeviceCombiner.new\n"
    assert anchor in text
    f.write_text(text.replace(anchor, anchor + "    self.equal_parameters = RBA::EqualDeviceParameters::new("
                              "parameter_id('A'), 0.0, 0.02)\n", 1))
    assert lvs_setup.size_tolerance("cap_cmim")["A"] == (0.0, 0.02)


@pytest.mark.parametrize("statement, want", [
    ("tolerance('rppd', 'l', 0.01)", (0.01, 0.0)),
    ("tolerance('rppd', 'l', 0.01, 0.02)", (0.01, 0.02)),
    ("tolerance('rppd', 'l', :relative => 0.03)", (0.0, 0.03)),
    ("tolerance('rppd', 'l', :relative => 0.03, :absolute => 0.002)", (0.002, 0.03)),
])
def test_a_dsl_tolerance_added_to_the_deck_is_read(tmp_path, monkeypatch, statement, want):
    """The LVS DSL's tolerance() in a copy of the deck, by position and by name (in
    either order): rppd's l reads it; its other parameters keep the default."""
    d = _deck_copy(tmp_path, monkeypatch)
    f = d / "sg13g2.lvs"
    f.write_text(f.read_text() + f"\n{statement}\n")
    tol = lvs_setup.size_tolerance("rppd")
    assert tol["l"] == want
    assert tol["w"] == (0.0, lvs_setup.klayout_default_relative())


def test_a_comparer_set_outside_a_class_cannot_be_read(tmp_path, monkeypatch):
    d = _deck_copy(tmp_path, monkeypatch)
    f = d / "sg13g2.lvs"
    f.write_text(f.read_text() + "\nnetlist.device_class_by_name('rppd').equal_parameters = nil\n")
    with pytest.raises(kit.SignoffError, match="outside a device class"):
        lvs_setup.size_tolerance("rppd")


def test_a_deck_whose_reader_no_longer_makes_the_class_fails(tmp_path, monkeypatch):
    d = _deck_copy(tmp_path, monkeypatch)
    f = d / "rule_decks" / "custom_reader.lvs"
    f.write_text(f.read_text().replace("CustomBJT4.new", "OtherBJT.new"))
    with pytest.raises(kit.SignoffError, match="CustomBJT4"):
        lvs_setup.size_tolerance("npn13G2")


def test_no_deck_is_nokit(tmp_path, monkeypatch):
    monkeypatch.setattr(lvs_setup, "deck_dir", lambda: tmp_path / "none")
    with pytest.raises(kit.KitMissing, match="^nokit"):
        lvs_setup.size_tolerance("rppd")


# ------------------------------------------------------------------ LVS on inputs it cannot judge
@pytest.fixture(scope="module")
def block(tmp_path_factory) -> Path:
    from kobias.layout import build_gds

    d = tmp_path_factory.mktemp("block_n1")
    top = driver(1)
    build_gds(top, str(d / "driver_n1.gds"))
    (d / "driver_n1.cdl").write_text(write_hierarchy(top, "cdl"))
    return d


def _after_the_deck(monkeypatch, harm):
    """kit.run as LVS calls it, then `harm` on the run folder (the deck's output)."""
    real = kit.run

    def run(cmd, cwd, log, stdin=None):
        rc = real(cmd, cwd, log, stdin)
        harm(Path(cwd))
        return rc
    monkeypatch.setattr(kit, "run", run)


def test_lvs_without_its_lvsdb_is_an_error_and_leaves_no_verdict(block, tmp_path, monkeypatch):
    _after_the_deck(monkeypatch, lambda d: [p.unlink() for p in d.glob("*.lvsdb")])
    run = tmp_path / "lvs"
    with pytest.raises(kit.SignoffError, match="0 .lvsdb"):
        lvs.run_lvs(str(block / "driver_n1.gds"), str(block / "driver_n1.cdl"), str(run))
    assert lvs.main([str(block / "driver_n1.gds"), str(block / "driver_n1.cdl"), str(run)]) == 2
    assert not (run / "lvs.json").exists()


def test_lvs_with_a_truncated_lvsdb_fails(block, tmp_path, monkeypatch):
    def cut(d: Path):
        (db,) = d.glob("*.lvsdb")
        db.write_bytes(db.read_bytes()[: db.stat().st_size // 2])
    _after_the_deck(monkeypatch, cut)
    run = tmp_path / "lvs"
    try:
        res = lvs.run_lvs(str(block / "driver_n1.gds"), str(block / "driver_n1.cdl"), str(run))
    except kit.SignoffError as exc:
        assert "lvsdb" in str(exc)
    else:
        assert not res.match, res.summary()
    assert lvs.main([str(block / "driver_n1.gds"), str(block / "driver_n1.cdl"), str(run)]) != 0
    v = run / "lvs.json"
    assert not v.exists() or json.loads(v.read_text())["match"] is False


@pytest.mark.parametrize("garble", ["top line cut", "binary", "empty"])
def test_lvs_with_a_garbled_cdl_fails(block, tmp_path, garble):
    text = (block / "driver_n1.cdl").read_text()
    bad = tmp_path / "driver_n1.cdl"
    if garble == "top line cut":
        bad.write_text("\n".join(ln for ln in text.splitlines() if not ln.startswith(".subckt driver_n1")) + "\n")
    elif garble == "binary":
        bad.write_bytes(bytes(range(256)) * 8)
    else:
        bad.write_text("")
    run = tmp_path / "lvs"
    rc = lvs.main([str(block / "driver_n1.gds"), str(bad), str(run)])
    assert rc != 0
    v = run / "lvs.json"
    assert not v.exists() or json.loads(v.read_text())["match"] is False


def test_lvs_verdict_records_the_setups_tolerances(block, tmp_path):
    run = tmp_path / "lvs"
    assert lvs.main([str(block / "driver_n1.gds"), str(block / "driver_n1.cdl"), str(run)]) == 0
    v = json.loads((run / "lvs.json").read_text())
    assert v["match"] and set(v["size_tolerance"]) == set(lvs_setup.KIND_CLASS)
    assert v["size_tolerance"]["sg13_hv_nmos"]["L"] == [0.0, lvs_setup.klayout_default_relative()]
