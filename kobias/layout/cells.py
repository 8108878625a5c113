"""Leaf cell layouts: unit_cell, dummy_cell, bias_ref, bias_cell, stab_cell and decap_cell.

A leaf is one row of its devices (left to right in netlist order, or in an order
of the leaf's own: bias_plan), a bank of Metal4 tracks above them (one per net),
and one Metal3 export per pin net from its track to the leaf's top edge (right of
the devices; the bias cell's in its middle; a unit's base, straight from its HBT,
and a vss column at its left end). Neighbours on a DC current path are also
strapped on Metal2 (draw_straps). A leaf of passives alone (stab_cell, decap_cell)
ties its substrate to vss at its vss export's foot. The input's devices (on rfin or the base
line, INPUT_NETS) hang from the device row's top, right under the bank, and their
tracks are the bank's lowest (build_leaf's near_bank). kobias.layout.block places the
leaves as the tiler's floorplan says and wires them.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as db

from ..interface import GROUND
from ..netlist import Cell
from .devices import Placed, Stub, draw_device, net_width
from .geom import cont_row, snap, stack, via_array
from .kit import METALS, TEXT_DT, Canvas, LayoutError, new_layout
from .power import BUS_H, BUS_TOP, build_power_devices, bus_stack, roles
from .router import Track, bank_top, connect_stub, draw_tracks, plan_tracks

DEV_GAP = 2.0   # between device footprints (pSD/nSD/TGO rules need < 1 um; TM1 1.64)
LEAF_GAP = 3.0  # between leaf cells in a row of the block
BANK_GAP = 1.0  # from devices (or leaf tops) to the first track
EXPORT_GAP = 1.0  # between a leaf's pin export columns


@dataclass
class Leaf:
    cell: db.Cell
    width: float
    height: float
    pin_stubs: list[Stub]  # stubs of the cell's pin nets, ending at the top edge
    tracks: dict[str, Track]  # every routed net of the leaf
    # vss metal reaching the leaf's bottom edge (y = 0), for the top cell's vss bus:
    # (layer, x0, x1) in leaf coordinates
    ground_taps: list[tuple[str, float, float]] = field(default_factory=list)
    power_cuts: dict[str, int] = field(default_factory=dict)  # via cuts on the power path


def _export_columns(nets: list[str], x: float, widths: dict[str, float] | None = None) -> tuple[list[Stub], float]:
    """One Metal3 export column per net (in this order) from x rightwards, max(its net's
    width, 1 um) wide or as widths gives; returns them and the x after the last one's gap."""
    exports: list[Stub] = []
    for net in nets:
        w = (widths or {}).get(net, max(net_width(net), 1.0))
        exports.append(Stub(net, "Metal3", x, snap(x + w), 0.0))
        x = snap(x + w + EXPORT_GAP)
    return exports, x


def _export_nets(c: Cell, export_order: list[str] | None, skip: tuple[str, ...] = ()) -> list[str]:
    """The pin nets that get an export column, in export_order (default: the pins')."""
    nets = [p for p in c.pins if p not in skip]
    if export_order is None:
        return nets
    if sorted(export_order) != sorted(nets):
        raise LayoutError(f"{c.name}: export order {export_order} is not its pins {nets}")
    return list(export_order)


# A power leaf's base export: the HBT's base column itself, BASE_EXPORT_W wide, rises
# straight to the leaf's top edge at the leaf's left end, a vss column (GND_EXPORT_W)
# beside it (the block's shield plate over the base riser is that column's).
BASE_EXPORT_W = 1.5
GND_EXPORT_W = 1.0


# Devices that tie the substrate to their own vss terminal (an HBT's contacted ring,
# a MOSFET's tap); a leaf without one gets a tie of its own (draw_sub_tie).
SUB_TIED = ("npn13G2", "sg13_hv_nmos")
TIE_Y = (0.3, 1.3)  # the tie's Activ, above the leaf's bottom edge (its pSD 0.1 beyond)


