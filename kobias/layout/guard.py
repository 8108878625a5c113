"""The block's p+ guard ring (Activ + pSD, contacted, Metal1) and its check."""
from __future__ import annotations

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


# Layers that make a device: everything inside the ring must lie in its hole.
DEVICE_LAYERS = ("Activ", "GatPoly", "PolyRes", "MIM", "TRANS", "EmWind", "ThickGateOx")


def _region(layout: db.Layout, cell: db.Cell, name: str) -> db.Region:
    l, d = LAYERS[name]
    idx = layout.find_layer(l, d)
    if idx is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(idx)).merged()


def check_guard_ring(gds_path: str) -> list[str]:
    """Problems with the top cell's guard ring; empty list = a closed, contacted p+
    ring (Activ+pSD with Cont and a closed Metal1 loop over it) encloses every device.
    """
    ly = db.Layout()
    try:
        ly.read(str(gds_path))
    except Exception as e:  # unreadable file is a failed check, not a crash
        return [f"cannot read {gds_path}: {e}"]
    tops = ly.top_cells()
    if len(tops) != 1:
        return [f"expected one top cell, found {[c.name for c in tops]}"]
    top = tops[0]
    ptap = _region(ly, top, "Activ") & _region(ly, top, "pSD")
    rings = [p for p in ptap.each() if p.holes() > 0]
    if not rings:
        return ["no closed p+ (Activ+pSD) ring in the top cell"]
    ring = max(rings, key=lambda p: p.bbox().area())
    ring_reg = db.Region(ring)
    hole = db.Region(db.Polygon(list(ring.each_point_hole(0))))
    problems: list[str] = []

    devices = db.Region()
    for name in DEVICE_LAYERS:
        devices += _region(ly, top, name)
    devices = (devices - ring_reg).merged()
    if devices.is_empty():
        problems.append("no devices found in the top cell")
    outside = devices - hole
    if not outside.is_empty():
        problems.append(f"no p+ ring encloses every device: {outside.count()} device shape(s) outside "
                        f"the largest ring {ring.bbox()} (dbu), spanning {outside.bbox()}")

    conts = _region(ly, top, "Cont") & ring_reg
    if conts.is_empty():
        problems.append("guard ring has no contacts")
    else:
        # a contact on each of the four sides: a ring tied on one side only is not a guard
        bb = ring.bbox()
        w = min(hole.bbox().left - bb.left, bb.right - hole.bbox().right,
                hole.bbox().bottom - bb.bottom, bb.top - hole.bbox().top)
        bands = {
            "left": db.Box(bb.left, bb.bottom, bb.left + w, bb.top),
            "right": db.Box(bb.right - w, bb.bottom, bb.right, bb.top),
            "bottom": db.Box(bb.left, bb.bottom, bb.right, bb.bottom + w),
            "top": db.Box(bb.left, bb.top - w, bb.right, bb.top),
        }
        for side, band in bands.items():
            if (conts & db.Region(band)).is_empty():
                problems.append(f"guard ring has no contact on its {side} side")
    m1 = _region(ly, top, "Metal1")
    # the Metal1 lying on the ring must itself close around the ring's hole (metal
    # joined to it inside, such as a gnd bus, neither makes nor breaks the loop)
    on_ring = (m1 & ring_reg).merged()
    loops = [p for p in on_ring.each() if p.holes() > 0 and db.Region(p).interacting(conts).count()]
    if not loops:
        problems.append("no closed Metal1 loop over the guard ring's contacts")
    elif not (conts - m1).is_empty():
        problems.append("guard ring contacts not covered by Metal1")
    return problems
