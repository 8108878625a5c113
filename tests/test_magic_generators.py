"""Why kobias draws devices with KLayout's SG13_dev PCells, not Magic's generators.

Re-checked on every kit: Magic's sg13g2 device generators make cells the kit's
own KLayout decks reject (measured on kit 0.3.0):
  - npn13g2: KLayout DRC errors alone (11 seen), and it draws nBuLay (32/0),
    which the LVS deck excludes from HBT recognition: LVS sees no transistor;
  - rppd: no EXTBlock (111/0), so the LVS deck sees no resistor.
These tests assert that the failures are still there. If one of them fails,
the Magic generator has become usable for that device and the choice of
generator should be revisited (it would let Magic and KLayout share cells).
"""
from __future__ import annotations

import os
from pathlib import Path

import pytest

from kobias.signoff import kit

CASES = Path(__file__).parent / "cases"
REVISIT = ("the Magic generator now passes this check: it may have become usable, "
           "revisit the choice of KLayout PCells over Magic's generators (kobias/layout)")

GEN_TCL = """foreach {cell dev params} {mg_npn npn13g2 {nx 1} mg_rppd rppd {w 0.5 l 2}} {
    load $cell
    box 0 0 0 0
    magic::gencell sg13g2::$dev X1 {*}$params
    select top cell
    gds write $cell.gds
}
quit -noprompt
"""


@pytest.fixture(scope="module")
def magic_cells(tmp_path_factory) -> Path:
    try:
        kit.kit_dir()
        magic = kit.need_tool("magic")
        rc_file = kit.magicrc()
    except kit.KitMissing as exc:
        pytest.fail(str(exc))
    os.environ["PDK"] = kit.PDK_NAME
    os.environ["KLAYOUT_PATH"] = str(kit.klayout_tech())
    d = tmp_path_factory.mktemp("magic_gen")
    (d / "gen.tcl").write_text(GEN_TCL)
    rc = kit.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc_file), "gen.tcl"], cwd=d, log=d / "gen.log")
    for f in ("mg_npn.gds", "mg_rppd.gds"):
        assert rc == 0 and (d / f).is_file(), f"Magic did not generate {f}: see {d / 'gen.log'}"
    return d


def _layers(gds: Path) -> set[tuple[int, int]]:
    import klayout.db as kdb

    ly = kdb.Layout()
    ly.read(str(gds))
    return {(ly.get_info(li).layer, ly.get_info(li).datatype) for li in ly.layer_indexes()
            if not ly.top_cell().bbox_per_layer(li).empty()}


def _edited(src: Path, dst: Path, add_extblock: bool = False, drop_nbulay: bool = False) -> Path:
    """A copy of a Magic cell with the stated cause removed: the control that
    shows the LVS failure comes from that cause and not from something else."""
    import klayout.db as kdb

    ly = kdb.Layout()
    ly.read(str(src))
    top = ly.top_cell()
    if add_extblock:  # EXTBlock over the resistor body, as the KLayout PCell draws it
        body = kdb.Region(top.begin_shapes_rec(ly.layer(128, 0)))
        top.shapes(ly.layer(111, 0)).insert(body.sized(200))
    if drop_nbulay:
        for c in ly.each_cell():
            c.shapes(ly.layer(32, 0)).clear()
    ly.write(str(dst))
    return dst


def _extracted_devices(lvs_result) -> str:
    assert lvs_result.extracted is not None and lvs_result.extracted.is_file()
    return lvs_result.extracted.read_text()


def test_magic_npn13g2_fails_klayout_drc(magic_cells):
    from kobias.signoff.drc import run_drc

    res = run_drc(str(magic_cells / "mg_npn.gds"), str(magic_cells / "drc_npn"))
    assert res.count > 0, f"npn13g2 from Magic is DRC clean: {REVISIT}"


def test_magic_npn13g2_not_seen_by_klayout_lvs(magic_cells):
    from kobias.signoff.lvs import run_lvs

    gds = magic_cells / "mg_npn.gds"
    assert (32, 0) in _layers(gds), f"npn13g2 from Magic no longer draws nBuLay: {REVISIT}"
    res = run_lvs(str(gds), str(CASES / "mg_npn.cdl"), str(magic_cells / "lvs_npn"), run_mode="flat")
    assert not res.match, f"npn13g2 from Magic passes LVS: {REVISIT}"
    assert "npn13G2" not in _extracted_devices(res), f"LVS now recognises Magic's npn13g2: {REVISIT}"
    # control: without nBuLay the deck does see the transistor (the cause is nBuLay)
    ctl = run_lvs(str(_edited(gds, magic_cells / "mg_npn_nonbl.gds", drop_nbulay=True)),
                  str(CASES / "mg_npn.cdl"), str(magic_cells / "lvs_npn_ctl"), run_mode="flat")
    assert "npn13G2" in _extracted_devices(ctl), "control failed: nBuLay is not what hides the npn13g2"


def test_magic_rppd_not_seen_by_klayout_lvs(magic_cells):
    from kobias.signoff.lvs import run_lvs

    gds = magic_cells / "mg_rppd.gds"
    assert (111, 0) not in _layers(gds), f"rppd from Magic now draws EXTBlock: {REVISIT}"
    res = run_lvs(str(gds), str(CASES / "mg_rppd.cdl"), str(magic_cells / "lvs_rppd"), run_mode="flat")
    assert not res.match, f"rppd from Magic passes LVS: {REVISIT}"
    assert "rppd" not in _extracted_devices(res), f"LVS now recognises Magic's rppd: {REVISIT}"
    # control: with EXTBlock added the same cell matches (the cause is EXTBlock alone)
    ctl = run_lvs(str(_edited(gds, magic_cells / "mg_rppd_ext.gds", add_extblock=True)),
                  str(CASES / "mg_rppd.cdl"), str(magic_cells / "lvs_rppd_ctl"), run_mode="flat")
    assert ctl.match, "control failed: EXTBlock is not the only thing LVS misses: " + ctl.summary()
