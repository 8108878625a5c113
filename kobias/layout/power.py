"""The power leaf: an HBT with its emitter ballast and its cascode, wired as a power stage.

unit_cell and dummy_cell share this drawing. The DC current of a unit (about 1.1 mA)
runs collector supply -> cascode drain -> cascode source -> HBT collector -> HBT
emitter -> ballast RE -> vss. Every ohm of metal in series with the 37.6 ohm ballast
lowers Icq by about 1.3 % (measured on the extracted N=1 driver), so that path is not
left to the generic router (a trip up to a Metal4 track and back per terminal) but
drawn short and wide, with many cuts:

  - vss bus: Metal1..Metal4, stacked with via arrays, along the leaf's bottom edge
    (y 0..BUS_H). The HBT's contacted ring, the ballast's vss head and the cascode's
    substrate tap join it directly on Metal1. The top cell joins the buses of the
    leaves to its own bus over the guard ring's lower side.
  - emitter: the PCell's Metal2 emitter bar runs on as a Metal2 strap to the ballast,
    placed right beside the HBT with its emitter head at the bar's height; the head's
    Metal1 is widened into a plate with a Via1 array under the strap.
  - ballast to vss: the other head's Metal1 is widened down into the bus, with
    Metal2/Metal3 stacked over it.
  - collector to cascode source: the collector bar's Metal1 is widened into a plate
    (up to the ring) with Via1/Via2 arrays; a Metal3 + Metal4 strap carries it to a
    Metal3 plate over the cascode's whole source bar (Via2 array).
  - cascode drain: a Metal3 plate over the whole drain bar rises as one wide column
    to its net's track.

The small-signal nets (HBT base, cascode gate) and the drain leave as stubs to the
leaf's Metal4 tracks, as in every leaf (cells.build_leaf does the bank and exports).
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from ..netlist import Cell, Device, um
from .devices import (M1_GATE, MAX_STUB, Placed, Stub, _bar_ey, _boxes, draw_nmos_fingers,
                      draw_nmos_tap, draw_npn_ring_tie, nmos_geometry, npn_parts, npn_pcell)
from .geom import cont_row, snap, stack, via_array
from .kit import METAL_GAP, METALS, VIAS, Canvas, LayoutError, pcell

BUS_H = 2.0         # height of the leaf's vss bus (um)
BUS_TOP = "Metal4"  # the bus is Metal1..BUS_TOP
QR_GAP = 1.5        # HBT footprint to ballast footprint
RM_GAP = 1.5        # ballast to the cascode's tap
ESTRAP_H = 2.6      # height of the emitter strap / plate over the ballast head
CSTRAP_Y0 = 0.4     # collector strap's lowest y above the ballast's vss stack (gap)
WIDE_MAX = 9.5      # no plate of ours reaches the 10 um wide-metal rules (Mn.f)
BASE_COL = 1.0      # width of the HBT's base column


@dataclass
class Roles:
    q: Device      # npn13G2
    r: Device      # rppd from q's emitter to the bus net
    m: Device      # sg13_hv_nmos whose source is q's collector
    vss: str       # the bus net
    r_emit: str    # RE terminal on the emitter ('a' or 'b')


def roles(c: Cell) -> Roles | None:
    """The power-stage roles in a leaf, or None when it is not one."""
    qs = [d for d in c.devices if d.kind == "npn13G2"]
    rs = [d for d in c.devices if d.kind == "rppd"]
    ms = [d for d in c.devices if d.kind == "sg13_hv_nmos"]
    if len(c.devices) != 3 or len(qs) != 1 or len(rs) != 1 or len(ms) != 1:
        return None
    q, r, m = qs[0], rs[0], ms[0]
    e, col, sub = q.term("e"), q.term("c"), q.term("sub")
    ends = {"a": r.term("a"), "b": r.term("b")}
    emit = [t for t, n in ends.items() if n == e]
    if len(emit) != 1:
        return None
    vss = ends["b" if emit[0] == "a" else "a"]
    if vss not in c.pins or sub != vss or r.term("sub") != vss or m.term("b") != vss:
        return None
    if m.term("s") != col:
        return None
    return Roles(q, r, m, vss, emit[0])


def bus_stack(cv: Canvas, x0: float, y0: float, x1: float, y1: float, top: str = BUS_TOP,
              vy0: float | None = None, vy1: float | None = None, via1: bool = True) -> int:
    """Metal1..top over the box, via arrays between every pair; vias only within
    vy0..vy1 (default: the box). Returns the number of cuts."""
    for m in METALS[: METALS.index(top) + 1]:
        cv.box(m, x0, y0, x1, y1)
    a, b = (y0 if vy0 is None else vy0), (y1 if vy1 is None else vy1)
    n = 0
    for v in VIAS[: METALS.index(top)]:
        if v == "Via1" and not via1:
            continue
        n += via_array(cv, v, x0, a, x1, b)
    return n


def build_power_devices(cv: Canvas, c: Cell, ro: Roles,
                        base_room: float = 0.0) -> tuple[list[Placed], list[Stub], float, dict[str, int]]:
    """Draw Q, RE, M and the power path into cv; returns (placed, stubs of the other
    terminals, right edge x, via cuts on the power path). The bus itself (y 0..BUS_H) is drawn by the caller.
    base_room: the HBT is moved right until its base column's right edge is at least
    this far from the leaf's left edge (room for the caller's exports left of it)."""
    ly = cv.layout
    q, r, m = ro.q, ro.r, ro.m
    stubs: list[Stub] = []

    # ---------------------------------------------------------------- HBT
    qpc = npn_pcell(ly, q)
    bb, bbar, cbar, ebox, ring, hole = npn_parts(ly, qpc)
    rpc = pcell(ly, "rppd", w=um(r.params["w"]), l=um(r.params["l"]))
    rbb = rpc.dbbox()
    heads = sorted(_boxes(rpc, 8, 0), key=lambda b: b.center().y)
    rbot, rtop = heads[0], heads[-1]
    # HBT ring bottom on the bus; raised if the ballast (its top head at the emitter
    # bar's height) would reach down into the bus
    dyq = BUS_H - 0.1 - ring.bottom
    r_dy = lambda dq: dq + ebox.bottom - rtop.bottom  # noqa: E731
    need = BUS_H + 0.3 - (r_dy(dyq) + rbb.bottom)
    if need > 0:
        dyq += snap(need + 0.005)
    dyq = snap(dyq)
    bx0, bx1 = ebox.left, snap(ebox.left + BASE_COL)
    dxq = snap(max(-bb.left, base_room - bx1))
    qc = cv.moved(dxq, dyq)
    qc.place(qpc)
    # contacted ring (the substrate tie); its lower side sits on the bus
    draw_npn_ring_tie(qc, ring, hole)
    ol, ob, orr, ot = ring.left, ring.bottom, ring.right, ring.top
    il, ib, ir, it = hole.left, hole.bottom, hole.right, hole.top
    if dyq + ob > BUS_H - 0.1:  # raised: a Metal1 apron joins the ring to the bus
        qc.box("Metal1", ol, BUS_H - 0.1 - dyq, orr, ob + 0.1)
    # base: a narrow column at the left of the emitter span, up on Metal3 (two
    # cuts wide: a single cut per level would put ~9 ohm each in the RF input)
    stack(qc, "Metal1", "Metal3", bx0, bbar.bottom, bx1, bbar.top, ey=_bar_ey(bbar, q.name))
    stubs.append(Stub(q.term("b"), "Metal3", bx0 + dxq, bx1 + dxq, bbar.bottom + dyq))
    # collector: the bar's Metal1 widened up to the ring (M1 space 0.22 to the ring's
    # Metal1), Metal2 plate, Metal3 plate right of the base column
    cpx0, cpx1 = snap(il + 0.22), snap(ir - 0.22)
    cpy0, cpy1 = cbar.bottom, snap(it - 0.22)
    qc.box("Metal1", cpx0, cpy0, cpx1, cpy1)
    qc.box("Metal2", cpx0, cpy0, cpx1, cpy1)
    n_v1c = via_array(qc, "Via1", cpx0, cpy0, cpx1, cpy1)
    c3x0 = snap(bx1 + METAL_GAP)
    qc.box("Metal3", c3x0, cpy0, cpx1, cpy1)
    n_v2c = via_array(qc, "Via2", c3x0, cpy0, cpx1, cpy1)
    q_right = bb.right + dxq
    placed = [Placed(q.name, bb.left + dxq, 0.0, q_right, bb.height() + dyq)]

    # ---------------------------------------------------------------- ballast
    xr = snap(q_right + QR_GAP)
    dxr, dyr = snap(xr - rbb.left), snap(r_dy(dyq))
    rc = cv.moved(dxr, dyr)
    rc.place(rpc)
    # emitter head (top): Metal1 plate up from the head, Metal2 over it, Via1 array
    ey0 = ebox.bottom + dyq                # emitter bar bottom (leaf)
    ey1 = snap(ey0 + ESTRAP_H)
    hx0, hx1 = rtop.left + dxr, rtop.right + dxr
    cv.box("Metal1", hx0, rtop.bottom + dyr, hx1, ey1)
    cv.box("Metal2", hx0, ey0, hx1, ey1)
    n_v1e = via_array(cv, "Via1", hx0, rtop.bottom + dyr, hx1, ey1)
    # the strap: the PCell's emitter bar continued on Metal2 to the plate, and
    # widened up to the plate's height once clear of the collector plate
    cv.box("Metal2", ebox.right + dxq - 0.1, ey0, hx0 + 0.1, ebox.top + dyq)
    cv.box("Metal2", snap(cpx1 + dxq + METAL_GAP), ey0, hx0 + 0.1, ey1)
    # vss head (bottom): Metal1 down into the bus, Metal2/Metal3 stacked over it
    gy1 = rbot.top + dyr
    stack(cv, "Metal1", "Metal3", hx0, BUS_H - 0.1, hx1, gy1)
    r_right = rbb.right + dxr
    placed.append(Placed(r.name, xr, 0.0, r_right, rbb.top + dyr))

    # ---------------------------------------------------------------- cascode
    g = nmos_geometry(ly, m)
    actv, H, s_bar, d_bar, tap = g.actv, g.height, g.s_bar, g.d_bar, g.tap
    xm = snap(r_right + RM_GAP)
    dxm = snap(xm - (tap[0] - 0.1))
    # the source bar level with the collector plate
    dym = snap(cpy0 + dyq - s_bar[0])
    mc = cv.moved(dxm, dym)
    draw_nmos_fingers(mc, g)
    # the gate's Metal1 runs right to a pad
    gx0 = g.gates[0].left
    gpx0 = snap(actv.right + METAL_GAP)
    gpx1 = snap(gpx0 + 0.6)
    mc.box("Metal1", gx0, M1_GATE[0], gpx1, M1_GATE[1])
    stack(mc, "Metal1", "Metal3", gpx0, M1_GATE[0], gpx1, M1_GATE[0] + 1.0)
    stubs.append(Stub(m.term("g"), "Metal3", gpx0 + dxm, gpx1 + dxm, M1_GATE[0] + dym))
    # substrate tap, its Metal1 run down into the bus
    draw_nmos_tap(mc, g, m1_bottom=BUS_H - 0.1 - dym)
    # source: Metal3 plate over the whole bar (Via2 array); drain likewise
    n_v2s = via_array(mc, "Via2", actv.left, s_bar[0], actv.right, s_bar[1])
    same = m.term("d") == m.term("s")
    if same:  # one plate over both bars (a dummy's drain on its source net)
        mc.box("Metal3", actv.left, s_bar[0], actv.right, d_bar[1])
        via_array(mc, "Via2", actv.left, d_bar[0], actv.right, d_bar[1])
    else:
        mc.box("Metal3", actv.left, s_bar[0], actv.right, s_bar[1])
        mc.box("Metal3", actv.left, d_bar[0], actv.right, d_bar[1])
        via_array(mc, "Via2", actv.left, d_bar[0], actv.right, d_bar[1])
        dw = min(actv.width(), WIDE_MAX)
        stubs.append(Stub(m.term("d"), "Metal3", actv.left + dxm, snap(actv.left + dw) + dxm, d_bar[0] + dym))
    # collector strap, Metal3 + Metal4 (Via3 arrays) from the HBT's plate (A) to the
    # source plate (C), through a tall section (B) over the ballast, clear of its vss
    # stack, and two joins (D: A-B, E: B-C)
    A = (c3x0 + dxq, cpy0 + dyq, cpx1 + dxq, cpy1 + dyq)
    C = (actv.left + dxm, s_bar[0] + dym, actv.right + dxm, s_bar[1] + dym)
    B = (snap(q_right - 0.5), snap(gy1 + CSTRAP_Y0), snap(tap[0] + dxm - METAL_GAP), C[3])
    if not (B[0] > A[2] + 0.2 and B[2] > B[0] and B[1] < A[1] and B[3] >= A[3]):
        raise LayoutError(f"{c.name}: no room for the collector strap ({A}, {B}, {C})")
    D = (A[2] - 0.1, A[1], B[0] + 0.1, A[3])
    E = (B[2] - 0.1, C[1], C[0] + 0.1, C[3])
    for layer in ("Metal3", "Metal4"):
        for bx in (B, D, E):
            cv.box(layer, *bx)
    cv.box("Metal4", *A)
    cv.box("Metal4", *C)
    n_v3c = sum(via_array(cv, "Via3", *bx) for bx in (A, B, C))
    m_right = snap(gpx1 + dxm + 0.1)
    placed.append(Placed(m.name, xm, 0.0, max(m_right, g.bb.right + dxm), g.bb.top + dym))
    cuts = {"collector Via1": n_v1c, "collector Via2": n_v2c, "emitter Via1": n_v1e,
            "source Via2": n_v2s, "strap Via3": n_v3c}
    return placed, stubs, max(p.x1 for p in placed), cuts
