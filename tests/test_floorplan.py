"""The floorplan (issue 7): units common-centroid about the mirror reference, dummies
at both ends on the units' pitch, the guard ring around all; read from the GDS by
kobias.signoff.layout_check, whose verdict is a step of `make N=k`.
"""
from __future__ import annotations

import json
import math
from pathlib import Path

import klayout.db as kdb
import pytest

from kobias.layout import build_gds
from kobias.signoff import layout_check as lc
from kobias.tiler import driver, floorplan
from tests.faults import gds_noguard


def _gds(tmp_path: Path, n: int) -> Path:
    p = tmp_path / f"driver_n{n}.gds"
    build_gds(driver(n), str(p))
    return p


def _noguard(gds: Path, tmp_path: Path) -> Path:
    """A copy of the block without its guard ring (the planted fault tests/faults/gds_noguard.py)."""
    return gds_noguard.damage(gds, tmp_path / f"{gds.stem}_noguard.gds")


# --------------------------------------------------------------- the tiler's plan
@pytest.mark.parametrize("n", range(1, 17))
def test_floorplan_splits_the_units_about_the_reference(n):
    fp = floorplan(driver(n))
    names = [name for name, _ in fp.row]
    i = names.index(fp.reference)
    assert names[0] == "XDL" and names[-1] == "XDR"
    left, right = names[1:i], names[i + 1:-1]
    assert len(left) == n // 2 and len(right) == n - n // 2
    assert all(m for _, m in fp.row[:i]) and not any(m for _, m in fp.row[i:])  # the left half mirrored
    # the decap cell at the left, the bias cell, then the stability network at the right
    assert fp.above == ("XD", "XB", "XS")


@pytest.mark.parametrize("name, cell, none, two", [
    ("XS", "stab_cell", "has 8, 2, 1, 1, 0, 1", "has 8, 2, 1, 1, 2, 1"),
    ("XD", "decap_cell", "has 8, 2, 1, 1, 1, 0", "has 8, 2, 1, 1, 1, 2"),
])
def test_floorplan_needs_one_of_each_cell_above(name, cell, none, two):
    """A driver without its stab_cell or its decap_cell (or with two) is not this block:
    refused, the counts of units, dummies, bias_ref, bias_cell, stab_cell and decap_cell
    named."""
    import dataclasses

    from kobias.tiler import FloorplanError

    top = driver(8)
    without = dataclasses.replace(top, instances=[i for i in top.instances if i.name != name])
    with pytest.raises(FloorplanError, match=f"one stab_cell and one decap_cell; {none}"):
        floorplan(without)
    inst = next(i for i in top.instances if i.name == name)
    assert inst.cell.name == cell
    twice = dataclasses.replace(top, instances=top.instances + [dataclasses.replace(inst, name=name + "2")])
    with pytest.raises(FloorplanError, match=two):
        floorplan(twice)


# --------------------------------------------------------------- the judge, on positions
def _floor(units, dummies, ref=(0.0, 5.0)):
    return lc.Floor(units=[(x, 5.0) for x in units], dummies=[(x, 5.0) for x in dummies], reference=ref,
                    bbox=(-100.0, -3.0, 100.0, 47.0))


def test_judge_symmetric_row_passes():
    v = lc.judge(_floor([-20.0, 20.0, -64.0, 64.0], [-108.0, 108.0]))
    assert v.ok, v.problems
    assert v.pitch_um == pytest.approx(44.0, abs=1e-9)
    assert v.width_um == 200.0 and v.height_um == 50.0 and v.area_um2 == 10000.0 and v.aspect == 4.0


@pytest.mark.parametrize("dx, ok", [(0.009, True), (0.011, False), (-0.011, False)])
def test_judge_even_n_centroid_limit(dx, ok):
    v = lc.judge(_floor([-20.0, 20.0], [-64.0, 64.0], ref=(-dx, 5.0)))
    assert v.ok is ok, v.problems


