"""The area's second measure: kobias.signoff.gds_bbox, a GDSII stream reader of its own,
on GDS files made here (references rotated, mirrored, magnified, arrays, paths of
every end type), and the area gate of the figures step (kobias.figures.area_measure),
which holds it edge by edge against klayout.db's bounding box."""
from __future__ import annotations

import math
import random
import struct
from pathlib import Path

import klayout.db as kdb
import pytest

from kobias import figures as fg
from kobias.signoff import gds_bbox as gb


def _write(ly: kdb.Layout, path: Path) -> Path:
    ly.write(str(path))
    return path


def _layout() -> tuple[kdb.Layout, kdb.Cell, int]:
    ly = kdb.Layout()
    ly.dbu = 0.001
    return ly, ly.create_cell("TOP"), ly.layer(1, 0)


def _child(ly: kdb.Layout, layer: int) -> kdb.Cell:
    """A cell holding one box (100, 200)-(1100, 700) in database units."""
    c = ly.create_cell("CHILD")
    c.shapes(layer).insert(kdb.Box(100, 200, 1100, 700))
    return c


# Each reference of CHILD's box (100, 200)-(1100, 700) nm and the box it must give by
# GDS's transform order: mirror about x first, then magnify, rotate, move (each line's
# comment gives the map of a point).
REFERENCES = [
    # (rotation in quarter turns, mirror, origin) -> (left, bottom, right, top) um
    ((0, False, (3000, 100)), (3.1, 0.3, 4.1, 0.8)),
    ((1, False, (3000, 100)), (2.3, 0.2, 2.8, 1.2)),  # (x, y) -> (-y, x)
    ((2, False, (3000, 100)), (1.9, -0.6, 2.9, -0.1)),  # (x, y) -> (-x, -y)
    ((3, False, (3000, 100)), (3.2, -1.0, 3.7, 0.0)),  # (x, y) -> (y, -x)
    ((0, True, (3000, 100)), (3.1, -0.6, 4.1, -0.1)),  # (x, y) -> (x, -y)
    ((1, True, (3000, 100)), (3.2, 0.2, 3.7, 1.2)),  # (x, y) -> (y, x)
    ((2, True, (3000, 100)), (1.9, 0.3, 2.9, 0.8)),  # (x, y) -> (-x, y)
    ((3, True, (3000, 100)), (2.3, -1.0, 2.8, 0.0)),  # (x, y) -> (-y, -x)
]


@pytest.mark.parametrize("placement,want", REFERENCES)
def test_a_rotated_or_mirrored_reference(tmp_path, placement, want):
    rot, mirror, (x, y) = placement
    ly, top, layer = _layout()
    top.insert(kdb.CellInstArray(_child(ly, layer).cell_index(), kdb.Trans(rot, mirror, x, y)))
    got = gb.gds_bbox_um(_write(ly, tmp_path / "r.gds"))
    assert got == pytest.approx(want, abs=1e-9)


def test_a_magnified_reference_at_thirty_degrees(tmp_path):
    """MAG 1.5, ANGLE 30, mirrored, at (3000, 100): the box around the four corners of
    the child's box, each mirrored, scaled, turned (worked out here)."""
    ly, top, layer = _layout()
    top.insert(kdb.CellInstArray(_child(ly, layer).cell_index(), kdb.ICplxTrans(1.5, 30, True, 3000, 100)))
    c, s = math.cos(math.radians(30)), math.sin(math.radians(30))
    pts = [(1.5 * (x * c + y * s) + 3000, 1.5 * (x * s - y * c) + 100) for x in (100, 1100) for y in (200, 700)]
    want = [round(v) / 1000 for v in (min(p[0] for p in pts), min(p[1] for p in pts),
                                       max(p[0] for p in pts), max(p[1] for p in pts))]
    assert gb.gds_bbox_um(_write(ly, tmp_path / "m.gds")) == pytest.approx(want, abs=1e-9)


def test_an_array_reference(tmp_path):
    """AREF 3 columns x 4 rows, steps (2000, 500) and (-300, 3000), turned by 270
    degrees: the child's box turned is (200, -1100)-(700, -100) about the origin."""
    ly, top, layer = _layout()
    top.insert(kdb.CellInstArray(_child(ly, layer).cell_index(), kdb.Trans(3, False, -3000, 100),
                                 kdb.Vector(2000, 500), kdb.Vector(-300, 3000), 3, 4))
    # left: the first column, last row (-300 * 3); right: the last column, first row
    want = (-3.0 + 0.2 - 0.9, 0.1 - 1.1, -3.0 + 0.7 + 4.0, 0.1 - 0.1 + 1.0 + 9.0)
    assert gb.gds_bbox_um(_write(ly, tmp_path / "a.gds")) == pytest.approx(want, abs=1e-9)