def draw_sub_tie(cv: Canvas, x0: float, x1: float) -> None:
    """A contacted p+ substrate tap (Activ + pSD + Cont, Metal1 stacked to Metal3) at
    the foot of a vss column x0..x1 (its Metal3 covers the tie's)."""
    a0, a1 = snap(x0 + 0.1), snap(x1 - 0.1)
    cv.box("Activ", a0, TIE_Y[0], a1, TIE_Y[1])
    cv.box("pSD", a0 - 0.1, TIE_Y[0] - 0.1, a1 + 0.1, TIE_Y[1] + 0.1)
    cv.box("Metal1", a0, TIE_Y[0], a1, TIE_Y[1])
    cont_row(cv, a0, TIE_Y[0], a1, TIE_Y[1])
    stack(cv, "Metal1", "Metal3", a0, TIE_Y[0], a1, TIE_Y[1])


def _rank(net: str, near_bank: tuple[str, ...]) -> int:
    return near_bank.index(net) if net in near_bank else len(near_bank)


def _device_height(d, ports, side, flip) -> float:
    """A device's footprint height, drawn once in a scratch layout."""
    sly = new_layout()
    p = draw_device(Canvas(sly, sly.create_cell("scratch")), d, 0.0, ports, side, flip)
    return p.y1 - p.y0


def _row_height(devs, want, sides, flips) -> float:
    return max(_device_height(d, frozenset(want.get(d.name, ())), sides[i], flips[i]) for i, d in enumerate(devs))


def _raised(p: Placed, dy: float) -> Placed:
    """A device drawn dy higher (on a moved canvas), in the leaf's coordinates."""
    return Placed(p.name, p.x0, p.y0 + dy, p.x1, p.y1 + dy, [s.moved(0.0, dy) for s in p.stubs], p.ground_taps,
                  {k: (a + dy, b + dy) for k, (a, b) in p.ports.items()})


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