@pytest.mark.parametrize("dy, ok", [(0.009, True), (0.011, False), (-0.011, False)])
def test_judge_centroid_limit_across_the_rows(dy, ok):
    v = lc.judge(_floor([-20.0, 20.0], [-64.0, 64.0], ref=(0.0, 5.0 - dy)))
    assert v.ok is ok, v.problems


@pytest.mark.parametrize("a, ok", [(21.995, True), (22.005, False)])
def test_judge_odd_n_within_half_a_pitch(a, ok):
    """N=1: the one unit at +a, the dummies at -a and a + 44: limit 22 um."""
    v = lc.judge(_floor([a], [-a, a + 44.0]))
    assert v.pitch_um == pytest.approx(44.0, abs=1e-9)
    assert v.ok is ok, v.problems


def test_judge_refuses_a_dummy_off_the_pitch():
    v = lc.judge(_floor([-20.0, 20.0], [-64.0, 64.02]))
    assert not v.ok and any("pitch" in p for p in v.problems)


def test_judge_refuses_a_row_without_its_end_dummy():
    v = lc.judge(_floor([-20.0, 20.0, 64.0], [-64.0, -108.0]))
    assert not v.ok and any("no dummy at the right end" in p for p in v.problems)


def test_judge_refuses_innermost_units_at_different_distances():
    v = lc.judge(_floor([-20.0, 20.03, -64.0, 64.03], [-108.0, 108.03]))
    assert not v.ok and any("innermost" in p for p in v.problems)


# --------------------------------------------------------------- the drawn blocks
@pytest.mark.parametrize("n", [1, 2, 3, 8, 16])
def test_drawn_block_is_common_centroid(tmp_path, n):
    v = lc.check_layout(_gds(tmp_path, n))
    assert v.ok, v.problems
    assert v.n_units == n
    assert abs(v.centroid_dy_um) <= 0.01
    if n % 2 == 0:
        assert abs(v.centroid_dx_um) <= 0.01
    else:
        assert 0 < abs(v.centroid_dx_um) <= v.pitch_um / 2
    assert 35.0 < v.pitch_um < 50.0  # one unit cell and a gap


def test_n8_units_mirror_each_other_about_the_reference(tmp_path):
    """Each unit's HBT has a partner at the same distance on the other side."""
    fl = lc.read_floor(_gds(tmp_path, 8))
    rx = fl.reference[0]
    right = sorted(x - rx for x, _ in fl.units if x > rx)
    left = sorted(rx - x for x, _ in fl.units if x < rx)
    assert len(left) == len(right) == 4
    assert max(abs(a - b) for a, b in zip(left, right)) <= 0.01
    assert all(abs(y - fl.reference[1]) <= 0.01 for _, y in fl.units)


@pytest.fixture(scope="module")
def n8(tmp_path_factory) -> Path:
    return _gds(tmp_path_factory.mktemp("n8"), 8)


@pytest.mark.parametrize("dx, ok", [(0.005, True), (0.015, False)])
def test_reference_moved_in_the_gds(n8, tmp_path, dx, ok):
    """bias_ref moved by dx in the N=8 GDS: 3 grid steps fail the 0.01 um limit, 1 passes."""
    ly = kdb.Layout()
    ly.read(str(n8))
    top = ly.top_cells()[0]
    inst = next(i for i in top.each_inst() if i.cell.name == "bias_ref")
    inst.transform(kdb.DTrans(kdb.DVector(dx, 0.0)))
    out = tmp_path / "moved.gds"
    ly.write(str(out))
    v = lc.check_layout(out)
    assert v.ok is ok, v.problems
    assert v.centroid_dx_um == pytest.approx(-dx, abs=1e-6)


