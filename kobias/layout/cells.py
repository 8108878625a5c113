"""Leaf cell layouts (unit_cell, dummy_cell, bias_cell) and the driver_nN assembler.

A leaf is one row of its devices (left to right in netlist order, or in an order
of the leaf's own: bias_plan), a bank of Metal4 tracks above them (one per net),
and one Metal3 export per pin net from its track to the leaf's top edge (right of
the devices; the bias cell's left of them). Neighbours on a DC current path are
also strapped on Metal2 (draw_straps). The top cell places the leaves in a row
(end dummy, units, end dummy, bias cell), runs one bank of tracks above them for
the block's nets, and draws the guard ring around everything.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from ..netlist import Cell
from .devices import Placed, Stub, draw_device, net_width
from .guard import RING_MARGIN, RING_W, draw_guard_ring, ring_box
from .geom import snap, stack, via_array
from .kit import METALS, PIN_DT, TEXT_DT, Canvas, LayoutError, new_layout
from .power import BUS_H, BUS_TOP, build_power_devices, bus_stack, roles
from .router import Track, bank_top, connect_stub, draw_tracks, plan_tracks

DEV_GAP = 2.0   # between device footprints (pSD/nSD/TGO rules need < 1 um; TM1 1.64)
LEAF_GAP = 3.0  # between leaf cells in the top row
BANK_GAP = 1.0  # from devices (or leaf tops) to the first track
EXPORT_GAP = 1.0  # between a leaf's pin export columns
PIN_LEN = 1.5   # length of the pin shape at a track's left end

FAULTS = ("spacing", "open", "short", "missize", "noguard", "missize_5nm")

# Planted faults just past their limits (5 nm, the kit's grid):
# 'spacing': Metal4 tracks 0.235 um apart. Both tracks are wider than 0.39 um and
# run side by side for more than 1 um, so the kit's M4.e (0.24 um) is the rule
# there, not M4.b (0.21); M4.f (0.60) needs a line wider than 10 um.
SPACING_FAULT_GAP = 0.235
# 'missize_5nm': the units' ballast drawn this much longer than the schematic (m)
MISSIZE_STEP = 5e-9

# Top-level track order bottom-up: gnd nearest the devices, then the RF path.
TOP_ORDER = ["gnd", "rfout", "vcas", "base", "rfin", "vbias", "vcc"]


@dataclass
class Leaf:
    cell: db.Cell
    width: float
    height: float
    pin_stubs: list[Stub]  # stubs of the cell's pin nets, ending at the top edge
    tracks: dict[str, Track]  # every routed net of the leaf
    # gnd metal reaching the leaf's bottom edge (y = 0), for the top cell's gnd bus:
    # (layer, x0, x1) in leaf coordinates
    ground_taps: list[tuple[str, float, float]] = field(default_factory=list)
    power_cuts: dict[str, int] = field(default_factory=dict)  # via cuts on the power path


def _export_columns(c: Cell, x: float) -> tuple[list[Stub], float]:
    """One Metal3 export column per pin net from x rightwards; returns them and the
    x after the last one's gap."""
    exports: list[Stub] = []
    for net in c.pins:
        w = max(net_width(net), 1.0)
        exports.append(Stub(net, "Metal3", x, snap(x + w), 0.0))
        x = snap(x + w + EXPORT_GAP)
    return exports, x


Strap = tuple[str, str, str, str]  # (left device, its terminal, right device, its terminal)
STRAP_CLEAR = 0.3  # a strap's Metal2 riser in the gap keeps this far from both footprints


