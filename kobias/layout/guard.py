"""The block's p+ guard ring (Activ + pSD, contacted, Metal1) and its check."""
from __future__ import annotations

import re

import klayout.db as db

from .geom import cont_row
from .kit import LAYERS, Canvas

RING_W = 1.0       # Activ / Metal1 width of the ring
RING_MARGIN = 2.0  # from the block's content to the ring's inner edge
PSD_ENC = 0.1      # pSD over the ring's Activ on both sides (pSD.c1 0.03)


def ring_box(x0: float, y0: float, x1: float, y1: float) -> tuple[float, float, float, float]:
    """Outer box of the ring around the box (x0,y0,x1,y1)."""
    m = RING_MARGIN + RING_W
    return x0 - m, y0 - m, x1 + m, y1 + m


def draw_guard_ring(cv: Canvas, x0: float, y0: float, x1: float, y1: float) -> tuple[float, float, float, float]:
    """Ring around the box (x0,y0,x1,y1) enlarged by RING_MARGIN; returns its outer box."""
    ix0, iy0, ix1, iy1 = x0 - RING_MARGIN, y0 - RING_MARGIN, x1 + RING_MARGIN, y1 + RING_MARGIN
    ox0, oy0, ox1, oy1 = ring_box(x0, y0, x1, y1)
    sides = [(ox0, oy0, ix0, oy1), (ix1, oy0, ox1, oy1), (ix0, oy0, ix1, iy0), (ix0, iy1, ix1, oy1)]
    for (a, b, c, d) in sides:
        cv.box("Activ", a, b, c, d)
        cv.box("Metal1", a, b, c, d)
    # pSD as a ring too (outer box enlarged, inner box shrunk by PSD_ENC)
    for (a, b, c, d) in [(ox0 - PSD_ENC, oy0 - PSD_ENC, ix0 + PSD_ENC, oy1 + PSD_ENC),
                         (ix1 - PSD_ENC, oy0 - PSD_ENC, ox1 + PSD_ENC, oy1 + PSD_ENC),
                         (ix0, oy0 - PSD_ENC, ix1, iy0 + PSD_ENC), (ix0, iy1 - PSD_ENC, ix1, oy1 + PSD_ENC)]:
        cv.box("pSD", a, b, c, d)
    # contacts: full length on the vertical sides, clear of the corners on the others
    cont_row(cv, ox0, oy0 + 0.1, ix0, oy1 - 0.1)
    cont_row(cv, ix1, oy0 + 0.1, ox1, oy1 - 0.1)
    cont_row(cv, ix0 + 0.4, oy0, ix1 - 0.4, iy0)
    cont_row(cv, ix0 + 0.4, iy1, ix1 - 0.4, oy1)
    return ox0, oy0, ox1, oy1


# Layers that make a device: every device's shapes on them must lie in the ring's hole.
DEVICE_LAYERS = ("Activ", "GatPoly", "PolyRes", "MIM", "TRANS", "EmWind", "ThickGateOx")
SIDES = ("left", "right", "bottom", "top")


def _region(layout: db.Layout, cell: db.Cell, name: str) -> db.Region:
    l, d = LAYERS[name]
    idx = layout.find_layer(l, d)
    if idx is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(idx)).merged()


def _side_bands(ring: db.Polygon, hole: db.Box) -> dict[str, db.Box]:
    """Each side of the ring between its corners (the corners belong to no side: a
    side's contacts must be its own, not the next side's row running into the corner)."""
    bb = ring.bbox()
    return {"left": db.Box(bb.left, hole.bottom, hole.left, hole.top),
            "right": db.Box(hole.right, hole.bottom, bb.right, hole.top),
            "bottom": db.Box(hole.left, bb.bottom, hole.right, hole.bottom),
            "top": db.Box(hole.left, hole.top, hole.right, bb.top)}


def _um(b: db.Box, dbu: float) -> str:
    return f"({b.left * dbu:.3f}, {b.bottom * dbu:.3f}; {b.right * dbu:.3f}, {b.top * dbu:.3f}) um"