@pytest.mark.parametrize("bgn,end,round_ends,want", [
    (0, 0, False, (0.0, -0.05, 1.05, 0.7)),  # flush ends; the joint's outer corner at (1.05, -0.05)
    (50, 50, False, (-0.05, -0.05, 1.05, 0.75)),  # half-width ends
    (30, 70, False, (-0.03, -0.05, 1.05, 0.77)),  # BGNEXTN / ENDEXTN
    (50, 50, True, (-0.05, -0.05, 1.05, 0.75)),  # round ends: their box is a square end's
])
def test_a_path(tmp_path, bgn, end, round_ends, want):
    """An L-shaped path (0, 0) -> (1000, 0) -> (1000, 700), 100 nm wide."""
    ly, top, layer = _layout()
    top.shapes(layer).insert(kdb.Path([kdb.Point(0, 0), kdb.Point(1000, 0), kdb.Point(1000, 700)], 100,
                                      bgn, end, round_ends))
    assert gb.gds_bbox_um(_write(ly, tmp_path / "p.gds")) == pytest.approx(want, abs=1e-9)


def test_a_label_counts_as_its_point(tmp_path):
    ly, top, layer = _layout()
    top.shapes(layer).insert(kdb.Box(0, 0, 100, 100))
    top.shapes(layer).insert(kdb.Text("rfout", kdb.Trans(500, 700)))
    assert gb.gds_bbox_um(_write(ly, tmp_path / "t.gds")) == pytest.approx((0, 0, 0.5, 0.7), abs=1e-9)


def test_random_paths_and_references_agree_with_klayout(tmp_path):
    """Fixed seed: 60 layouts of paths (any angle, any end) and references (any of the
    eight orientations, magnified, at 30 degrees, arrays), each read by both: within
    one database unit (1 nm, what rounding a turned corner leaves)."""
    rnd = random.Random(15)
    for k in range(60):
        ly, top, layer = _layout()
        child = ly.create_cell("C")
        pts = [kdb.Point(rnd.randint(-2000, 2000), rnd.randint(-2000, 2000)) for _ in range(rnd.randint(2, 5))]
        w = rnd.choice([10, 100, 500])
        child.shapes(layer).insert(kdb.Path(pts, w, rnd.choice([0, 30, w // 2]), rnd.choice([0, 70, w // 2]),
                                            rnd.random() < 0.2))
        child.shapes(layer).insert(kdb.Polygon([kdb.Point(0, 0), kdb.Point(300, 900), kdb.Point(-400, 100)]))
        mid = ly.create_cell("M")
        mid.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(rnd.randint(0, 3), rnd.random() < 0.5,
                                                                   rnd.randint(-999, 999), rnd.randint(-999, 999))))
        t = kdb.ICplxTrans(rnd.choice([1.0, 0.5, 2.0]), rnd.choice([0, 30, 90, 135]), rnd.random() < 0.5,
                           rnd.randint(-5000, 5000), rnd.randint(-5000, 5000))
        if rnd.random() < 0.5:
            top.insert(kdb.CellInstArray(mid.cell_index(), t, kdb.Vector(4000, 100), kdb.Vector(-50, 3000), 2, 3))
        else:
            top.insert(kdb.CellInstArray(mid.cell_index(), t))
        gds = _write(ly, tmp_path / f"r{k}.gds")
        ref = kdb.Layout()
        ref.read(str(gds))
        b = ref.top_cell().dbbox()
        got = gb.gds_bbox_um(gds)
        assert got == pytest.approx((b.left, b.bottom, b.right, b.top), abs=0.0011), (k, got, b)


# ------------------------------------------------------ a stream written here, byte by byte
def _rec(rtype: int, dtype: int, payload: bytes = b"") -> bytes:
    if len(payload) % 2:
        payload += b"\0"
    return struct.pack(">HBB", 4 + len(payload), rtype, dtype) + payload


