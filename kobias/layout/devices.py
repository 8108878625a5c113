"""Device placement: one SG13_dev PCell per netlist Device, plus the wiring it needs.

Every device is drawn at a given left edge x (its footprint's bottom at y = 0) and
brings each terminal up to a vertical *stub*: a strip on Metal3 (or Metal5 /
TopMetal1 for MIM plates) that starts inside the device and that the router
extends upward to the net's horizontal Metal4 track. Stubs of one device never
share x, so straps cannot short; devices are placed side by side, so stubs of
different devices cannot either.

Sizes come from the Device's params (metres) and are handed to the PCells as
the kit's strings; nothing is typed again here.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from ..interface import GROUND
from ..netlist import NPN_LE, NPN_WE, Device, um
from .geom import GRID, MIN_PAD_AREA, cont_row, snap, stack, via_array
from .kit import METAL_GAP, TM1_MIN, Canvas, LayoutError, pcell

# Width (um) of stubs and tracks by net: the unit's collector/output path carries
# ~1.5 mA per unit and vss more; everything else is bias or control.
HIGH_CURRENT = {GROUND, "out", "col", "emit", "rfout",
                # the bias cell's DC feed and follower: vbias -> RF -> vf -> R1 (0.4 mA),
                # vcc -> T2 -> e2 (95 uA per unit); the base line (the RF input to the
                # units' bases, and their base current)
                "vbias", "vf", "vcc", "e2", "base"}
# rfin carries no DC current, and the input is high-impedance (Zin 568-j900 ohm at N=1,
# 218-j189 ohm at N=8, schematic, typ): its metal is drawn narrow (net_width), since
# every fF of wiring on it detunes the schematic's match (pex_gain_delta_db), while a
# few ohms in series with hundreds cost nothing.
GND = GROUND  # the ground net: its terminals also drop to the block's vss bus


MAX_STUB = 6.0  # um: no strap reaches the 10 um of the wide-metal rules (Mn.f)


def net_width(net: str) -> float:
    return 1.5 if net in HIGH_CURRENT else 0.6


@dataclass
class Stub:
    """A vertical strip of `layer` at x0..x1 from y0 up, to be extended to net's track."""
    net: str
    layer: str  # Metal3, Metal5 or TopMetal1
    x0: float
    x1: float
    y0: float

    def moved(self, dx: float, dy: float) -> "Stub":
        return Stub(self.net, self.layer, self.x0 + dx, self.x1 + dx, self.y0 + dy)


@dataclass
class Placed:
    name: str
    x0: float
    y0: float
    x1: float
    y1: float
    stubs: list[Stub] = field(default_factory=list)
    # vss metal reaching the footprint's bottom edge (y = 0): (layer, x0, x1)
    ground_taps: list[tuple[str, float, float]] = field(default_factory=list)
    # side ports: (terminal, 'L' or 'R') -> (y0, y1) of a Metal2 strip of that
    # terminal reaching the footprint's left (x0) or right (x1) edge, for a strap
    # to the neighbouring device (cells.draw_straps)
    ports: dict[tuple[str, str], tuple[float, float]] = field(default_factory=dict)


PLATE = 1.6  # um: a strapped rppd head's Metal1/Metal2 plate reaches this far out of the head


def _boxes(cell: db.Cell, layer: int, dt: int = 0) -> list[db.DBox]:
    ly = cell.layout()
    idx = ly.find_layer(layer, dt)
    if idx is None:
        return []
    return [s.dbbox() for s in cell.each_shape(idx) if not s.is_text()]