def draw_straps(cv: Canvas, placed: list[Placed], straps: list[Strap]) -> None:
    """Join neighbouring devices' side ports on Metal2: each port's strip runs on
    into the gap between the two footprints, where a riser spans both strips.

    Nothing else is drawn in the gaps, and the riser keeps STRAP_CLEAR from both
    footprints, so the strap touches only the two ports."""
    at = {p.name: i for i, p in enumerate(placed)}
    for da, ta, db_, tb in straps:
        i, j = at[da], at[db_]
        if j != i + 1:
            raise LayoutError(f"strap {da}.{ta}-{db_}.{tb}: {db_} is not placed right after {da}")
        a, b = placed[i], placed[j]
        (ya0, ya1), (yb0, yb1) = a.ports[(ta, "R")], b.ports[(tb, "L")]
        rx0, rx1 = snap(a.x1 + STRAP_CLEAR), snap(b.x0 - STRAP_CLEAR)
        if rx1 - rx0 < 0.6:
            raise LayoutError(f"strap {da}-{db_}: gap too narrow for a riser")
        cv.box("Metal2", a.x1 - 0.01, ya0, rx1, ya1)
        cv.box("Metal2", rx0, yb0, b.x0 + 0.01, yb1)
        cv.box("Metal2", rx0, min(ya0, yb0), rx1, max(ya1, yb1))


def build_leaf(ly: db.Layout, c: Cell, cell_name: str | None = None,
               l_scale: dict[str, float] | None = None, order: list[str] | None = None,
               straps: list[Strap] | None = None, exports_left: bool = False) -> Leaf:
    """One leaf cell: devices in a row, every net joined on its own Metal4 track, and
    one Metal3 export stub per pin net from its track to the leaf's top edge.

    A power stage (an HBT, its ballast to gnd and its cascode: unit_cell,
    dummy_cell) is drawn by power.build_power_devices over a gnd bus along the
    leaf's bottom; its other terminals join the tracks as here.

    Joining pin nets inside the leaf (not only at the top) keeps the leaf a circuit of
    its own: one layout net per schematic pin, as a hierarchical LVS wants. The gnd
    export also runs down to the leaf's bottom edge (to the bus, or for the top cell's
    bus), right of every device.

    order: the devices' left-to-right order (default: the netlist's); straps: pairs
    of neighbours whose terminals are also joined directly on Metal2 (draw_straps),
    for the DC current paths that a trip up to the tracks and back would load;
    exports_left: the export columns at the leaf's left end instead (not for a
    power leaf), the end the block's pins and units are at.
    """
    if not c.devices or c.instances:
        raise LayoutError(f"{c.name}: a leaf needs devices and no instances")
    kc = ly.create_cell(cell_name or c.name)
    cv = Canvas(ly, kc)
    ro = roles(c)
    cuts: dict[str, int] = {}
    if ro is not None:
        placed, stubs, x, cuts = build_power_devices(cv, c, ro, l_scale)
        x = snap(x + DEV_GAP)
        bus_net, y_floor = ro.gnd, BUS_H - 0.1
    else:
        placed = []
        x = 0.0
        if exports_left:
            exports, x = _export_columns(c, 0.0)
            x = snap(x - EXPORT_GAP + DEV_GAP)
        devs = [c.device(n) for n in order] if order else list(c.devices)
        if sorted(d.name for d in devs) != sorted(d.name for d in c.devices):
            raise LayoutError(f"{c.name}: layout order {order} is not the cell's devices")
        want: dict[str, set] = {}
        for da, ta, db_, tb in straps or []:
            want.setdefault(da, set()).add((ta, "R"))
            want.setdefault(db_, set()).add((tb, "L"))
        for d in devs:
            p = draw_device(cv, d, x, (l_scale or {}).get(d.name, 1.0), frozenset(want.get(d.name, ())))
            placed.append(p)
            x = p.x1 + DEV_GAP
        draw_straps(cv, placed, straps or [])
        stubs = [s for p in placed for s in p.stubs]
        bus_net, y_floor = None, 0.0
    used = {s.net for s in stubs} | ({bus_net} if bus_net else set())
    missing = [p for p in c.pins if p not in used]
    if missing:
        raise LayoutError(f"{c.name}: pins with no device terminal: {missing}")
    if exports_left and ro is None:
        width = max(p.x1 for p in placed)
    else:
        # export columns right of the devices, one per pin net, clear of every strap
        exports, x = _export_columns(c, x)
        width = x - EXPORT_GAP
    y_dev = max(p.y1 for p in placed)
    # a net reached by the bus alone needs no track: its export rises from the bus
    routed = [e for e in exports if not (e.net == bus_net and all(s.net != e.net for s in stubs))]
    tracks = plan_tracks(stubs + routed, y_dev + BANK_GAP)
    draw_tracks(cv, tracks)
    for s in stubs:
        connect_stub(cv, s, tracks[s.net])
    top = bank_top(tracks, y_dev) + BANK_GAP
    taps: list[tuple[str, float, float]] = []
    # gnd terminals on Metal3 also drop straight down to the bus / the leaf's bottom
    # edge: a device's columns never share x, so nothing of its own is in the way
    gnd = bus_net or "gnd"
    for s in stubs:
        if s.net == gnd and s.layer == "Metal3" and s.y0 > y_floor:
            cv.box("Metal3", s.x0, y_floor, s.x1, s.y0 + 0.01)
            if bus_net is None:
                taps.append(("Metal3", s.x0, s.x1))
    for e in exports:
        t = tracks.get(e.net)
        if t is not None:
            cv.box("Metal3", e.x0, t.y0, e.x1, top)
            via_array(cv, "Via3", e.x0, t.y0, e.x1, t.y1)
        if e.net == gnd:
            # down to the bus / the leaf's bottom edge (crosses tracks on Metal3 only)
            cv.box("Metal3", e.x0, y_floor, e.x1, t.y0 if t is not None else top)
            if bus_net is None:
                taps.append(("Metal3", e.x0, e.x1))
    if bus_net is None:
        taps += [(layer, a, b) for p in placed for (layer, a, b) in p.ground_taps]
    if bus_net is not None:
        bus_stack(cv, 0.0, 0.0, width, BUS_H, vy1=BUS_H - 0.25)
        taps += [(m, 0.0, width) for m in METALS[: METALS.index(BUS_TOP) + 1]]
    return Leaf(kc, width, top, [Stub(e.net, e.layer, e.x0, e.x1, top) for e in exports], tracks,
                taps, cuts)