# --------------------------------------------------------------- input and output apart
@pytest.mark.parametrize("n", [1, 8, 16])
def test_input_and_output_metal_do_not_face_each_other(tmp_path, n):
    """No metal of the base line or of rfin lies over or under rfout's without vss
    between (the unit's base track over its cascode's drain plate was 14.25 um2 a
    unit, 2.1 fF: |S12| -51 dB at N=8 extracted); the base line is found."""
    nets, _, problems = lc.io_nets(_gds(tmp_path, n))
    assert problems == [] and {"base", "rfin", "rfout", "vss"} <= set(nets)
    areas, problems = lc.check_io(tmp_path / f"driver_n{n}.gds")
    assert problems == [] and areas == {"base/rfout": 0.0, "rfin/rfout": 0.0}, (areas, problems)


def _track(nets, name: str) -> kdb.Box:
    """A net's track: its longest Metal4 polygon, as a box."""
    return max((p.bbox() for p in nets[name][3].each()), key=lambda b: b.width())


@pytest.mark.parametrize("net, w_nm, shield, ok", [
    ("base", 5, False, False),     # one grid step of rfout over the base track: fails
    ("base", 1500, False, False),
    ("rfin", 5, False, False),     # over the rfin track likewise
    ("base", 1500, True, True),    # the same with vss Metal5 between: shielded, passes
])
def test_output_metal_over_an_input_track_fails(n8, tmp_path, net, w_nm, shield, ok):
    """A TopMetal1 strap of rfout (TopVia1 and Via4 down to its track through a Metal5
    land) run up over the base or the rfin track, w_nm wide where it crosses it, a vss
    Metal5 plate (Via4 to the vss track) under the strap up to that track: the layout
    check fails on that crossing alone and gives its area (w x the track's height); with
    the vss plate reaching on under the crossing it passes."""
    nets, dbu, _ = lc.io_nets(n8)
    out, trk = _track(nets, "rfout"), _track(nets, net)
    x = min(out.right, trk.right) - 20000  # 20 um in from the tracks' right ends
    assert trk.left < x - 3000 and out.left < x - 1000
    # the vss track there (the vss Metal4 is one polygon with the buses and the strap)
    g = (nets["vss"][3] & kdb.Region(kdb.Box(x - 100, out.top + 1, x + 100, trk.bottom - 1))).bbox()
    assert out.top < g.bottom < g.top < trk.bottom and g.height() >= 2000

    def edit(ly, top):
        m5, tm1, v4, tv1 = (ly.layer(*lay) for lay in ((67, 0), (126, 0), (66, 0), (125, 0)))
        c = out.center().y
        top.shapes(m5).insert(kdb.Box(x - 1000, out.bottom, x + 1000, out.top))  # the land on rfout
        top.shapes(v4).insert(kdb.Box(x - 95, c - 95, x + 95, c + 95))
        top.shapes(tv1).insert(kdb.Box(x - 210, c - 210, x + 210, c + 210))
        top.shapes(tm1).insert(kdb.Box(x - 1000, out.bottom, x + 1000, trk.bottom - 3000))
        top.shapes(tm1).insert(kdb.Box(x - w_nm // 2, trk.bottom - 3000, x + (w_nm + 1) // 2, trk.top + 3000))
        reach = trk.top + 500 if shield else trk.bottom - 500
        top.shapes(m5).insert(kdb.Box(x - 2000, out.top + 1000, x + 2000, reach))  # vss plate
        gc = g.center().y
        top.shapes(v4).insert(kdb.Box(x - 95, gc - 95, x + 95, gc + 95))

    v = lc.check_layout(_edited(n8, tmp_path / f"over_{net}.gds", edit))
    if ok:
        assert v.ok, v.problems
        return
    assert not v.ok and len(v.problems) == 1, v.problems
    assert v.problems[0].startswith(f"in/out: {net}/rfout metals face each other unshielded over "), v.problems
    assert v.io_overlap_um2[f"{net}/rfout"] == pytest.approx(w_nm * trk.height() * dbu * dbu, rel=1e-9)


# --------------------------------------------------------------- the input's wiring (issue 16)
def _rfin_track(gds: Path):
    """(nets, dbu, the rfin track's box, rfin's Metal3 region) of a block."""
    nets, dbu, problems = lc.io_nets(gds)
    assert problems == []
    return nets, dbu, _track(nets, "rfin"), nets["rfin"][2]


@pytest.mark.parametrize("n", [1, 8])
def test_rfin_track_is_narrow_and_runs_between_its_users(tmp_path, n):
    """rfin's track (the input, high-impedance: each fF of it detunes the match) is 1 um
    wide, starts at the bias cell's rfin export, where its pin is, and ends at the
    stab_cell's: a riser of rfin meets it at both ends (within 1.5 um, the pin's length),
    and no metal of another net comes within 2.5 um of it on Metal4."""
    gds = _gds(tmp_path, n)
    nets, dbu, trk, m3 = _rfin_track(gds)
    assert trk.height() == round(1.0 / dbu), trk
    risers = [p.bbox() for p in (m3 & kdb.Region(trk)).each()]
    assert len(risers) == 2, risers
    left, right = sorted(risers, key=lambda b: b.left)
    assert left.left - trk.left <= round(1.5 / dbu) and trk.right == right.right, (trk, risers)
    ly = kdb.Layout()
    ly.read(str(gds))
    pins = [s.text for s in ly.top_cell().shapes(ly.find_layer(50, 25)).each() if s.is_text() and
            s.text.string == "rfin"]
    assert len(pins) == 1 and trk.left <= pins[0].x <= left.right and trk.bottom <= pins[0].y <= trk.top, pins
    near = kdb.Region(trk.enlarged(round(2.5 / dbu) - 1, round(2.5 / dbu) - 1))
    crowd = {name: (r[3] & near).area() for name, r in nets.items() if name != "rfin"}
    assert not any(crowd.values()), crowd


# --------------------------------------------------------------- the gates' decoupling (issue 24)
def _decap_named(gds: Path, dst: Path):
    """(nets, dbu, the decap_cell instance's box, the decap's exports' x spans (dbu) by
    net) of a block, read from a copy with a top-level Metal3 text 'vg' on the decap
    cell's vg export (the gates' line is no pin: without it the net has no name)."""
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    (dc,) = [i for i in top.each_inst() if i.cell.name == "decap_cell"]
    li_t, li_m3 = ly.find_layer(30, 25), ly.find_layer(30, 0)
    texts = {s.text.string: s.text.transformed(dc.trans) for s in dc.cell.shapes(li_t).each() if s.is_text()}
    assert sorted(texts) == ["vcas", "vg", "vss"], texts
    m3 = kdb.Region(dc.cell.begin_shapes_rec(li_m3)).transformed(dc.trans)
    spans = {}
    for net, t in texts.items():
        at = kdb.Point(t.x, t.y)
        (col,) = [p.bbox() for p in m3.merged().each() if p.bbox().contains(at)]
        spans[net] = (col.left, col.right)
    top.shapes(ly.layer(30, 25)).insert(kdb.Text("vg", texts["vg"].trans))
    ly.write(str(dst))
    nets, dbu, problems = lc.io_nets(dst)
    assert problems == [] and {"vg", "vcas", "rfout", "vss", "base"} <= set(nets), (sorted(nets), problems)
    return nets, dbu, dc.bbox(), spans


def _reaches(region: kdb.Region, boxes) -> list[bool]:
    return [not (region & kdb.Region(b)).is_empty() for b in boxes]


@pytest.mark.parametrize("n", [1, 8, 16])
def test_decap_cell_sits_left_of_the_bias_cell_on_its_own_tracks(tmp_path, n):
    """The row above is decap_cell | bias_cell | stab_cell. The vcas pin's track, right
    above rfout's, runs from its pin to the decap cell's vcas export and no further, and
    vcas's metal reaches no unit. The units' gates' track vg runs over the units' row
    above vss's, which lies between it and rfout's all along it (no other Metal4 between
    but vcas's track, from its pin to the decap cell), joins every unit and the decap
    cell, whose vg export drops straight onto
    it (the export's Metal3 column reaches the track), and no other leaf of the row
    above."""
    gds = _gds(tmp_path, n)
    nets, dbu, dbox, spans = _decap_named(gds, tmp_path / "named.gds")
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    boxes = {c: [i.bbox() for i in top.each_inst() if i.cell.name == c]
             for c in ("unit_cell", "decap_cell", "bias_cell", "stab_cell")}
    assert dbox.right < min(b.left for b in boxes["bias_cell"]) < min(b.left for b in boxes["stab_cell"])
    # the bank: between the units' row and the row above
    row_top = max(i.bbox().top for i in top.each_inst() if i.cell.name in ("unit_cell", "dummy_cell", "bias_ref"))
    bank = kdb.Region(kdb.Box(dbox.left - 10**6, row_top, dbox.right + 10**6, dbox.bottom))

    def track(net: str, x: int | None = None) -> kdb.Box:
        """The net's Metal4 in the bank: its widest polygon, or (y only) where it crosses x."""
        if x is None:
            return max((p.bbox() for p in (nets[net][3] & bank).merged().each()), key=lambda b: b.width())
        (b,) = [p.bbox() for p in (nets[net][3] & bank & kdb.Region(kdb.Box(x, row_top, x + 1, dbox.bottom))).each()]
        return b

    tracks = {net: track(net) for net in ("rfout", "vcas", "vg")}
    tracks["vss"] = track("vss", sum(spans["vg"]) // 2)
    ys = [tracks[k] for k in ("rfout", "vcas", "vss", "vg")]
    assert all(a.top < b.bottom for a, b in zip(ys, ys[1:])), ys
    # between rfout's track and vg's, all along vg's: vss's Metal4 the whole way, and no
    # other net's but vcas's (right above rfout, from the pins to the decap cell)
    band = kdb.Region(kdb.Box(tracks["vg"].left, tracks["rfout"].top + 1, tracks["vg"].right,
                              tracks["vg"].bottom - 1))
    others = {name: (r[3] & band).area() for name, r in nets.items() if name not in ("vss", "vcas")}
    assert not any(others.values()), others
    shield = (nets["vss"][3] & band).merged()
    assert any(p.bbox().left <= tracks["vg"].left and tracks["vg"].right <= p.bbox().right
               for p in shield.each()), "vss does not run under the whole vg track"
    vg = nets["vg"][0] + nets["vg"][1] + nets["vg"][2] + nets["vg"][3]
    assert all(_reaches(vg, boxes["unit_cell"])) and _reaches(vg, boxes["decap_cell"]) == [True]
    assert not any(_reaches(vg, boxes["bias_cell"] + boxes["stab_cell"]))
    # the vg export's Metal3 column reaches down to the vg track
    x0, x1 = spans["vg"]
    drop = nets["vg"][2] & kdb.Region(kdb.Box(x0, tracks["vg"].bottom, x1, dbox.bottom))
    assert drop.merged().count() == 1 and drop.bbox() == kdb.Box(x0, tracks["vg"].bottom, x1, dbox.bottom), drop
    assert tracks["vg"].left <= x0 and x1 <= tracks["vg"].right
    # the vcas track: from its pin to the decap cell's vcas export, no further
    pins = [s.text for s in top.shapes(ly.find_layer(50, 25)).each() if s.is_text() and s.text.string == "vcas"]
    assert len(pins) == 1 and tracks["vcas"].left <= pins[0].x < tracks["vcas"].right
    assert tracks["vcas"].right == spans["vcas"][1], (tracks["vcas"], spans)
    vcas = nets["vcas"][0] + nets["vcas"][1] + nets["vcas"][2] + nets["vcas"][3]
    assert vcas.bbox().right <= dbox.right and not any(_reaches(vcas, boxes["unit_cell"]))


def test_base_track_and_risers_keep_off_other_metal(n8):
    """The base line's track keeps 2.5 um from every other net's Metal4 (vss below, va
    above: at the bank's 0.6 um vss alone took 25 fF of it at N=8), and where the units'
    base risers pass under the rfout track (under the vss plate) their Metal2 is 0.6 um
    wide (1.5 um wide it faced the plate with 2 fF a unit)."""
    nets, dbu, problems = lc.io_nets(n8)
    assert problems == []
    trk = _track(nets, "base")
    near = kdb.Region(trk.enlarged(0, round(2.5 / dbu) - 1))
    crowd = {name: (r[3] & near).area() for name, r in nets.items() if name != "base"}
    assert not any(crowd.values()), crowd
    under = (nets["base"][1] & nets["rfout"][3]).merged()
    widths = sorted({p.bbox().width() for p in under.each()})
    assert under.count() == 8 and widths == [round(0.6 / dbu)], (under.count(), widths)


@pytest.mark.parametrize("n", [1, 8])
def test_far_left_mims_shorten_rfin_without_widening(tmp_path, monkeypatch, n):
    """The bias cell's CA (and CF) go to its far left when the block stays within 8 um of
    its width with them on the right (choose_bias): at N=1, where the row above sets
    the width, rfin's track is 30 um shorter or more; at N=8, where the units' row sets it,
    the block is no wider."""
    import kobias.layout.block as blk

    def measure(path: Path) -> tuple[float, float]:
        nets, dbu, _ = lc.io_nets(path)
        return lc.read_floor(path).bbox[2] - lc.read_floor(path).bbox[0], _track(nets, "rfin").width() * dbu

    w, rfin = measure(_gds(tmp_path, n))
    monkeypatch.setattr(blk, "FAR_LEFT", ())
    (tmp_path / "std").mkdir()
    w0, rfin0 = measure(_gds(tmp_path / "std", n))
    assert w <= w0 + 8.0, (w, w0)
    if n == 1:
        assert rfin <= rfin0 - 30.0, (rfin, rfin0)
    else:
        assert w == pytest.approx(w0, abs=1e-6) and rfin == pytest.approx(rfin0, abs=1e-6), (w, w0, rfin, rfin0)


def test_n8_without_guard_ring_fails_the_layout_check(n8, tmp_path):
    v = lc.check_layout(_noguard(n8, tmp_path))
    assert not v.ok
    assert any(p.startswith("guard ring:") for p in v.problems), v.problems
    assert not any("centroid" in p for p in v.problems)  # the fault is the ring, only


def test_layout_check_cli_verdict_and_exit(n8, tmp_path, capsys):
    assert lc.main([str(n8), str(tmp_path / "ok")]) == 0
    body = json.loads((tmp_path / "ok" / "layout.json").read_text())
    assert body["ok"] is True and body["inputs"]["gds"]["path"] == str(n8.resolve())
    assert math.isfinite(body["area_um2"]) and body["area_um2"] > 0
    bad = _noguard(n8, tmp_path)
    assert lc.main([str(bad), str(tmp_path / "bad")]) == 1
    assert json.loads((tmp_path / "bad" / "layout.json").read_text())["ok"] is False
    junk = tmp_path / "junk.gds"
    junk.write_text("not a gds")
    assert lc.main([str(junk), str(tmp_path / "junk")]) == 2
    assert not (tmp_path / "junk" / "layout.json").exists()


# --------------------------------------------------------------- the guard ring, one item at a time
# Each case edits the N=8 block's GDS (klayout.db, in the test): one side, one cut or
# one device, the rest of the ring as drawn. The layout check must fail on the ring
# alone and say which side or device; the intact block passes (test_drawn_block...).
def _ring_boxes(top: kdb.Cell, ly: kdb.Layout) -> tuple[kdb.Box, kdb.Box]:
    """(outer, inner) box of the ring: the top cell's own Activ is the ring alone."""
    from kobias.layout.guard import RING_W

    outer = kdb.Region(top.shapes(ly.find_layer(1, 0))).bbox()
    w = round(RING_W / ly.dbu)
    assert outer.width() > 10 * w, outer
    return outer, outer.enlarged(-w, -w)


def _side_box(side: str, outer: kdb.Box, inner: kdb.Box) -> kdb.Box:
    """The ring's side as drawn: the left and right columns run into the corners, the
    bottom and top rows stop at them (guard.draw_guard_ring's contact rows)."""
    return {"left": kdb.Box(outer.left, outer.bottom, inner.left, outer.top),
            "right": kdb.Box(inner.right, outer.bottom, outer.right, outer.top),
            "bottom": kdb.Box(inner.left, outer.bottom, inner.right, inner.bottom),
            "top": kdb.Box(inner.left, inner.top, inner.right, outer.top)}[side]


def _edited(src: Path, dst: Path, edit) -> Path:
    ly = kdb.Layout()
    ly.read(str(src))
    top = ly.top_cells()[0]
    edit(ly, top)
    ly.write(str(dst))
    return dst


def _drop_conts(ly: kdb.Layout, top: kdb.Cell, box: kdb.Box, keep: int = 0) -> int:
    """Deliberate test bug, on a layout read from a copy: erase the top cell's contacts
    touching box but the middle `keep` of them (along the box's long side); their count."""
    shapes = top.shapes(ly.find_layer(6, 0))
    along = (lambda c: (c.y, c.x)) if box.height() > box.width() else (lambda c: (c.x, c.y))
    hits = sorted((s for s in shapes.each() if s.bbox().touches(box)), key=lambda s: along(s.bbox().center()))
    mid = len(hits) // 2
    for s in hits[:mid] + hits[mid + keep:]:
        shapes.erase(s)
    return len(hits)


def _ring_only(v) -> str:
    assert not v.ok and len(v.problems) == 1 and v.problems[0].startswith("guard ring: "), v.problems
    return v.problems[0]


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
@pytest.mark.parametrize("keep", [0, 1])
def test_ring_side_without_contacts(n8, tmp_path, side, keep):
    """One side's contacts erased (the other three sides as drawn): the ring check
    fails on that side alone; the same side with one contact left passes (the limit
    is a contact on each side)."""
    def edit(ly, top):
        outer, inner = _ring_boxes(top, ly)
        assert _drop_conts(ly, top, _side_box(side, outer, inner), keep) > 10

    v = lc.check_layout(_edited(n8, tmp_path / f"noc_{side}.gds", edit))
    if keep:
        assert v.ok, v.problems
    else:
        assert _ring_only(v) == f"guard ring: no contact on the ring's {side} side"


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
@pytest.mark.parametrize("left_um, pinhole, ok", [(0.0, False, False), (0.0, True, False), (0.005, False, True)])
def test_ring_metal1_cut(n8, tmp_path, side, left_um, pinhole, ok):
    """A 0.3 um wide cut through every Metal1 over one side of the ring (its contacts
    there erased, so that only the loop is wrong): the ring check fails on the loop
    and names that side; so it does with a 0.3 um pinhole in the Metal1 over the
    opposite side as well (a Metal1 shape with a hole that is no loop around the
    ring's); the same cut leaving one grid step (0.005 um) of Metal1 along the ring's
    outer edge keeps the loop closed and passes."""
    keep = round(left_um * 1000)
    gap = 300
    opposite = {"left": "right", "right": "left", "bottom": "top", "top": "bottom"}[side]

    def edit(ly, top):
        outer, inner = _ring_boxes(top, ly)
        s = _side_box(side, outer, inner)
        c = s.center()
        if side in ("left", "right"):
            cut = kdb.Box(s.left + (keep if side == "left" else 0), c.y - gap // 2,
                          s.right - (keep if side == "right" else 0), c.y + gap // 2)
        else:
            cut = kdb.Box(c.x - gap // 2, s.bottom + (keep if side == "bottom" else 0),
                          c.x + gap // 2, s.top - (keep if side == "top" else 0))
        holes = [cut]
        if pinhole:
            o = _side_box(opposite, outer, inner).center()
            holes.append(kdb.Box(o.x - gap // 2, o.y - gap // 2, o.x + gap // 2, o.y + gap // 2))
        li = ly.find_layer(8, 0)
        m1 = kdb.Region(top.shapes(li))
        for h in holes:
            _drop_conts(ly, top, h)
            m1 -= kdb.Region(h)
        top.shapes(li).clear()
        top.shapes(li).insert(m1)

    v = lc.check_layout(_edited(n8, tmp_path / f"cut_{side}.gds", edit))
    if ok:
        assert v.ok, v.problems
    else:
        p = _ring_only(v)
        assert p.startswith("guard ring: the Metal1 over the ring is no closed loop around its hole: cut "
                            f"on its {side} side at "), p
        assert p.count(" side at ") == 1, p


@pytest.mark.parametrize("past_um, ok", [(0.0, True), (0.005, False), (6.0, False)])
def test_ring_one_device_moved_out(n8, tmp_path, past_um, ok):
    """The bias cell's device nearest the ring's upper side moved up until its device
    layers reach the ring's hole (passes), one grid step further onto the ring, and
    6 um further, past the ring (both fail, naming that device alone)."""
    from kobias.layout.guard import DEVICE_LAYERS
    from kobias.layout.kit import LAYERS

    moved = {}

    def edit(ly, top):
        _, inner = _ring_boxes(top, ly)
        bias = next(i for i in top.each_inst() if i.cell.name == "bias_cell")
        layers = [ly.find_layer(*LAYERS[n]) for n in DEVICE_LAYERS]

        def top_of(inst) -> int:
            reg = kdb.Region()
            for li in layers:
                if li is not None:
                    reg += kdb.Region(inst.cell.begin_shapes_rec(li))
            return reg.transformed(bias.cplx_trans * inst.cplx_trans).bbox().top

        dev = max(bias.cell.each_inst(), key=top_of)
        dy = inner.top + round(past_um * 1000) - top_of(dev)
        assert dy > 0, dy
        dev.transform(kdb.Trans(bias.cplx_trans.inverted() * kdb.Vector(0, dy)))
        assert top_of(dev) == inner.top + round(past_um * 1000)
        moved["name"] = dev.cell.name.split("$")[0]

    v = lc.check_layout(_edited(n8, tmp_path / "out.gds", edit))
    if ok:
        assert v.ok, v.problems
    else:
        p = _ring_only(v)
        assert p.startswith(f"guard ring: bias_cell/{moved['name']} at ") and "lies outside the ring's hole" in p, p


@pytest.mark.parametrize("step", [1, -1])
def test_a_leaf_above_clears_the_units_exports_and_stops(step):
    """block._clear_of moves a leaf of the row above until its exports clear the units'
    row's by EXPORT_GAP, and stops where an overlap is float round-off alone: at N=2 the
    stab_cell's rfin export at x = 63.345 um overlapped a unit's vss export by 1e-14 um,
    and the move put it back on the same grid point for ever (the layout hung). A
    regression is caught by an alarm, not left to hang."""
    import signal

    from kobias.layout.block import EXPORT_GAP, _clear_of
    from kobias.layout.devices import Stub

    def hung(*_):
        raise TimeoutError("_clear_of did not return")

    old = signal.signal(signal.SIGALRM, hung)
    signal.alarm(10)
    try:
        if step > 0:  # the N=2 case, its numbers as seen
            mine = [Stub("rfin", "Metal3", 32.64, 33.64, 23.225)]
            up = [("vss", Stub("vss", "Metal3", 93.48500000000001, 94.98500000000001, 15.64))]
            assert _clear_of(63.345, mine, up, 1) == 63.345
        mine = [Stub("vg", "Metal3", 0.0, 1.0, 0.0)]
        up = [("u", Stub("u", "Metal3", 10.0, 11.0, 0.0))]
        got = _clear_of(10.2, mine, up, step)  # a real overlap: moved just clear, to the side asked
        assert got == pytest.approx(11.0 + EXPORT_GAP if step > 0 else 10.0 - EXPORT_GAP - 1.0)
    finally:
        signal.alarm(0)
        signal.signal(signal.SIGALRM, old)