def _columns(x0: float, x1: float, shares: list[float], caps: list[float | None]) -> list[tuple[float, float]]:
    """Split x0..x1 into side-by-side columns (gap >= METAL_GAP) by share, each capped.

    A capped column gives its excess to the columns still below their caps; slack
    nobody can take widens the gaps. Columns are snapped to the 5 nm grid; raises if
    any column would be narrower than one via stack (0.30 um).
    """
    n = len(shares)
    avail = (x1 - x0) - METAL_GAP * (n - 1)
    widths = [0.0] * n
    open_ = list(range(n))
    budget = avail
    while open_:
        tot = sum(shares[i] for i in open_)
        over = [i for i in open_ if caps[i] is not None and budget * shares[i] / tot > caps[i]]
        if not over:
            for i in open_:
                widths[i] = budget * shares[i] / tot
            break
        for i in over:
            widths[i] = caps[i]
            budget -= caps[i]
            open_.remove(i)
    if min(widths) < 0.30:
        raise LayoutError(f"device too narrow for {n} terminal columns ({x1 - x0:.2f} um)")
    gap = METAL_GAP + (avail - sum(widths)) / max(1, n - 1)
    out, x = [], x0
    for w in widths:
        out.append((snap(x), snap(x + w)))
        x += w + gap
    return out


# ------------------------------------------------------------------ npn13G2
def _bar_ey(bar: db.DBox, name: str) -> float:
    """Via enclosure across a thin Metal1 bar (the npn's bars are 0.24 um high):
    0.025 still meets V1.c 0.01 / Vn.c 0.005, and 0.05 along the bar meets Vx.c1."""
    ey = min(0.05, snap((bar.height() - 0.19) / 2 - 0.0024))
    if ey < 0.01:
        raise LayoutError(f"{name}: npn bar {bar.height():.3f} um cannot hold Via1")
    return ey


def npn_pcell(ly: db.Layout, dev: Device) -> db.Cell:
    return pcell(ly, "npn13G2", Nx=int(dev.params["nx"]), le=um(NPN_LE), we=um(NPN_WE))


def npn_parts(ly: db.Layout, pc: db.Cell):
    """(bbox, base bar, collector bar, emitter Metal2, Activ ring box, ring hole box)
    of an npn13G2 PCell variant: base bar at the bottom, collector bar at the top."""
    bb = pc.dbbox()
    m1 = sorted(_boxes(pc, 8, 0), key=lambda b: b.center().y)
    bbar, cbar = m1[0], m1[-1]
    ebox = _boxes(pc, 10, 0)[0]  # Metal2 joining the emitters
    ring = max(_boxes(pc, 1, 0), key=lambda b: b.area())
    act = db.Region(pc.begin_shapes_rec(ly.layer(1, 0))).merged()
    holes = [p for p in act.each() if p.holes() > 0]
    if not holes:
        raise LayoutError("npn13G2 PCell has no Activ ring (kit changed?)")
    hole = db.Polygon(list(holes[0].each_point_hole(0))).to_dtype(ly.dbu).bbox()
    return bb, bbar, cbar, ebox, ring, hole


def draw_npn_ring_tie(c: Canvas, ring: db.DBox, hole: db.DBox) -> None:
    """Cont + Metal1 on all four sides of the PCell's own Activ+pSD ring: the
    substrate tie (the ring itself is part of the deck's HBT recognition)."""
    ol, ob, orr, ot = ring.left, ring.bottom, ring.right, ring.top
    il, ib, ir, it = hole.left, hole.bottom, hole.right, hole.top
    for (a, b_, cc, d) in ((ol, ob, il, ot), (ir, ob, orr, ot)):
        c.box("Metal1", a, b_, cc, d)
        cont_row(c, a, b_ + 0.1, cc, d - 0.1)
    for (a, b_, cc, d) in ((il, ob, ir, ib), (il, it, ir, ot)):
        c.box("Metal1", a, b_, cc, d)
        cont_row(c, a + 0.3, b_, cc - 0.3, d)


