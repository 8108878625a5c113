"""Leaf cell layouts (unit_cell, dummy_cell, bias_cell) and the driver_nN assembler.

A leaf is one row of its devices (left to right in netlist order), a bank of
Metal4 tracks above them (one per net), and one Metal3 export per pin net from
its track to the leaf's top edge. The top cell places the leaves in a row
(end dummy, units, end dummy, bias cell), runs one bank of tracks above them for
the block's nets, and draws the guard ring around everything.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from ..netlist import Cell
from .devices import Placed, Stub, draw_device, net_width
from .guard import RING_MARGIN, RING_W, draw_guard_ring
from .geom import snap, stack, via_array
from .kit import PIN_DT, TEXT_DT, TRACK_GAP, Canvas, LayoutError, new_layout
from .router import Track, bank_top, connect_stub, draw_tracks, plan_tracks

DEV_GAP = 2.0   # between device footprints (pSD/nSD/TGO rules need < 1 um; TM1 1.64)
LEAF_GAP = 3.0  # between leaf cells in the top row
BANK_GAP = 1.0  # from devices (or leaf tops) to the first track
EXPORT_GAP = 1.0  # between a leaf's pin export columns
PIN_LEN = 1.5   # length of the pin shape at a track's left end

FAULTS = ("spacing", "open", "short", "missize", "noguard")

# Top-level track order bottom-up: gnd nearest the devices, then the RF path.
TOP_ORDER = ["gnd", "rfout", "vcas", "base", "rfin", "vbias", "vcc"]


@dataclass
class Leaf:
    cell: db.Cell
    width: float
    height: float
    pin_stubs: list[Stub]  # stubs of the cell's pin nets, ending at the top edge
    tracks: dict[str, Track]  # every net of the leaf


def build_leaf(ly: db.Layout, c: Cell, cell_name: str | None = None,
               l_scale: dict[str, float] | None = None) -> Leaf:
    """One leaf cell: devices in a row, every net joined on its own Metal4 track, and
    one Metal3 export stub per pin net from its track to the leaf's top edge.

    Joining pin nets inside the leaf (not only at the top) keeps the leaf a circuit of
    its own: one layout net per schematic pin, as a hierarchical LVS wants.
    """
    if not c.devices or c.instances:
        raise LayoutError(f"{c.name}: a leaf needs devices and no instances")
    kc = ly.create_cell(cell_name or c.name)
    cv = Canvas(ly, kc)
    placed: list[Placed] = []
    x = 0.0
    for d in c.devices:
        p = draw_device(cv, d, x, (l_scale or {}).get(d.name, 1.0))
        placed.append(p)
        x = p.x1 + DEV_GAP
    stubs = [s for p in placed for s in p.stubs]
    used = {s.net for s in stubs}
    missing = [p for p in c.pins if p not in used]
    if missing:
        raise LayoutError(f"{c.name}: pins with no device terminal: {missing}")
    # export columns right of the devices, one per pin net, clear of every strap
    exports: list[Stub] = []
    for net in c.pins:
        w = max(net_width(net), 1.0)
        exports.append(Stub(net, "Metal3", x, snap(x + w), 0.0))
        x = snap(x + w + EXPORT_GAP)
    width = x - EXPORT_GAP
    y_dev = max(p.y1 for p in placed)
    tracks = plan_tracks(stubs + exports, y_dev + BANK_GAP)
    draw_tracks(cv, tracks)
    for s in stubs:
        connect_stub(cv, s, tracks[s.net])
    top = bank_top(tracks, y_dev) + BANK_GAP
    for e in exports:
        t = tracks[e.net]
        cv.box("Metal3", e.x0, t.y0, e.x1, top)
        via_array(cv, "Via3", e.x0, t.y0, e.x1, t.y1)
    return Leaf(kc, width, top, [Stub(e.net, e.layer, e.x0, e.x1, top) for e in exports], tracks)


def layout_unit_cell(ly: db.Layout, c: Cell, cell_name: str | None = None,
                     l_scale: dict[str, float] | None = None) -> Leaf:
    """unit_cell: Q1 (npn), RE (ballast), M1 (cascode); out, vcas, base and gnd
    exported at the cell's right end."""
    return build_leaf(ly, c, cell_name, l_scale)


def layout_dummy_cell(ly: db.Layout, c: Cell, cell_name: str | None = None,
                      l_scale: dict[str, float] | None = None) -> Leaf:
    """dummy_cell: the unit's devices drawn alike, every terminal carried to gnd."""
    return build_leaf(ly, c, cell_name, l_scale)


def layout_bias_cell(ly: db.Layout, c: Cell, cell_name: str | None = None,
                     l_scale: dict[str, float] | None = None) -> Leaf:
    """bias_cell: T1/T2/T3, the rppd network and the three MIMs; rfin, base,
    vbias, vcc and gnd exported at the cell's right end."""
    return build_leaf(ly, c, cell_name, l_scale)