def build_leaf(ly: db.Layout, c: Cell, cell_name: str | None = None, order: list[str] | None = None,
               straps: list[Strap] | None = None, exports_at: int | None = None,
               export_order: list[str] | None = None, track_order: list[str] | None = None,
               near_bank: tuple[str, ...] = (), track_gaps: dict[str, tuple[float, float]] | None = None,
               track_widths: dict[str, float] | None = None, export_widths: dict[str, float] | None = None) -> Leaf:
    """One leaf cell: devices in a row, every net joined on its own Metal4 track, and
    one Metal3 export stub per pin net from its track to the leaf's top edge.

    A power stage (an HBT, its ballast to vss and its cascode: unit_cell,
    dummy_cell) is drawn by power.build_power_devices over a vss bus along the
    leaf's bottom; its other terminals join the tracks as here.

    Joining pin nets inside the leaf (not only at the top) keeps the leaf a circuit of
    its own: one layout net per schematic pin, as a hierarchical LVS wants. The vss
    export also runs down to the leaf's bottom edge (to the bus, or for the top cell's
    bus), right of every device.

    order: the devices' left-to-right order (default: the netlist's); straps: pairs
    of neighbours whose terminals are also joined directly on Metal2 (draw_straps),
    for the DC current paths that a trip up to the tracks and back would load;
    exports_at: the export columns before the device of this index in `order`
    instead of at the right end (not for a power leaf): where the block wants
    the leaf's pins (the bias cell's next to the reference); export_order: the
    export columns' order left to right (default: the cell's pins'); track_order:
    the leaf's tracks bottom-up (default: the order the stubs come in), for a leaf
    whose input and output must not cross (stab_cell); near_bank: the input nets
    (rfin, base), first the nearest: a device on one of them hangs from the device
    row's top, right under the bank, instead of standing on the leaf's bottom edge, and
    a standing rppd turns its head on the first of them up (every stub of the input is
    then short: on the bottom edge, under a 41 um tall CA, they climbed 20-40 um each);
    track_gaps: net -> (space below, space above) its track, where wider than the bank's;
    track_widths: net -> its track's width, where other than its stubs' (net_width);
    export_widths: net -> its export column's width, where other than _export_columns'.

    A power leaf whose HBT base is a pin (unit_cell) exports it at its left end: the
    base column rises straight from the HBT to the leaf's top edge, with a vss column
    beside it, and has no track. On a track the base ran over the cascode's drain
    plate, which rises to the output's track (2.1 fF base-rfout a unit, |S12| -51 dB
    at N=8 extracted against the schematic's -80 dB); the output's metal is now all at
    the leaf's right end, the input's at its left.
    """
    if not c.devices or c.instances:
        raise LayoutError(f"{c.name}: a leaf needs devices and no instances")
    kc = ly.create_cell(cell_name or c.name)
    cv = Canvas(ly, kc)
    ro = roles(c)
    cuts: dict[str, int] = {}
    direct: list[Stub] = []  # exports that are a device's own column (no track)
    if ro is not None:
        b_net = ro.q.term("b")
        left = b_net in c.pins and b_net != ro.vss
        room = GND_EXPORT_W + EXPORT_GAP + BASE_EXPORT_W if left else 0.0
        placed, stubs, x, cuts = build_power_devices(cv, c, ro, room)
        x = snap(x + DEV_GAP)
        bus_net, y_floor = ro.vss, BUS_H - 0.1
        if left:
            (bs,) = [s for s in stubs if s.net == b_net]
            stubs.remove(bs)
            direct = [Stub(ro.vss, "Metal3", 0.0, GND_EXPORT_W, y_floor),
                      Stub(b_net, "Metal3", snap(bs.x1 - BASE_EXPORT_W), bs.x1, bs.y0)]
            if direct[1].x0 < GND_EXPORT_W + EXPORT_GAP - 1e-9:
                raise LayoutError(f"{c.name}: no room for the base export left of the HBT")
    else:
        placed = []
        x = 0.0
        exports = None
        devs = [c.device(n) for n in order] if order else list(c.devices)
        if sorted(d.name for d in devs) != sorted(d.name for d in c.devices):
            raise LayoutError(f"{c.name}: layout order {order} is not the cell's devices")
        if exports_at is not None and not 0 <= exports_at < len(devs):
            raise LayoutError(f"{c.name}: exports_at {exports_at} is not a device index")
        want: dict[str, set] = {}
        for da, ta, db_, tb in straps or []:
            want.setdefault(da, set()).add((ta, "R"))
            want.setdefault(db_, set()).add((tb, "L"))
            if exports_at is not None and devs[exports_at].name == db_:
                raise LayoutError(f"{c.name}: the exports would split the strap {da}-{db_}")
        # a MIM's top plate stub on the side of the exports (right of every device when
        # they are at the right end); an rppd with an input net on its bottom head
        # turned over (near_bank: the net nearer the front first)
        sides = ["L" if exports_at is not None and i >= exports_at else "R" for i in range(len(devs))]
        flips = [d.kind == "rppd" and _rank(d.term("a"), near_bank) < _rank(d.term("b"), near_bank)
                 for d in devs]
        near = [any(n in near_bank for n in d.nets) for d in devs]
        y_row = _row_height(devs, want, sides, flips) if any(near) else 0.0
        for i, d in enumerate(devs):
            if i == exports_at:
                exports, x = _export_columns(_export_nets(c, export_order), x, export_widths)
                x = snap(x - EXPORT_GAP + DEV_GAP)
            ports = frozenset(want.get(d.name, ()))
            if near[i]:  # drawn with its top at the row's: right under the bank
                h = _device_height(d, ports, sides[i], flips[i])
                dy = snap(y_row - h)
                p = _raised(draw_device(cv.moved(0.0, dy), d, x, ports, sides[i], flips[i]), dy)
            else:
                p = draw_device(cv, d, x, ports, sides[i], flips[i])
            placed.append(p)
            x = p.x1 + DEV_GAP
        draw_straps(cv, placed, straps or [])
        stubs = [s for p in placed for s in p.stubs]
        bus_net, y_floor = None, 0.0
    used = {s.net for s in stubs + direct} | ({bus_net} if bus_net else set())
    missing = [p for p in c.pins if p not in used]
    if missing:
        raise LayoutError(f"{c.name}: pins with no device terminal: {missing}")
    if ro is None and exports is not None:
        width = max(p.x1 for p in placed)
    else:
        # export columns right of the devices, one per pin net, clear of every strap
        exports, x = _export_columns(_export_nets(c, export_order, tuple(e.net for e in direct)), x, export_widths)
        width = x - EXPORT_GAP
    y_dev = max(p.y1 for p in placed)
    # a net reached by the bus alone needs no track: its export rises from the bus
    routed = [e for e in exports if not (e.net == bus_net and all(s.net != e.net for s in stubs))]
    tracks = plan_tracks(stubs + routed, y_dev + BANK_GAP, track_order, widths=track_widths, gaps=track_gaps)
    draw_tracks(cv, tracks)
    for s in stubs:
        connect_stub(cv, s, tracks[s.net])
    top = bank_top(tracks, y_dev) + BANK_GAP
    taps: list[tuple[str, float, float]] = []
    # vss terminals on Metal3 also drop straight down to the bus / the leaf's bottom
    # edge: a device's columns never share x, so nothing of its own is in the way
    vss = bus_net or GROUND
    for s in stubs:
        if s.net == vss and s.layer == "Metal3" and s.y0 > y_floor:
            cv.box("Metal3", s.x0, y_floor, s.x1, s.y0 + 0.01)
            if bus_net is None:
                taps.append(("Metal3", s.x0, s.x1))
    for e in exports:
        t = tracks.get(e.net)
        if t is not None:
            cv.box("Metal3", e.x0, t.y0, e.x1, top)
            via_array(cv, "Via3", e.x0, t.y0, e.x1, t.y1)
        if e.net == vss:
            # down to the bus / the leaf's bottom edge (crosses tracks on Metal3 only)
            cv.box("Metal3", e.x0, y_floor, e.x1, t.y0 if t is not None else top)
            if bus_net is None:
                taps.append(("Metal3", e.x0, e.x1))
    for e in direct:  # straight up from the device (base) or the bus (vss)
        cv.box("Metal3", e.x0, e.y0, e.x1, top)
    if bus_net is None and not any(d.kind in SUB_TIED for d in c.devices):
        # passives alone (stab_cell, decap_cell): a substrate tie at the vss export's foot,
        # so the leaf's substrate (the rppd's sub terminal) is its vss pin, as in the schematic
        ge = [e for e in exports if e.net == vss]
        if len(ge) != 1:
            raise LayoutError(f"{c.name}: a leaf of passives needs one vss export for its substrate tie")
        draw_sub_tie(cv, ge[0].x0, ge[0].x1)
    exports = direct + exports
    if bus_net is None:
        taps += [(layer, a, b) for p in placed for (layer, a, b) in p.ground_taps]
    if bus_net is not None:
        bus_stack(cv, 0.0, 0.0, width, BUS_H, vy1=BUS_H - 0.25)
        taps += [(m, 0.0, width) for m in METALS[: METALS.index(BUS_TOP) + 1]]
    return Leaf(kc, width, top, [Stub(e.net, e.layer, e.x0, e.x1, top) for e in exports], tracks,
                taps, cuts)