def draw_npn(cv: Canvas, dev: Device, x: float, ports: frozenset = frozenset()) -> Placed:
    """npn13G2 PCell; its own Activ+pSD ring is contacted and becomes the sub terminal.

    Terminal columns over the emitter span, left to right: base, emitter, collector.
    Base and collector bars are on Metal1 (bottom and top of the device), the
    emitters are joined by the PCell on Metal2. The collector bar's Metal1 is
    widened into a plate up to the ring, with a Metal2 plate over it (Via1 array),
    and the ring's tie to its stub sits at the ring's lower left corner, so that
    Metal2 side ports ('e' at the emitter bar's height, 'c' at the plate's) can
    cross the ring on either side.
    """
    pc = npn_pcell(cv.layout, dev)
    bb, bbar, cbar, ebox, ring, hole = npn_parts(cv.layout, pc)
    dx, dy = x - bb.left, -bb.bottom
    c = cv.moved(dx, dy)
    c.place(pc)
    draw_npn_ring_tie(c, ring, hole)
    ol, ob, ot, il = ring.left, ring.bottom, ring.top, hole.left
    ir, it = hole.right, hole.top

    (bx0, bx1), (ex0, ex1), (cx0, cx1) = _columns(ebox.left, ebox.right, [1, 1.5, 1.5], [0.9, MAX_STUB, MAX_STUB])
    b_net, c_net, e_net, s_net = dev.term("b"), dev.term("c"), dev.term("e"), dev.term("sub")
    stack(c, "Metal1", "Metal3", bx0, bbar.bottom, bx1, bbar.top, ey=_bar_ey(bbar, dev.name))
    stack(c, "Metal2", "Metal3", ex0, ebox.bottom, ex1, ebox.top)
    # collector plate (as the power stage's, kobias.layout.power): Metal1 up to the
    # ring (M1 space 0.22 to the ring's Metal1), Metal2 over it, Via1 array; the
    # collector column rises from it on Metal3 (Via2 array)
    cpx0, cpx1 = snap(il + 0.22), snap(ir - 0.22)
    cpy0, cpy1 = cbar.bottom, snap(it - 0.22)
    c.box("Metal1", cpx0, cpy0, cpx1, cpy1)
    c.box("Metal2", cpx0, cpy0, cpx1, cpy1)
    via_array(c, "Via1", cpx0, cpy0, cpx1, cpy1)
    c.box("Metal3", cx0, cpy0, cx1, cpy1)
    via_array(c, "Via2", cx0, cpy0, cx1, cpy1)
    # ring tie at the ring's lower left, below the emitter bar's side ports
    sy0 = snap(ob + 0.1)
    stack(c, "Metal1", "Metal3", ol, sy0, il, sy0 + 1.0)
    stubs = [
        Stub(b_net, "Metal3", bx0, bx1, bbar.bottom),
        Stub(e_net, "Metal3", ex0, ex1, ebox.bottom),
        Stub(c_net, "Metal3", cx0, cx1, cpy0),
        Stub(s_net, "Metal3", ol, il, sy0),
    ]
    side = {"e": (ebox.bottom, ebox.top, ebox.left, ebox.right), "c": (cpy0, cpy1, cpx0, cpx1)}
    out_ports: dict[tuple[str, str], tuple[float, float]] = {}
    for term, sd in sorted(ports):
        if term not in side:
            raise LayoutError(f"{dev.name}: npn13G2 has no side port for terminal {term!r}")
        y0, y1, a, b = side[term]
        if sd == "L":
            c.box("Metal2", bb.left, y0, a + 0.1, y1)
        else:
            c.box("Metal2", b - 0.1, y0, bb.right, y1)
        out_ports[(term, sd)] = (y0 + dy, y1 + dy)
    taps = []
    if e_net == GND:
        # a grounded emitter also drops on Metal2, straight down its column past the
        # base bar and the ring to the footprint's bottom (the block's vss bus)
        # clear of the base bar's Metal2 pad, which the stack grows to the minimum area
        h = bbar.height()
        grow = max(0.0, snap((MIN_PAD_AREA / h - (bx1 - bx0)) / 2 + GRID))
        dx0 = max(ex0, snap(bx1 + grow + METAL_GAP))
        if ex1 - dx0 >= 0.2:  # M2.a
            c.box("Metal2", dx0, bb.bottom, ex1, ebox.bottom + 0.1)
            taps.append(("Metal2", dx0 + dx, ex1 + dx))
    return Placed(dev.name, x, 0.0, x + bb.width(), bb.height(), [s.moved(dx, dy) for s in stubs], taps,
                  out_ports)