LEAF_LAYOUTS = {"unit_cell": layout_unit_cell, "dummy_cell": layout_dummy_cell, "bias_cell": layout_bias_cell}


def top_track_widths(n_units: int) -> dict[str, float]:
    """Top track widths (um): gnd and rfout carry ~1.5 mA per unit, so they grow with N."""
    return {"gnd": 2.0 + 1.0 * n_units, "rfout": 1.5 + 1.0 * n_units, "vcc": 1.0}


def _label(cv: Canvas, name: str, x0: float, y0: float, x1: float, y1: float) -> None:
    """Pin shape + text on Metal4's pin datatype (Magic port) and text datatype (KLayout LVS)."""
    cv.box("Metal4", x0, y0, x1, y1, dt=PIN_DT)
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    cv.text("Metal4", name, cx, cy, PIN_DT)
    cv.text("Metal4", name, cx, cy, TEXT_DT)


def assemble(top: Cell, fault: str | None = None) -> db.Layout:
    """The whole driver block as a layout whose top cell is top.name."""
    if fault is not None and fault not in FAULTS:
        raise LayoutError(f"unknown fault {fault!r}; choose from {FAULTS}")
    if not top.instances:
        raise LayoutError(f"{top.name} has no instances to place")
    top.check()
    ly = new_layout()
    tc = ly.create_cell(top.name)
    cv = Canvas(ly, tc)
    units = [i for i in top.instances if i.cell.name == "unit_cell"]
    if not units:
        raise LayoutError(f"{top.name} has no unit_cell instance")

    leaves: dict[str, Leaf] = {}
    stubs: list[tuple[str, Stub]] = []
    x = 0.0
    for inst in top.instances:
        key, scale = inst.cell.name, None
        if fault == "missize" and inst.cell.name == "unit_cell":
            # planted: the unit's ballast drawn at twice its length (in the one
            # unit_cell every unit instance shares, so the hierarchy stays the
            # schematic's and LVS reports a size difference, not a new cell)
            scale = {"RE": 2.0}
        if key not in leaves:
            if inst.cell.name not in LEAF_LAYOUTS:
                raise LayoutError(f"{top.name}/{inst.name}: no layout for cell {inst.cell.name}")
            leaves[key] = LEAF_LAYOUTS[inst.cell.name](ly, inst.cell, key, scale)
        leaf = leaves[key]
        cv.place(leaf.cell, x, 0.0)
        net_of = dict(zip(inst.cell.pins, inst.nets))
        for s in leaf.pin_stubs:
            stubs.append((inst.name, Stub(net_of[s.net], s.layer, s.x0 + x, s.x1 + x, s.y0)))
        x += leaf.width + LEAF_GAP
    block_right = x - LEAF_GAP

    y_base = max(lf.height for lf in leaves.values()) + BANK_GAP
    tracks = plan_tracks([s for _, s in stubs], y_base, TOP_ORDER, top_track_widths(len(units)))
    missing = [p for p in top.pins if p not in tracks]
    if missing:
        raise LayoutError(f"{top.name}: pins without any device terminal: {missing}")
    # all tracks start at a common left edge where the pins sit
    x_pin = min(t.x0 for t in tracks.values()) - PIN_LEN - 1.0
    for t in tracks.values():
        t.x0 = x_pin
    if fault != "noguard":
        # gnd runs on to the ring's left side, where it drops to the ring's Metal1
        tracks["gnd"].x0 = min(0.0, x_pin) - RING_MARGIN - RING_W  # the ring's outer left edge
    draw_tracks(cv, tracks)
    for inst_name, s in stubs:
        y_from = s.y0 - 0.3  # overlap the leaf's stub end
        if fault == "open" and inst_name == units[0].name and s.net == "base":
            y_from = s.y0 + 1.0  # planted: the first unit's base feed cut below its track
        connect_stub(cv, s, tracks[s.net], y_from)
    for p in top.pins:
        t = tracks[p]
        _label(cv, p, x_pin, t.y0, x_pin + PIN_LEN, t.y1)

    if fault == "spacing":
        # planted: vcas track widened to 0.1 um from the next track (Metal4 space 0.21)
        t = tracks["vcas"]
        cv.box("Metal4", t.x0, t.y1, t.x1, t.y1 + TRACK_GAP - 0.1)
    if fault == "short":
        # planted: rfout and vcas bridged beside the pins
        a, b = tracks["rfout"], tracks["vcas"]
        cv.box("Metal4", x_pin + PIN_LEN + 0.2, a.y0, x_pin + PIN_LEN + 1.0, b.y1)

    if fault != "noguard":
        ytop = bank_top(tracks, y_base)
        bx0 = min(0.0, x_pin)
        ox0, oy0, ox1, oy1 = draw_guard_ring(cv, bx0, 0.0, block_right, ytop)
        g = tracks["gnd"]
        stack(cv, "Metal1", "Metal4", ox0, g.y0, ox0 + RING_W, g.y1)
    return ly