def _devices(ly: db.Layout, top: db.Cell, ring: db.Region) -> dict[str, db.Region]:
    """The device-layer shapes of each cell placed below the top, by placement
    ('leaf/device at (x, y) um', the device cell's origin), and the top cell's own
    outside its ring. Per device and not merged with the ring's Activ: a device
    overlapping the ring lies outside the hole as much as one beyond the ring."""
    out: dict[str, db.Region] = {}
    for name in DEVICE_LAYERS:
        l, d = LAYERS[name]
        idx = ly.find_layer(l, d)
        if idx is None:
            continue
        own = db.Region(top.shapes(idx)) - ring
        if not own.is_empty():
            out.setdefault(f"{top.name} (its own shapes)", db.Region()).insert(own)
        it = top.begin_shapes_rec(idx)
        it.min_depth = 1
        while not it.at_end():
            leaf = it.path()[0].inst().cell.name
            held = re.sub(r"[$][0-9]+$", "", it.cell().name)  # the kit's variant suffix
            o = it.trans() * db.Point(0, 0)
            what = leaf if held == leaf else f"{leaf}/{held}"
            key = f"{what} at ({o.x * ly.dbu:.3f}, {o.y * ly.dbu:.3f}) um"
            out.setdefault(key, db.Region()).insert(it.shape().polygon.transformed(it.trans()))
            it.next()
    return out


def check_guard_ring(gds_path: str) -> list[str]:
    """Problems with the top cell's guard ring; empty list = a closed p+ ring
    (Activ+pSD) around every device, contacted on each of its four sides, under a
    closed Metal1 loop that covers its contacts. Each problem names its side or
    device: a side without a contact, a side where the Metal1 over the ring is cut
    (with the cut's place), a device with shapes outside the ring's hole (with its
    place)."""
    ly = db.Layout()
    try:
        ly.read(str(gds_path))
    except Exception as e:  # unreadable file is a failed check, not a crash
        return [f"cannot read {gds_path}: {e}"]
    tops = ly.top_cells()
    if len(tops) != 1:
        return [f"expected one top cell, found {[c.name for c in tops]}"]
    top = tops[0]
    dbu = ly.dbu
    ptap = _region(ly, top, "Activ") & _region(ly, top, "pSD")
    rings = [p for p in ptap.each() if p.holes() > 0]
    if not rings:
        return ["no closed p+ (Activ+pSD) ring in the top cell"]
    ring = max(rings, key=lambda p: p.bbox().area())
    ring_reg = db.Region(ring)
    hole = db.Region(db.Polygon(list(ring.each_point_hole(0))))
    bands = _side_bands(ring, hole.bbox())
    problems: list[str] = []

    devices = _devices(ly, top, ring_reg)
    if not devices:
        problems.append("no devices found in the top cell")
    for what, shapes in sorted(devices.items()):
        outside = shapes - hole
        if not outside.is_empty():
            problems.append(f"{what} lies outside the ring's hole {_um(hole.bbox(), dbu)}: "
                            f"{_um(outside.bbox(), dbu)} of it")

    conts = _region(ly, top, "Cont") & ring_reg
    for side in SIDES:
        # a contact on each side: a ring tied on one side only is not a guard
        if (conts & db.Region(bands[side])).is_empty():
            problems.append(f"no contact on the ring's {side} side")
    m1 = _region(ly, top, "Metal1")
    # the Metal1 lying on the ring must itself close around the ring's hole (metal
    # joined to it inside, such as a vss bus, neither makes nor breaks the loop)
    on_ring = (m1 & ring_reg).merged()
    loops = [p for p in on_ring.each()
             if p.holes() > 0 and (hole - db.Region(db.Polygon(list(p.each_point_hull())))).is_empty()]
    if not loops:
        # where it is cut: a piece of a side without Metal1 that reaches across the side
        cuts = []
        for side in SIDES:
            band = bands[side]
            for gap in (db.Region(band) - m1).each():
                b = gap.bbox()
                if (b.bottom <= band.bottom and b.top >= band.top if side in ("bottom", "top")
                        else b.left <= band.left and b.right >= band.right):
                    cuts.append(f"on its {side} side at {_um(b, dbu)}")
        problems.append("the Metal1 over the ring is no closed loop around its hole: cut "
                        + ("; ".join(cuts) if cuts else "at a corner"))
    elif not (conts - m1).is_empty():
        problems.append(f"ring contacts not covered by Metal1 at {_um((conts - m1).bbox(), dbu)}")
    return problems