# ------------------------------------------------------------------ rppd
def draw_rppd(cv: Canvas, dev: Device, x: float, ports: frozenset = frozenset(), flip: bool = False) -> Placed:
    """rppd PCell (body along y). Terminal a = bottom head, b = top head (flip: the
    other way round, the body is symmetric); sub = substrate.

    The top head rises in place; the bottom head jogs right on Metal2 to a column
    beside the body so its stub does not run into the top head's.
    A head with a side port asked for (ports: (terminal, 'L' or 'R')), or on a
    HIGH_CURRENT net other than vss, gets a plate:
    its Metal1 and Metal2 run PLATE um on away from the body (Via1 array over all),
    so the head's current spreads with little metal R, and the port is that plate's
    Metal2 carried to the footprint's edge (the bottom head's jog already reaches
    the right edge).
    """
    ly = cv.layout
    w, l = dev.params["w"], dev.params["l"]
    if l * 1e6 > LONG_RPPD and not ports:
        return draw_rppd_lying(cv, dev, x)
    pc = pcell(ly, "rppd", w=um(w), l=um(l))
    bb = pc.dbbox()
    heads = sorted(_boxes(pc, 8, 0), key=lambda b: b.center().y)
    bot, top = heads[0], heads[-1]
    if flip and ports:
        raise LayoutError(f"{dev.name}: a flipped rppd has no side ports")
    ta, tb = ("b", "a") if flip else ("a", "b")  # the bottom head's terminal, the top's
    a_net, b_net = dev.term(ta), dev.term(tb)
    # heads with a side port, and heads on a DC current path (HIGH_CURRENT but vss)
    plated = {t for t, _ in ports} | {t for t in ("a", "b") if dev.term(t) in HIGH_CURRENT - {GND}}
    bad = plated - {"a", "b"}
    if bad:
        raise LayoutError(f"{dev.name}: rppd has no side port for {sorted(bad)}")
    # head boxes, with their plates
    by0 = snap(bot.bottom - PLATE) if ta in plated else bot.bottom
    ty1 = snap(top.top + PLATE) if tb in plated else top.top
    fb, ft = min(bb.bottom, by0), max(bb.top, ty1)
    cw = net_width(a_net)
    col0 = snap(bb.right + METAL_GAP)
    col1 = snap(col0 + cw)
    dx, dy = x - bb.left, -fb
    c = cv.moved(dx, dy)
    c.place(pc)
    # bottom head: Via1 in the head (and its plate), Metal2 jog to the column, Via2 up to Metal3
    if ta in plated:
        c.box("Metal1", bot.left, by0, bot.right, bot.top)
    via_array(c, "Via1", bot.left, by0, bot.right, bot.top, 0.05, 0.05)
    c.box("Metal2", bot.left, by0, col1, bot.top)
    via_array(c, "Via2", col0, by0, col1, bot.top, 0.05, 0.05)
    c.box("Metal3", col0, by0, col1, bot.top)
    # top head (and its plate): stack in place
    stack(c, "Metal1", "Metal3", top.left, top.bottom, top.right, ty1)
    # the top head's strap keeps below 10 um width (wide-metal space M3.f 0.6 um)
    tx0, tx1 = top.left, top.right
    if tx1 - tx0 > MAX_STUB:
        cx = top.center().x
        tx0, tx1 = snap(cx - MAX_STUB / 2), snap(cx + MAX_STUB / 2)
    stubs = [Stub(a_net, "Metal3", col0, col1, by0), Stub(b_net, "Metal3", tx0, tx1, top.bottom)]
    out_ports: dict[tuple[str, str], tuple[float, float]] = {}
    for term, sd in sorted(ports):
        y0, y1, hd = (by0, bot.top, bot) if term == "a" else (top.bottom, ty1, top)
        if sd == "L":
            c.box("Metal2", bb.left, y0, hd.left + 0.1, y1)
        elif term == "b":
            c.box("Metal2", hd.right - 0.1, y0, col1, y1)
        out_ports[(term, sd)] = (y0 + dy, y1 + dy)
    return Placed(dev.name, x, 0.0, x + (col1 - bb.left), ft - fb, [s.moved(dx, dy) for s in stubs],
                  ports=out_ports)


