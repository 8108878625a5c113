"""Access to the IHP SG13G2 kit for layout: the SG13_dev PCell library, layers, rules.

The KLayout PCells are the only device generators used (no kit macro is copied).
They live under $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/python and register the
library SG13_dev when imported; KLAYOUT_PATH must point at that klayout folder,
or create_cell silently returns None (see the toolchain notes).
"""
from __future__ import annotations

import os

import klayout.db as db

DBU = 0.001  # um per database unit, the kit's


from ..kit import NoKit as KitMissing  # noqa: F401  (one kit lookup for the project)
from ..kit import load_sg13_dev


class LayoutError(ValueError):
    """A layout that cannot be drawn from the given cell (bad size, bad N)."""


def load_pcells() -> db.Library:
    """The SG13_dev PCell library (registered once per process by kobias.kit)."""
    return load_sg13_dev()


# GDS layer numbers of the kit (layer, datatype) for drawing; pin = datatype 2,
# text = datatype 25 (the KLayout LVS deck reads labels from x/25, Magic makes
# ports of labels on x/2).
LAYERS: dict[str, tuple[int, int]] = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "MIM": (36, 0), "PolyRes": (128, 0), "TRANS": (26, 0), "ThickGateOx": (44, 0),
    "nSD": (7, 0), "EmWind": (33, 0),
}
PIN_DT, TEXT_DT = 2, 25

# Metal stack bottom-up and the via between each metal and the next.
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1")

# Via rules (um): size, space used in arrays, enclosure (along, across). Array
# space is the kit's larger array value (V1.b1/Vn.b1 0.29) so any array size is
# clean; enclosures meet Vx.c and the 0.05 two-side rule Vx.c1 on both axes.
VIA_RULES = {
    "Cont": (0.16, 0.20),
    "Via1": (0.19, 0.29), "Via2": (0.19, 0.29), "Via3": (0.19, 0.29), "Via4": (0.19, 0.29),
    "TopVia1": (0.42, 0.42),
}
TV1_TM1_ENC = 0.42  # TopMetal1 enclosure of TopVia1 (TV1.d)
TM1_MIN = 1.64      # TopMetal1 width and space (TM1.a, TM1.b)
METAL_GAP = 0.30    # space kept between routed metals (>= M1.e 0.22, Mn.e 0.24)
TRACK_GAP = 0.60    # space between routing tracks (>= Mn.f 0.6 for wide lines)


class Canvas:
    """A cell to draw into, in um, with an offset (dx, dy) for placed devices."""

    def __init__(self, layout: db.Layout, cell: db.Cell, dx: float = 0.0, dy: float = 0.0):
        self.layout, self.cell, self.dx, self.dy = layout, cell, dx, dy

    def moved(self, dx: float, dy: float) -> "Canvas":
        return Canvas(self.layout, self.cell, self.dx + dx, self.dy + dy)

    def li(self, name: str, dt: int | None = None) -> int:
        l, d = LAYERS[name]
        return self.layout.layer(l, d if dt is None else dt)

    def box(self, layer: str, x0: float, y0: float, x1: float, y1: float, dt: int | None = None) -> db.DBox:
        b = db.DBox(min(x0, x1) + self.dx, min(y0, y1) + self.dy, max(x0, x1) + self.dx, max(y0, y1) + self.dy)
        if b.width() <= 0 or b.height() <= 0:
            raise LayoutError(f"empty {layer} box {b}")
        self.cell.shapes(self.li(layer, dt)).insert(b)
        return b

    def text(self, layer: str, s: str, x: float, y: float, dt: int) -> None:
        self.cell.shapes(self.li(layer, dt)).insert(db.DText(s, x + self.dx, y + self.dy))

    def place(self, child: db.Cell, x: float = 0.0, y: float = 0.0, rot: int = 0) -> db.Instance:
        """Place child at (x, y), turned by rot quarter turns counter-clockwise."""
        t = db.DTrans(rot, False, db.DVector(x + self.dx, y + self.dy))
        return self.cell.insert(db.DCellInstArray(child.cell_index(), t))


def new_layout() -> db.Layout:
    ly = db.Layout()
    ly.dbu = DBU
    ly.technology_name = "sg13g2"
    return ly


def pcell(layout: db.Layout, name: str, **params) -> db.Cell:
    """A SG13_dev PCell variant (parameters as the kit wants them, e.g. '2u')."""
    load_pcells()
    c = layout.create_cell(name, "SG13_dev", params)
    if c is None:
        raise KitMissing(f"nokit: SG13_dev PCell {name} not created (KLAYOUT_PATH={os.environ.get('KLAYOUT_PATH')})")
    return c