def _real8(x: float) -> bytes:
    """GDSII 8-byte real (excess-64, base 16), written out here apart from the reader's."""
    if x == 0:
        return b"\0" * 8
    sign = 0x80 if x < 0 else 0
    x = abs(x)
    e = 0
    while x >= 1:
        x /= 16
        e += 1
    while x < 1 / 16:
        x *= 16
        e -= 1
    return bytes([sign | (e + 64)]) + int(x * (1 << 56)).to_bytes(7, "big")


def _xy(*pts) -> bytes:
    return struct.pack(f">{2 * len(pts)}i", *[c for p in pts for c in p])


def _stream(structures: list[bytes]) -> bytes:
    out = _rec(0x00, 2, struct.pack(">h", 600)) + _rec(0x01, 2, b"\0" * 24) + _rec(0x02, 6, b"LIB")
    out += _rec(0x03, 5, _real8(1e-3) + _real8(1e-9))
    for s in structures:
        out += s
    return out + _rec(0x04, 0)


def _structure(name: bytes, *elements: bytes) -> bytes:
    return _rec(0x05, 2, b"\0" * 24) + _rec(0x06, 6, name) + b"".join(elements) + _rec(0x07, 0)


def _boundary(*pts) -> bytes:
    return _rec(0x08, 0) + _rec(0x0D, 2, struct.pack(">h", 1)) + _rec(0x0E, 2, struct.pack(">h", 0)) + \
        _rec(0x10, 3, _xy(*pts, pts[0])) + _rec(0x11, 0)


def test_a_stream_written_here_with_strans_mag_angle_and_box(tmp_path):
    """A stream written byte by byte (no klayout): an SREF with STRANS mirror, MAG 2
    and ANGLE 90 of a cell holding a BOUNDARY and a BOX element, and an AREF of 2 x 1.
    Child (0, 0)-(100, 50) and BOX (200, 0)-(300, 10): mirrored (x, -y), doubled,
    turned 90 degrees (x, y) -> (-y, x) -> (0..100, 0..600), at (1000, 0). The array
    places the child at (-500, -500) and (-300, -500)."""
    box = _rec(0x2D, 0) + _rec(0x0D, 2, struct.pack(">h", 1)) + _rec(0x2E, 2, struct.pack(">h", 0)) + \
        _rec(0x10, 3, _xy((200, 0), (300, 0), (300, 10), (200, 10), (200, 0))) + _rec(0x11, 0)
    child = _structure(b"CH", _boundary((0, 0), (100, 0), (100, 50), (0, 50)), box)
    sref = _rec(0x0A, 0) + _rec(0x12, 6, b"CH") + _rec(0x1A, 1, struct.pack(">H", 0x8000)) + \
        _rec(0x1B, 5, _real8(2.0)) + _rec(0x1C, 5, _real8(90.0)) + _rec(0x10, 3, _xy((1000, 0))) + _rec(0x11, 0)
    aref = _rec(0x0B, 0) + _rec(0x12, 6, b"CH") + _rec(0x13, 2, struct.pack(">hh", 2, 1)) + \
        _rec(0x10, 3, _xy((-500, -500), (-100, -500), (-500, -400))) + _rec(0x11, 0)
    top = _structure(b"TOP", sref, aref)
    gds = tmp_path / "records.gds"
    gds.write_bytes(_stream([child, top]))
    assert gb.gds_bbox_um(gds) == pytest.approx((-0.5, -0.5, 1.1, 0.6), abs=1e-9)
    # klayout reads the same bytes to the same box
    ly = kdb.Layout()
    ly.read(str(gds))
    b = ly.top_cell().dbbox()
    assert (b.left, b.bottom, b.right, b.top) == pytest.approx((-0.5, -0.5, 1.1, 0.6), abs=1e-9)


def test_real8_reads_known_values():
    for x in (1e-3, 1e-9, 90.0, 2.0, -0.5, 30.0, 1.5):
        assert gb.real8(_real8(x)) == pytest.approx(x, rel=1e-15)


@pytest.mark.parametrize("case", ["truncated", "no_endlib", "two_tops", "undefined", "loop"])
def test_a_stream_it_cannot_walk_is_refused(tmp_path, case):
    cell = _structure(b"A", _boundary((0, 0), (10, 0), (10, 10)))
    ref_b = _rec(0x0A, 0) + _rec(0x12, 6, b"B") + _rec(0x10, 3, _xy((0, 0))) + _rec(0x11, 0)
    ref_a = _rec(0x0A, 0) + _rec(0x12, 6, b"A") + _rec(0x10, 3, _xy((0, 0))) + _rec(0x11, 0)
    data = {
        "truncated": _stream([cell])[:-9],
        "no_endlib": _stream([cell])[:-4],
        "two_tops": _stream([cell, _structure(b"B", _boundary((0, 0), (5, 0), (5, 5)))]),
        "undefined": _stream([_structure(b"A", ref_b)]),
        "loop": _stream([_structure(b"T", ref_a), _structure(b"A", ref_b), _structure(b"B", ref_a)]),
    }[case]
    (tmp_path / "bad.gds").write_bytes(data)
    with pytest.raises(gb.GdsReadError):
        gb.gds_bbox_um(tmp_path / "bad.gds")