LONG_RPPD = 30.0  # um: a longer rppd lies along x (draw_rppd_lying)


def draw_rppd_lying(cv: Canvas, dev: Device, x: float) -> Placed:
    """rppd PCell turned a quarter (body along x, head a left, head b right), each
    head stacked up to Metal3 in place as its stub.

    A long resistor standing up (R2 of the bias cell: 97 um) would set its leaf's
    height, and with it the height every leaf's exports climb to the top tracks."""
    w, l = dev.params["w"], dev.params["l"]
    pc = pcell(cv.layout, "rppd", w=um(w), l=um(l))
    rot = 3  # clockwise: the PCell's bottom head (a) comes to the left
    t = db.DTrans(rot, False, 0, 0)
    bb = pc.dbbox().transformed(t)
    heads = sorted(_boxes(pc, 8, 0), key=lambda b: b.center().y)
    a_head, b_head = heads[0].transformed(t), heads[-1].transformed(t)
    if not a_head.center().x < b_head.center().x:
        raise LayoutError(f"{dev.name}: turned rppd heads not left to right")
    dx, dy = x - bb.left, -bb.bottom
    c = cv.moved(dx, dy)
    c.place(pc, rot=rot)
    stubs = []
    for term, hd in (("a", a_head), ("b", b_head)):
        stack(c, "Metal1", "Metal3", hd.left, hd.bottom, hd.right, hd.top)
        stubs.append(Stub(dev.term(term), "Metal3", hd.left, hd.right, hd.bottom))
    return Placed(dev.name, x, 0.0, x + bb.width(), bb.height(), [s.moved(dx, dy) for s in stubs])


# ------------------------------------------------------------------ sg13_hv_nmos
TAP_W, TAP_GAP = 0.5, 1.1  # substrate tap beside the cascode (LU.b) and its gap to the Activ


POLY_BAR = (-0.62, -0.14)  # gate bar: 0.14 from Activ (Gat.d 0.07), holds Cont with 0.07 (Cnt.d)
M1_GATE = (-0.56, -0.22)   # its Metal1, 0.22 below the strips (M1.b/M1.e)


@dataclass
class NmosGeom:
    """An nmosHV PCell variant and where its parts are, in the PCell's frame."""
    pc: db.Cell
    bb: db.DBox
    strips: list[db.DBox]  # S/D Metal1 strips, left to right: even = drain, odd = source
    gates: list[db.DBox]
    actv: db.DBox
    s_bar: tuple[float, float]  # y range of the source Metal2 bar
    d_bar: tuple[float, float]
    tap: tuple[float, float]  # x range of the substrate tap left of the Activ

    @property
    def height(self) -> float:
        return self.actv.height()


def nmos_geometry(ly: db.Layout, dev: Device) -> NmosGeom:
    ng = int(dev.params["ng"])
    pc = pcell(ly, "nmosHV", w=um(dev.params["w"]), l=um(dev.params["l"]), ng=ng)
    strips = sorted(_boxes(pc, 8, 0), key=lambda b: b.left)
    gates = sorted(_boxes(pc, 5, 0), key=lambda b: b.left)
    actv = max(_boxes(pc, 1, 0), key=lambda b: b.area())
    if len(strips) != ng + 1 or len(gates) != ng:
        raise LayoutError(f"{dev.name}: nmosHV PCell gave {len(strips)} strips, {len(gates)} gates for ng={ng}")
    H = actv.height()
    if H < 1.4:
        raise LayoutError(f"{dev.name}: finger width {H:.2f} um too small for two Metal2 bars (>= 1.4 um)")
    return NmosGeom(pc, pc.dbbox(), strips, gates, actv, (0.1, snap(H / 2 - 0.2)), (snap(H / 2 + 0.2), H - 0.1),
                    (actv.left - TAP_GAP - TAP_W, actv.left - TAP_GAP))