def layout_unit_cell(ly: db.Layout, c: Cell, cell_name: str | None = None) -> Leaf:
    """unit_cell: Q1 (npn), RE (ballast), M1 (cascode); out, vcas, base and vss
    exported at the cell's right end."""
    return build_leaf(ly, c, cell_name)


def layout_dummy_cell(ly: db.Layout, c: Cell, cell_name: str | None = None) -> Leaf:
    """dummy_cell: the unit's devices drawn alike, every terminal carried to vss."""
    return build_leaf(ly, c, cell_name)


def bias_plan(c: Cell, far_left: tuple[str, ...] = ()) -> tuple[list[str], list[Strap], int]:
    """Device order, Metal2 straps and the exports' place of the bias cell.

    Its DC current paths: vbias -> RF -> R1 -> va (the clamp, in bias_ref: about
    0.4 mA) and vcc -> T2 -> e2 -> R3 -> e3 -> RB -> vss (95 uA per unit). A metal ohm
    in T2's emitter path adds to R3 (tens of ohms at N = 1, a few at N = 16), so RB,
    R3 and T2's emitters sit in a row, each joined to the next on Metal2, as are R1
    and RF. RFB (e3 to the base line, the feed resistor) carries only the units' base
    current and joins e3 on its track.
    The exports sit in the middle of the cell, where the block puts the reference and
    feeds the units' base line, and the base node gathers round them: C2 (the RF
    input) and R4 on their left, RFB's base head and C1 (base to e2) on their right,
    so that the node is one short track; C1's e2 plate then sits next to R3 and T2's
    emitters (e2 short too). Further out, DC nodes all: R2 (lying, 180 um) on the
    left; RB, R3, T2, R1, RF, then the feed filter's CF (at RF's vf) and va's bypass CA
    on the right, which balances the cell about its exports (at N=8 it then spans
    about the units' row, where the stability cell leaves it room). The units' base
    line leaves from the exports, which no DC current of the bias cell crosses.
    far_left: devices of the right side's end (CA, CF) taken to the left end instead:
    the block does so where the bias cell is wider than the units' row, to bring the
    stab_cell (at the row's right end) nearer the rfin export (block.place_above).
    """
    names = {d.name for d in c.devices}
    t2 = [d.name for d in c.devices if d.kind == "npn13G2" and d.term("e") == "e2"]
    if not t2:
        raise LayoutError(f"{c.name}: no follower T2 (npn13G2 with its emitter on e2)")
    near = [n for n in ("RFB", "C1") if n in names]
    if any(n not in ("CF", "CA") or n not in names for n in far_left):
        raise LayoutError(f"{c.name}: only CF and CA go to the far left, not {far_left}")
    chain = [*near, "RB", "R3", *t2, "R1", "RF", *[n for n in ("CF", "CA") if n in names and n not in far_left]]
    links = [("RB", "R3", "e3"), ("R3", t2[0], "e2"), *[(p, q, "e2") for p, q in zip(t2, t2[1:])],
             ("R1", "RF", "vf")]

    def on(dev: str, net: str) -> str:
        d = c.device(dev)
        ts = [t for t in (("c", "e") if d.kind == "npn13G2" else ("a", "b")) if d.term(t) == net]
        if not ts:
            raise LayoutError(f"{c.name}: {dev} has no strapped terminal on {net}")
        return ts[0]

    straps: list[Strap] = [(a, on(a, n), b, on(b, n)) for a, b, n in links]
    # C2 then R4 next to the exports: C2's plates both leave it on its right edge (draw_cmim),
    # R4 turned with its rfin head up (near_bank), so rfin's and base's tracks are short
    rf = sorted((d.name for d in c.devices if "rfin" in d.nets), key=lambda n: c.device(n).kind != "cap_cmim")
    first = [n for n in ("R2",) if n in names]
    rest = [d.name for d in c.devices if d.name not in chain + rf + first + list(far_left)]
    left = [*reversed(far_left), *first, *rest, *rf]
    return left + chain, straps, len(left)