# ------------------------------------------------------------- the area gate of the figures step
EDGE_TOL_UM = 0.005  # the brief's agreement: one step of the kit's 5 nm grid per edge
GRID_UM = 0.005


@pytest.fixture(scope="module")
def block_gds(tmp_path_factory) -> Path:
    """The N=1 block as the flow draws it."""
    from kobias.layout import build_gds
    from kobias.tiler import driver

    p = tmp_path_factory.mktemp("block") / "driver_n1.gds"
    build_gds(driver(1), str(p))
    return p


def _moved(block: Path, side: str, by_um: float, out: Path) -> Path:
    """The block with one box added just outside one edge, so that edge alone moves out
    by by_um (the other three stay)."""
    ly = kdb.Layout()
    ly.read(str(block))
    top = ly.top_cells()[0]
    b = top.bbox()
    d = round(by_um / ly.dbu)
    cx, cy = b.center().x, b.center().y
    box = {"left": kdb.Box(b.left - d, cy, b.left, cy + 100), "right": kdb.Box(b.right, cy, b.right + d, cy + 100),
           "bottom": kdb.Box(cx, b.bottom - d, cx + 100, b.bottom), "top": kdb.Box(cx, b.top, cx + 100, b.top + d)}
    top.shapes(ly.layer(8, 0)).insert(box[side])
    ly.write(str(out))
    return out


def test_area_of_the_block_by_both_readers(block_gds):
    a = fg.area_measure(block_gds)
    assert a["bbox_um"] == pytest.approx(a["bbox_check_um"], abs=1e-9)
    w, h = a["bbox_um"][2] - a["bbox_um"][0], a["bbox_um"][3] - a["bbox_um"][1]
    assert a["area_um2"] == pytest.approx(w * h, rel=1e-12) and 1e4 < a["area_um2"] < 1e5


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
@pytest.mark.parametrize("by_um,refused", [(EDGE_TOL_UM + GRID_UM, True), (EDGE_TOL_UM, False)])
def test_the_area_gate_refuses_one_edge_past_its_tolerance(block_gds, tmp_path, monkeypatch, side, by_um, refused):
    """The second reader given the block with one edge moved out by the tolerance plus
    one grid step (refused) or by the tolerance itself (reported), the other three
    edges where they were."""
    planted = _moved(block_gds, side, by_um, tmp_path / "planted.gds")
    real = gb.gds_bbox_um
    monkeypatch.setattr(fg, "gds_bbox_um", lambda _p: real(planted))
    if refused:
        with pytest.raises(fg.AgreementError, match=side):
            fg.area_measure(block_gds)
    else:
        a = fg.area_measure(block_gds)
        assert a["area_um2"] != a["area_check_um2"]  # the planted reader was read


def test_the_figures_step_measures_the_area_first_and_refuses_a_disagreement(block_gds, tmp_path, monkeypatch):
    """figures() of N=8 (the spec's area_um2 row) with the second reader planted one
    edge out: AgreementError before any bench runs; and no GDS given is refused."""
    from kobias.spec import load_spec

    planted = _moved(block_gds, "top", EDGE_TOL_UM + GRID_UM, tmp_path / "planted.gds")
    real = gb.gds_bbox_um
    monkeypatch.setattr(fg, "gds_bbox_um", lambda _p: real(planted))
    ran = []
    monkeypatch.setattr(fg, "measure_view", lambda *a, **k: ran.append(a))
    nets = {"schematic": tmp_path / "s.spice", "extracted": tmp_path / "e.spice"}
    with pytest.raises(fg.AgreementError, match="top edge"):
        fg.figures(8, tmp_path / "build", nets, load_spec(), block_gds)
    assert not ran
    with pytest.raises(fg.b.BenchError, match="no GDS"):
        fg.figures(8, tmp_path / "build", nets, load_spec(), None)