def draw_nmos_fingers(c: Canvas, g: NmosGeom) -> None:
    """Place the PCell; join drains and sources on two Metal2 bars and every gate on a
    contacted poly bar below the fingers (the PCell ties neither)."""
    c.place(g.pc)
    for k, st in enumerate(g.strips):
        y0, y1 = g.d_bar if k % 2 == 0 else g.s_bar
        cx = st.center().x
        c.box("Metal1", cx - 0.105, y0, cx + 0.105, y1)
        via_array(c, "Via1", cx - 0.105, y0, cx + 0.105, y1, 0.01, 0.05)
    c.box("Metal2", g.actv.left, g.s_bar[0], g.actv.right, g.s_bar[1])
    c.box("Metal2", g.actv.left, g.d_bar[0], g.actv.right, g.d_bar[1])
    gx0, gx1 = g.gates[0].left, g.gates[-1].right
    c.box("GatPoly", gx0, POLY_BAR[0], gx1, POLY_BAR[1])
    cont_row(c, gx0, POLY_BAR[0], gx1, POLY_BAR[1])


def draw_nmos_tap(c: Canvas, g: NmosGeom, m1_bottom: float = 0.0) -> None:
    """Contacted p+ substrate tap beside the fingers (LU.b); its Metal1 from m1_bottom."""
    t0, t1 = g.tap
    c.box("Activ", t0, 0, t1, g.height)
    c.box("pSD", t0 - 0.1, -0.1, t1 + 0.1, g.height + 0.1)
    c.box("Metal1", t0, m1_bottom, t1, g.height)
    cont_row(c, t0, 0, t1, g.height)


def draw_nmos(cv: Canvas, dev: Device, x: float) -> Placed:
    """nmosHV PCell with its fingers wired: S/D strips on two Metal2 bars, gates on a
    contacted poly bar below the fingers, and a contacted p+ tap to the left (bulk).

    Even strips (0, 2, ...) are the drain d, odd strips the source s.
    """
    g = nmos_geometry(cv.layout, dev)
    bb, actv, H, s_bar, d_bar, tap = g.bb, g.actv, g.height, g.s_bar, g.d_bar, g.tap
    gx0, gx1 = g.gates[0].left, g.gates[-1].right
    fp_left = tap[0] - 0.1
    fp_bottom = min(bb.bottom, POLY_BAR[0])
    dx, dy = x - fp_left, -fp_bottom
    c = cv.moved(dx, dy)
    draw_nmos_fingers(c, g)
    c.box("Metal1", gx0, M1_GATE[0], gx1, M1_GATE[1])
    draw_nmos_tap(c, g)

    (dx0, dx1), (sx0, sx1), (gcx0, gcx1) = _columns(actv.left, actv.right, [1, 1, 0.15], [MAX_STUB, MAX_STUB, 0.6])
    via_array(c, "Via2", dx0, d_bar[0], dx1, d_bar[1]); c.box("Metal3", dx0, d_bar[0], dx1, d_bar[1])
    via_array(c, "Via2", sx0, s_bar[0], sx1, s_bar[1]); c.box("Metal3", sx0, s_bar[0], sx1, s_bar[1])
    stack(c, "Metal1", "Metal3", gcx0, M1_GATE[0], gcx1, M1_GATE[1])
    stack(c, "Metal1", "Metal3", tap[0], H / 2 - 0.5, tap[1], H / 2 + 0.5)
    stubs = [
        Stub(dev.term("d"), "Metal3", dx0, dx1, d_bar[0]),
        Stub(dev.term("s"), "Metal3", sx0, sx1, s_bar[0]),
        Stub(dev.term("g"), "Metal3", gcx0, gcx1, M1_GATE[0]),
        Stub(dev.term("b"), "Metal3", tap[0], tap[1], H / 2 - 0.5),
    ]
    return Placed(dev.name, x, 0.0, x + (bb.right - fp_left), bb.top - fp_bottom, [s.moved(dx, dy) for s in stubs])