# The input's nets in a leaf, the one nearer the RF pin first: their devices hang right
# under the leaf's bank and their tracks are its lowest (build_leaf's near_bank), so
# their stubs are short and their exports the only columns crossing the bank.
INPUT_NETS = ("rfin", "base")
# The bias cell's base track from the next track above it (va, along the whole cell): at
# the bank's 0.6 um they kept 6 fF (N=1 extracted). rfin below it faces it by design
# (C2 is such a plate).
INPUT_GAP = 2.0


def layout_bias_cell(ly: db.Layout, c: Cell, cell_name: str | None = None, far_left: tuple[str, ...] = ()) -> Leaf:
    """bias_cell: T2, the rppd network and the MIMs; its pins exported in the middle
    (order, straps and exports: bias_plan)."""
    order, straps, at = bias_plan(c, far_left)
    return build_leaf(ly, c, cell_name, order, straps, exports_at=at, track_order=list(INPUT_NETS),
                      near_bank=INPUT_NETS, track_gaps={"base": (0.0, INPUT_GAP)})


# stab_cell: the input's devices (RHS, CHS) left, the output's (ROS, then the high-pass
# damper RHP, CHP) right, CHS (its vss plate) between RHS's rfin head and ROS; the exports
# right of all with rfout last; its tracks bottom-up with rfout lowest and rfin above vcc
# and the damper's own node: see layout_stab_cell.
STAB_ORDER = ["RHS", "CHS", "ROS", "RHP", "CHP"]
STAB_EXPORTS = ["rfin", "vcc", GROUND, "rfout"]
STAB_TRACKS = ["rfout", "vcc", "hp", "hs", "rfin", GROUND]