def layout_unit_cell(ly: db.Layout, c: Cell, cell_name: str | None = None,
                     l_scale: dict[str, float] | None = None) -> Leaf:
    """unit_cell: Q1 (npn), RE (ballast), M1 (cascode); out, vcas, base and gnd
    exported at the cell's right end."""
    return build_leaf(ly, c, cell_name, l_scale)


def layout_dummy_cell(ly: db.Layout, c: Cell, cell_name: str | None = None,
                      l_scale: dict[str, float] | None = None) -> Leaf:
    """dummy_cell: the unit's devices drawn alike, every terminal carried to gnd."""
    return build_leaf(ly, c, cell_name, l_scale)


def bias_plan(c: Cell) -> tuple[list[str], list[Strap]]:
    """Device order and Metal2 straps of the bias cell.

    Its DC current paths: vbias -> RF -> R1 -> T1 -> T3 -> gnd (about 0.4 mA) and
    vcc -> T2 -> R3 -> RB -> gnd (95 uA per unit). A metal ohm in T2's emitter
    path adds to R3 (tens of ohms at N = 1, a few at N = 16) and one between T1
    and T3 lifts the clamp, so these devices sit in a row, each joined to the next on
    Metal2 (RF to R1 to T1's collector, T1's emitter to T3's collector, T2's
    emitters to R3, R3 to RB). The exports are at the cell's left end (toward
    the block's pins and the units), then the RF input's R4 and C2 (the rfin and
    base path), then the chain from the vbias feed (RF) on. The units' base line
    leaves from R3's base head, which RB's current does not cross. The rest sits
    at the right end: C1 (across R3) first, then CF and the lying R2.
    """
    t2 = [d.name for d in c.devices if d.kind == "npn13G2" and d.term("e") == "e2"]
    chain = ["RF", "R1", "QT1", "QT3", *t2[::-1], "R3", "RB"]
    links = [("RF", "R1", "vf"), ("R1", "QT1", "va"), ("QT1", "QT3", "t1e"), ("QT3", t2[-1], None),
             *[(p, q, "e2") for p, q in zip(t2[::-1], t2[::-1][1:])], (t2[0], "R3", "e2"), ("R3", "RB", "base")]

    def on(dev: str, net: str) -> str:
        d = c.device(dev)
        ts = [t for t in (("c", "e") if d.kind == "npn13G2" else ("a", "b")) if d.term(t) == net]
        if not ts:
            raise LayoutError(f"{c.name}: {dev} has no strapped terminal on {net}")
        return ts[0]

    straps: list[Strap] = [(a, on(a, n), b, on(b, n)) for a, b, n in links if n]
    rf = [d.name for d in c.devices if d.name not in chain and "rfin" in d.nets]
    rest = [d.name for d in c.devices if d.name not in chain + rf]
    rest.sort(key=lambda n: not {"e2", "base"} & set(c.device(n).nets))  # C1 beside R3
    return rf + chain + rest, straps