# ------------------------------------------------------------------ cap_cmim
# The top plate's stub: a TopMetal1 strip this wide (TM1.a 1.64; two TopVia1 columns fit
# at the track: 0.42 + 0.84 pitch + 2 x 0.42 enclosure) at the plate's edge on the side
# the leaf's exports are. Over the plate's full width it crossed the leaf's track bank
# as a plate of its own (C2 at N=1: 16 x 31 um of rfin over the leaf's tracks).
CMIM_STUB_W = 2.5
MINUS_GAP = 0.6  # the minus strip (Metal5) to the plus stub's Metal5 island at its track (M5.b 0.21)


def draw_cmim(cv: Canvas, dev: Device, x: float, side: str = "R") -> Placed:
    """cmim PCell. plus = top plate (TopMetal1): a CMIM_STUB_W strip up from the plate's
    `side` edge ('L' or 'R'); minus = bottom plate (Metal5): a strip up from the plate
    beside it, MINUS_GAP further in, so both leave the plate where the leaf's exports
    are (a plate too narrow for both has an ear on its left that carries the minus
    stub; along the plate's whole side, that ear was 45 um of the base net at N=8)."""
    ly = cv.layout
    w, l = dev.params["w"], dev.params["l"]
    if w * 1e6 < TM1_MIN + 0.1 or l * 1e6 < 2.0:
        raise LayoutError(f"{dev.name}: cmim {w*1e6:.2f}x{l*1e6:.2f} um too small to wire here")
    if side not in ("L", "R"):
        raise LayoutError(f"{dev.name}: top plate stub side {side!r} is not 'L' or 'R'")
    pc = pcell(ly, "cmim", w=um(w), l=um(l))
    bb = pc.dbbox()
    tm1 = _boxes(pc, 126, 0)[0]
    m5 = _boxes(pc, 67, 0)[0]
    p_net, m_net = dev.term("plus"), dev.term("minus")
    ew = net_width(m_net)
    sw = min(CMIM_STUB_W, tm1.width())
    sx0 = tm1.left if side == "L" else snap(tm1.right - sw)
    # the minus strip beside the plus stub, on the plate's inner side
    inner = tm1.width() >= sw + MINUS_GAP + ew + 0.5
    if inner:
        mx0 = snap(sx0 + sw + MINUS_GAP) if side == "L" else snap(sx0 - MINUS_GAP - ew)
        minus = Stub(m_net, "Metal5", mx0, snap(mx0 + ew), m5.top - 0.5)
        fp_left = min(bb.left, m5.left)
    else:
        ear = (snap(m5.left - 0.04 - ew), m5.left)
        minus = Stub(m_net, "Metal5", ear[0], ear[1], m5.bottom)
        fp_left = ear[0]
    dx, dy = x - fp_left, -bb.bottom
    c = cv.moved(dx, dy)
    c.place(pc)
    if not inner:
        c.box("Metal5", minus.x0, m5.bottom, minus.x1, m5.top)
    stubs = [
        minus,
        # the PCell insets TopMetal1 on large caps: start the stub inside its plate
        Stub(p_net, "TopMetal1", sx0, snap(sx0 + sw), tm1.top - 0.5),
    ]
    return Placed(dev.name, x, 0.0, x + (bb.right - fp_left), bb.height(), [s.moved(dx, dy) for s in stubs])


def draw_device(cv: Canvas, dev: Device, x: float, ports: frozenset = frozenset(), side: str = "R",
                flip: bool = False) -> Placed:
    """Draw dev at x; ports: the (terminal, 'L'/'R') side ports to draw (npn13G2, rppd);
    side: the side of a cap_cmim's top plate stub (towards the leaf's exports); flip: a
    standing rppd's terminal a at its top head."""
    if ports and dev.kind not in ("npn13G2", "rppd"):
        raise LayoutError(f"{dev.name}: no side ports on a {dev.kind}")
    if dev.kind == "npn13G2":
        return draw_npn(cv, dev, x, ports)
    if dev.kind == "rppd":
        return draw_rppd(cv, dev, x, ports, flip)
    if dev.kind == "sg13_hv_nmos":
        return draw_nmos(cv, dev, x)
    if dev.kind == "cap_cmim":
        return draw_cmim(cv, dev, x, side)
    raise LayoutError(f"{dev.name}: no layout for kind {dev.kind}")