def layout_stab_cell(ly: db.Layout, c: Cell, cell_name: str | None = None) -> Leaf:
    """stab_cell: RHS, CHS, ROS, RHP, CHP left to right, the exports rfin, vcc, vss, rfout at the
    right. Nothing of the input (rfin) crosses or overlaps the output's metal (rfout):
    rfout's track is the lowest, from ROS's rfout head (right of its body) to its export,
    the rightmost column; rfin's track runs above ROS's tracks and ends at the rfin
    export, left of the rfout export. In the block (faced down to the tracks, at the row's
    right end) the rfout export then drops to the rfout track past the right end of every
    input track.

    Each export carries its pin's name (a Metal3 label): ROS joins rfout and vcc
    inside the cell, so without names the two nets are interchangeable and LVS can only
    pair them by guess (MatchWithWarning)."""
    lf = build_leaf(ly, c, cell_name, STAB_ORDER, export_order=STAB_EXPORTS, track_order=STAB_TRACKS,
                    near_bank=INPUT_NETS[:1])
    cv = Canvas(ly, lf.cell)
    for e in lf.pin_stubs:
        cv.text("Metal3", e.net, (e.x0 + e.x1) / 2, e.y0 - 0.5, TEXT_DT)
    return lf


def layout_bias_ref(ly: db.Layout, c: Cell, cell_name: str | None = None) -> Leaf:
    """bias_ref: T1 and T3 side by side, T1's emitter strapped to T3's collector on
    Metal2 (the clamp's current path), exports at the right."""
    return build_leaf(ly, c, cell_name, ["QT1", "QT3"], [("QT1", "e", "QT3", "c")])


# decap_cell: CD's squares left to right, RG (DC only) next to the exports; the exports
# vcas, vg, vss at the right; its tracks bottom-up vss, vg (the squares' two plates'
# stubs the shortest), vcas: see layout_decap_cell.
DECAP_EXPORTS = ["vcas", "vg", GROUND]
DECAP_TRACKS = [GROUND, "vg", "vcas"]
# The gates' RF current runs on the leaf's vss and vg tracks from the exports to every
# square of CD: at N=16 (five 69 um squares) the farthest square's plates leave it about
# 300 um from the exports, 6.6 ohm of Metal4 (88 mohm/sq) each way at 4 um, against CD's
# 7.4 ohm at 900 MHz; the bank's 1.5 um would be 18 ohm.
DECAP_TRACK_W = 4.0


def decap_plan(c: Cell) -> list[str]:
    """decap_cell's device order: CD's squares (the cap_cmim devices, in netlist order),
    then RG, the one rppd, next to the exports."""
    caps = [d.name for d in c.devices if d.kind == "cap_cmim"]
    rs = [d.name for d in c.devices if d.kind == "rppd"]
    if not caps or len(rs) != 1 or len(caps) + 1 != len(c.devices):
        raise LayoutError(f"{c.name}: a decap cell is MIMs and one rppd, not {[d.kind for d in c.devices]}")
    return caps + rs


def layout_decap_cell(ly: db.Layout, c: Cell, cell_name: str | None = None) -> Leaf:
    """decap_cell: CD's squares, RG left to right (decap_plan), the exports vcas, vg, vss
    at the right, and the substrate tie at the vss export's foot (a leaf of passives, as
    stab_cell). The squares stand DEV_GAP apart (abutted MIMs are not recognised,
    IHP-Open-PDK #347).

    Each square's plates leave it on its right edge (draw_cmim), on the bank's two lowest
    tracks (vss, then vg), so the gates' RF current (vg export -> CD -> vss export) runs
    on the leaf's tracks from the exports to each square and back: those tracks and the
    vg and vss exports are DECAP_TRACK_W wide.
    RG carries no current (the gates draw none) and stands between CD and the exports
    with its vcas head on the right: the vcas track, the bank's top, runs from that head
    to the vcas export, the leftmost, a few um, and nowhere beside vg's (coupling from the
    vcas metal to vg's would bypass RG).

    Each export carries its pin's name (a Metal3 label), as stab_cell's do."""
    wide = {GROUND: DECAP_TRACK_W, "vg": DECAP_TRACK_W}
    lf = build_leaf(ly, c, cell_name, decap_plan(c), export_order=DECAP_EXPORTS, track_order=DECAP_TRACKS,
                    track_widths=wide, export_widths=wide)
    cv = Canvas(ly, lf.cell)
    for e in lf.pin_stubs:
        cv.text("Metal3", e.net, (e.x0 + e.x1) / 2, e.y0 - 0.5, TEXT_DT)
    return lf


LEAF_LAYOUTS = {"unit_cell": layout_unit_cell, "dummy_cell": layout_dummy_cell, "bias_cell": layout_bias_cell,
                "bias_ref": layout_bias_ref, "stab_cell": layout_stab_cell, "decap_cell": layout_decap_cell}