def layout_bias_cell(ly: db.Layout, c: Cell, cell_name: str | None = None,
                     l_scale: dict[str, float] | None = None) -> Leaf:
    """bias_cell: T1/T2/T3, the rppd network and the three MIMs; rfin, base,
    vbias, vcc and gnd exported at the cell's left end (order and straps: bias_plan)."""
    order, straps = bias_plan(c)
    return build_leaf(ly, c, cell_name, l_scale, order, straps, exports_left=True)


LEAF_LAYOUTS = {"unit_cell": layout_unit_cell, "dummy_cell": layout_dummy_cell, "bias_cell": layout_bias_cell}


def top_track_widths(n_units: int) -> dict[str, float]:
    """Top track widths (um): gnd and rfout carry ~1.5 mA per unit, so they grow with N;
    the base line carries the RF input from the bias cell's C2 to every unit; vbias
    feeds the bias clamp (0.4 mA through ~2 kohm: every 20 ohm is 1 % of it)."""
    return {"gnd": 2.0 + 1.0 * n_units, "rfout": 1.5 + 1.0 * n_units, "base": 2.0, "vbias": 3.0}


def _label(cv: Canvas, name: str, x0: float, y0: float, x1: float, y1: float) -> None:
    """Pin shape + text on Metal4's pin datatype (Magic port) and text datatype (KLayout LVS)."""
    cv.box("Metal4", x0, y0, x1, y1, dt=PIN_DT)
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    cv.text("Metal4", name, cx, cy, PIN_DT)
    cv.text("Metal4", name, cx, cy, TEXT_DT)


TOP_BUS_GAP = 0.3  # the top cell's gnd bus stops this far below the leaves (y = 0)


def draw_ground(cv: Canvas, g: Track, placed: list[tuple[Leaf, float]],
                ring: tuple[float, float, float, float], bx0: float) -> tuple[float, float]:
    """The block's gnd: a Metal1..Metal4 bus over the guard ring's lower side and the
    margin above it (its Metal1 is the ring's), joined to every leaf's gnd taps at
    the leaves' bottom edge, and a Metal1..Metal4 strap up the ring's left side and
    its margin to the gnd track.

    Via1 stays off the ring itself (its contacts); Via2/Via3 fill the bus. Returns
    the bus's y span above the ring (for the gnd pin, which sits on the bus).
    """
    ox0, oy0, ox1, oy1 = ring
    ix0, iy0, ix1 = ox0 + RING_W, oy0 + RING_W, ox1 - RING_W
    ytop_bus = -TOP_BUS_GAP
    metals = METALS[: METALS.index(BUS_TOP) + 1]
    sx1 = bx0 - TOP_BUS_GAP  # the strap's right edge, clear of the leaves and the pins
    for m in metals:
        cv.box(m, ox0, oy0, ox1, ytop_bus)       # bus
        cv.box(m, ox0, oy0, sx1, g.y1)           # left strap up to the gnd track
    via_array(cv, "Via1", ix0, iy0, ix1, ytop_bus)
    via_array(cv, "Via1", ix0, ytop_bus + 0.3, sx1, g.y1)
    for v in ("Via2", "Via3"):
        via_array(cv, v, ox0, oy0, ox1, ytop_bus)
        via_array(cv, v, ox0, ytop_bus + 0.3, sx1, g.y1)
    for leaf, x in placed:
        for layer, a, b in leaf.ground_taps:
            cv.box(layer, x + a, ytop_bus - 0.1, x + b, 0.1)
    return iy0, ytop_bus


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
    placed: list[tuple[Leaf, float]] = []
    x = 0.0
    for inst in top.instances:
        key, scale = inst.cell.name, None
        if fault == "missize" and inst.cell.name == "unit_cell":
            # planted: the unit's ballast drawn at twice its length (in the one
            # unit_cell every unit instance shares, so the hierarchy stays the
            # schematic's and LVS reports a size difference, not a new cell)
            scale = {"RE": 2.0}
        if fault == "missize_5nm" and inst.cell.name == "unit_cell":
            # planted: the same ballast one grid step (5 nm) longer; um() rounds the
            # scaled length to 1 nm, so the PCell gets exactly l + 5 nm
            l_re = inst.cell.device("RE").params["l"]
            scale = {"RE": (l_re + MISSIZE_STEP) / l_re}
        if key not in leaves:
            if inst.cell.name not in LEAF_LAYOUTS:
                raise LayoutError(f"{top.name}/{inst.name}: no layout for cell {inst.cell.name}")
            leaves[key] = LEAF_LAYOUTS[inst.cell.name](ly, inst.cell, key, scale)
        leaf = leaves[key]
        cv.place(leaf.cell, x, 0.0)
        placed.append((leaf, x))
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
    # gnd runs on to the ring's left side, where the gnd strap joins it to the bus
    tracks["gnd"].x0 = min(0.0, x_pin) - RING_MARGIN - RING_W  # the ring's outer left edge
    draw_tracks(cv, tracks)
    for inst_name, s in stubs:
        y_from = s.y0 - 0.3  # overlap the leaf's stub end
        if fault == "open" and inst_name == units[0].name and s.net == "base":
            y_from = s.y0 + 1.0  # planted: the first unit's base feed cut below its track
        connect_stub(cv, s, tracks[s.net], y_from)
    if fault == "spacing":
        # planted: vcas track widened up to SPACING_FAULT_GAP from the next track
        # above it (one grid step under M4.e), over their common run
        t = tracks["vcas"]
        nxt = min((u for u in tracks.values() if u.y0 >= t.y1), key=lambda u: u.y0)
        x0, x1 = max(t.x0, nxt.x0), min(t.x1, nxt.x1)
        if x1 - x0 <= 1.0 or nxt.y0 - t.y1 <= SPACING_FAULT_GAP:
            raise LayoutError(f"spacing fault: no room beside {nxt.net} ({x1 - x0:.2f} um run)")
        cv.box("Metal4", t.x0, t.y1, t.x1, snap(nxt.y0 - SPACING_FAULT_GAP))
    if fault == "short":
        # planted: rfout and vcas bridged beside the pins
        a, b = tracks["rfout"], tracks["vcas"]
        cv.box("Metal4", x_pin + PIN_LEN + 0.2, a.y0, x_pin + PIN_LEN + 1.0, b.y1)

    ytop = bank_top(tracks, y_base)
    bx0 = min(0.0, x_pin)
    if fault != "noguard":
        draw_guard_ring(cv, bx0, 0.0, block_right, ytop)
    # the gnd bus lies over the ring's lower side (planted 'noguard': the ring alone goes)
    by0, by1 = draw_ground(cv, tracks["gnd"], placed, ring_box(bx0, 0.0, block_right, ytop), bx0)
    for p in top.pins:
        t = tracks[p]
        if p == "gnd":
            # on the gnd bus under the middle of the units: the array's current
            # returns there without crossing the block
            us = [(x, lf) for lf, x in placed if lf.cell.name == "unit_cell"]
            cx = snap((us[0][0] + us[-1][0] + us[-1][1].width) / 2)
            _label(cv, p, cx - PIN_LEN / 2, by0, cx + PIN_LEN / 2, by1)
        else:
            _label(cv, p, x_pin, t.y0, x_pin + PIN_LEN, t.y1)
    return ly
