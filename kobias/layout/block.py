"""The driver block: the tiler's floorplan drawn, wired, ringed and pinned.

  ring, vss bus over its upper side
  decap_cell | bias_cell | stab_cell, mirrored top-bottom so their exports face the tracks
  tracks: one Metal4 track per net, shared by both rows (TRACK_ORDER, bottom-up)
  dummy | units, mirrored left-right | bias_ref | units | dummy
  vss bus over the ring's lower side, ring

Placement is by the HBTs: bias_ref's two emitters' centroid is the origin, the
units' emitters stand at +-(A + k * pitch) (A: the closest the units can come to
the reference, pitch: the unit's width and a gap), the dummies one pitch further
out, and bias_ref is raised until its emitters are level with the units'. The row
above follows (place_above): the bias cell's exports next to the reference's, the
stab_cell at the right end past the units' exports, the decap cell left of the bias
cell, clear of the units' exports. Each leaf joins the tracks with its exports (up
from the units' row, down from the row above's); the units' row's vss buses join the
bottom bus, the row above's vss reaches the top bus, and a strap up the ring's left
side joins both buses and the vss track. The pins sit at the tracks' left end; vss's
on the bottom bus under the reference, where the array's current returns without
crossing the block; rfin's at its track's own left end, the bias cell's rfin export,
where C2 and R4 take the RF in (its track runs on only to the stab_cell's RHS). The
vcas pin's track runs from its pin to the decap cell's vcas export (RG) and no
further; the units' cascode gates' track vg, from the units' gates to the decap cell's
vg export (CD).

The input (rfin and the units' base line) is high-impedance, so its metal is kept
short, narrow and apart (issue 16: each fF of it detunes the schematic's match): rfin's
track is RFIN_W wide and RFIN_GAP clear of other metal, the base track BASE_GAP clear
of vss and va, the shielded risers RISER_W wide under their plate, and the bias cell's
big DC MIMs go to its far left where that brings the stab_cell nearer (choose_bias).
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as db

from ..interface import GROUND
from ..netlist import Cell
from ..tiler import FloorplanError, floorplan
from .cells import BANK_GAP, DEV_GAP, EXPORT_GAP, LEAF_GAP, LEAF_LAYOUTS, Leaf
from .devices import Stub
from .geom import snap, via_array
from .guard import RING_W, draw_guard_ring, ring_box
from .kit import LAYERS, METALS, PIN_DT, TEXT_DT, Canvas, LayoutError, new_layout
from .power import BUS_TOP
from .router import Track, bank_top, connect_stub, draw_tracks, plan_tracks

PIN_LEN = 1.5   # length of the pin shape at a track's left end
# the row above the tracks, left to right (kobias.tiler.floorplan: why this order)
ABOVE = ("decap_cell", "bias_cell", "stab_cell")
TOP_BUS_GAP = 0.3  # the vss buses stop this far from the rows' outer edges
# the vss strap up the left side keeps this far from the tracks' left ends: M4.f
# wants 0.6 um beside a line wider than 10 um (rfout from N = 9 on)
STRAP_GAP = 0.7
# bias_ref to its neighbours: a device gap, not a leaf gap, so that an odd N's
# extra unit leaves the units' centroid within half a pitch of the reference
# (A <= pitch / 2: the reference's half width + REF_GAP + the HBT's half width); a unit
# narrower than 2 A (its base and vss exports at its left end since issue 16) is
# placed at the pitch 2 A + ODD_SLACK instead (place_row)
REF_GAP = DEV_GAP
ODD_SLACK = 0.2
# bias_cell's exports end this far left of bias_ref's (their risers meet in x): room
# for the shield plate's wing over bias_ref's va and vref risers (SHIELD_WING)
EXPORT_CLEAR = 10.0

# Risers of the units' row that the output must not reach: the units' base (the
# input) and the reference's va and vref (the clamp: QT1 inverts a charge put on
# vref and T2 hands it to the base line). Bare Metal3 under the rfout track gave
# rfout-vref 1.2 fF and rfout-va 1.3 fF at N=8, enough for |S22| = 1.15 at 900 MHz.
# They cross the tracks below their own on Metal2, under a grounded Metal3 plate
# (widened from the leaf's vss riser beside them), and rise to Metal3 at their track.
SHIELDED = ("base", "va", "vref")
SHIELD_CLEAR = 0.3  # the plate to the risers' Metal3 ends
RISER_W = 0.6       # a shielded riser's Metal2 between its via pads (2.6 ohm a unit at N=8)
SHIELD_WING = 8.0   # the plate beyond the shielded risers, where the bank is free

# Track order bottom-up: the units' nets nearest the units' row (rfout, their large
# current, first), the shared vss, the units' gates' vg and base in the middle, the bias
# cell's own nets (to the reference and to the pins) nearest it. vss, the widest track,
# lies between the output's track and both the gates' line and the base line. vg runs
# over the units' row as vcas did before the decap cell, but not beside rfout where vcas
# ran: vcas was the pin (an AC ground in every bench), vg is grounded at RF by CD alone,
# and right above rfout (0.6 um) it took 25.3 fF of rfout at N=1 extracted (3.3 fF, the
# units' own, with vss between); with the first sizes' CD (7 um square, 75 fF)
# pex_gain_delta_db was 0.97 dB (typ; 0.62 dB with vss between, 1 dB the row's limit).
# vcas, the pin's track to the decap cell's RG, keeps its place right above rfout: it
# has metal only from its pin to the decap cell, so at the pins the tracks keep their
# order (rfout, vcas, vss, ...) and over the units' row rfout's next track is vss, 1.8 um
# up. With only vcas between them (1.8 um apart, side by side over the row) rfout and
# base kept 0.44 fF at N=8 extracted (before the decap cell). rfin, the input, is the top track,
# RFIN_GAP clear of the track below it (vbias, which ends at the bias cell's exports)
# and of the row above: Magic couples two Metal4 edges by 49.5 aF/um over their
# distance (82 aF/um at the bank's 0.6 um, 20 aF/um at 2.5 um).
TRACK_ORDER = ["rfout", "vcas", GROUND, "vg", "base", "va", "vref", "vcc", "vbias", "rfin"]
# rfin's track: RFIN_W wide (it carries no DC current; Metal4's edges to the substrate
# are most of a narrow track's capacitance: 9 aF/um2 of area, 2 x 29 aF/um of edge), from
# the bias cell's rfin export, where the pin is and C2 and R4 take the RF in, to the
# stab_cell's; RFIN_GAP around it.
RFIN_W = 1.0
RFIN_GAP = 2.5
# The base line likewise, BASE_GAP from the track below it (vg since the decap cell: 6.0
# fF base-vg at N=8 extracted; vss below vg still shields both from rfout) and from va
# above it: over the units' row at N=8 (300 um) the bank's 0.6 um put 25 fF between
# base and vss.
BASE_GAP = 2.5
TRACK_GAPS = {"rfin": (RFIN_GAP, RFIN_GAP), "base": (BASE_GAP, BASE_GAP)}


def track_widths(n_units: int) -> dict[str, float]:
    """Top track widths (um). rfout carries ~1.3 mA per unit to its pin (Metal4 at
    ~1 mA/um), so it grows with N; vss joins the rows' buses (which carry the DC)
    and the bias cell's MIMs; the base line carries the RF input from the bias
    cell's C2 to every unit and the DC of every unit's base: wide enough that the
    run from the feed to the outermost unit adds a few ohm to that unit's base
    (balanced base feed); rfin's pin sits where the bias cell takes the RF in (its
    rfin export, C2 and R4 beside it), so its track carries only the stab_cell's RHS
    current (RHS-CHS, kohms at 900 MHz): RFIN_W; vbias feeds the clamp (0.4 mA through
    ~2 kohm). vg carries no DC but every unit's gate RF current to CD, which the decap
    cell's sizes make an RF ground at 900 MHz (9.8 ohm at N=8): it grows with N, as the
    units' row and that current do; at N=8, 5 um wide, its 386 um from the decap cell's
    vg export to the farthest unit's gate are 6.8 ohm of Metal4 (88 mohm/sq), 0.6 um would
    be 57 ohm. vcas (RG's, no current at all) keeps the bank's 0.6 um."""
    return {GROUND: 2.0 + 0.5 * n_units, "rfout": 1.5 + 1.0 * n_units, "base": 3.0 + 0.25 * n_units,
            "rfin": RFIN_W, "vbias": 3.0, "vg": 1.0 + 0.5 * n_units}


def emitter_centroid(ly: db.Layout, cell: db.Cell) -> tuple[float, float]:
    """Centre (um) of the emitter windows (EmWind) under a cell, each window counted once."""
    idx = ly.find_layer(*LAYERS["EmWind"])
    reg = db.Region(cell.begin_shapes_rec(idx)).merged() if idx is not None else db.Region()
    cs = [p.bbox().center() for p in reg.each()]
    if not cs:
        raise LayoutError(f"{cell.name}: no emitter window")
    return (sum(c.x for c in cs) / len(cs) * ly.dbu, sum(c.y for c in cs) / len(cs) * ly.dbu)


@dataclass
class Placed:
    """A leaf as placed: lower-left (x, y) of its image, mirror flags."""
    name: str
    leaf: Leaf
    x: float
    y: float
    mirror_x: bool = False  # left-right
    mirror_y: bool = False  # top-bottom (a row above the tracks)

    @property
    def x1(self) -> float:
        return self.x + self.leaf.width

    def trans(self) -> db.DTrans:
        w, h = self.leaf.width, self.leaf.height
        if self.mirror_x:
            return db.DTrans(db.DTrans.M90, db.DVector(self.x + w, self.y))
        if self.mirror_y:
            return db.DTrans(db.DTrans.M0, db.DVector(self.x, self.y + h))
        return db.DTrans(db.DVector(self.x, self.y))

    def xs(self, a: float, b: float) -> tuple[float, float]:
        """A leaf x span in block coordinates."""
        if self.mirror_x:
            return self.x + self.leaf.width - b, self.x + self.leaf.width - a
        return self.x + a, self.x + b

    def exports(self) -> list[Stub]:
        """The leaf's exports in block coordinates (y0: the edge facing the tracks)."""
        y = self.y if self.mirror_y else self.y + self.leaf.height
        return [Stub(s.net, s.layer, *self.xs(s.x0, s.x1), y) for s in self.leaf.pin_stubs]

    def taps(self) -> list["Tap"]:
        """vss taps on the edge away from the tracks: (layer, x0, x1, y of the edge)."""
        y = self.y + self.leaf.height if self.mirror_y else self.y
        return [(m, *self.xs(a, b), y) for m, a, b in self.leaf.ground_taps]


def _label(cv: Canvas, name: str, x0: float, y0: float, x1: float, y1: float) -> None:
    """Pin shape + text on Metal4's pin datatype (Magic port) and text datatype (KLayout LVS)."""
    cv.box("Metal4", x0, y0, x1, y1, dt=PIN_DT)
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    cv.text("Metal4", name, cx, cy, PIN_DT)
    cv.text("Metal4", name, cx, cy, TEXT_DT)


Tap = tuple[str, float, float, float]  # (layer, x0, x1, y of the leaf's edge)


def draw_ground(cv: Canvas, g: Track, ring: tuple[float, float, float, float], bx0: float,
                row_top: float, taps_low: list[Tap], taps_high: list[Tap]) -> tuple[float, float]:
    """The block's vss: Metal1..Metal4 buses over the guard ring's lower and upper
    sides and the margin inside them (their Metal1 is the ring's), each joined to
    the taps of its row, and a Metal1..Metal4 strap up the ring's left side and its
    margin from bus to bus, across the vss track's left end.

    Via1 stays off the ring itself (its contacts); Via2/Via3 fill the buses. Returns
    the lower bus's y span inside the ring (for the vss pin)."""
    ox0, oy0, ox1, oy1 = ring
    ix0, iy0, ix1, iy1 = ox0 + RING_W, oy0 + RING_W, ox1 - RING_W, oy1 - RING_W
    lo, hi = -TOP_BUS_GAP, row_top + TOP_BUS_GAP
    metals = METALS[: METALS.index(BUS_TOP) + 1]
    sx1 = bx0 - STRAP_GAP  # the strap's right edge, clear of the leaves and the pins
    if not oy0 < lo < hi < oy1 or g.x0 > sx1:
        raise LayoutError("vss buses: no room inside the ring")
    for m in metals:
        cv.box(m, ox0, oy0, ox1, lo)
        cv.box(m, ox0, hi, ox1, oy1)
        cv.box(m, ox0, oy0, sx1, oy1)
    via_array(cv, "Via1", ix0, iy0, ix1, lo)
    via_array(cv, "Via1", ix0, hi, ix1, iy1)
    via_array(cv, "Via1", ix0, lo + 0.3, sx1, hi - 0.3)
    for v in ("Via2", "Via3"):
        via_array(cv, v, ox0, oy0, ox1, lo)
        via_array(cv, v, ox0, hi, ox1, oy1)
        via_array(cv, v, ox0, lo + 0.3, sx1, hi - 0.3)
    for layer, a, b, y in taps_low:   # the units' row: down to the lower bus
        cv.box(layer, a, lo - 0.1, b, y + 0.1)
    for layer, a, b, y in taps_high:  # the bias cell: up to the upper bus
        cv.box(layer, a, y - 0.1, b, hi + 0.1)
    return iy0, lo


Span = tuple[float, float, float, float]  # x0, x1, y0, y1 of a Metal3 riser in the bank


def connect_shielded(cv: Canvas, stubs: list[Stub], vss: Stub, others: list[Stub], tracks: dict[str, Track],
                     risers: list[Span]) -> None:
    """Join a leaf's SHIELDED exports to their tracks under a vss plate: each drops to
    Metal2 at the leaf's edge (Via2), runs up on Metal2 to its track, and meets it on
    a Metal3 pad (Via2 and Via3); the Metal3 plate over them, from the leaf's edge to
    below the lowest of their tracks, is part of the leaf's vss riser, and reaches up
    to SHIELD_WING beyond them on either side where no other riser of the bank is
    (the rfout track's field reaches a riser round the plate's edge: 62 aF to vref
    with the plate flush, enough for |S22| 1.02; 2 aF with 8 um wings, at N=8).
    others: the leaf's other exports, none of which may lie under the plate; risers:
    every other Metal3 riser of the bank, which the wings keep EXPORT_GAP from."""
    y = vss.y0
    if any(s.y0 != y for s in stubs):
        raise LayoutError("shielded exports of one leaf must end at one edge")
    lowest = min(tracks[s.net].y0 for s in stubs)
    x0, x1 = min(s.x0 for s in stubs + [vss]), max(s.x1 for s in stubs + [vss])
    under = [s.net for s in others if s.x1 > x0 and s.x0 < x1]
    if under:
        raise LayoutError(f"exports {under} between the shielded ones and vss: the plate would short them")
    py0, py1 = y + SHIELD_CLEAR, lowest - SHIELD_CLEAR
    near = [(a, b) for a, b, c, d in risers if c < py1 + EXPORT_GAP and d > py0 - EXPORT_GAP]
    wx0 = max([x0 - SHIELD_WING] + [b + EXPORT_GAP for a, b in near if b <= x0])
    wx1 = min([x1 + SHIELD_WING] + [a - EXPORT_GAP for a, b in near if a >= x1])
    if any(a < x1 and b > x0 for a, b in near):
        raise LayoutError("a riser of the bank runs through a shield plate")
    cv.box("Metal3", snap(min(wx0, x0)), py0, snap(max(wx1, x1)), py1)
    for s in stubs:
        t = tracks[s.net]
        via_array(cv, "Via2", s.x0, y - 0.55, s.x1, y - 0.05)
        # full width where the vias are, RISER_W between (under the plate: Metal2 to
        # Metal3 is 67 aF/um2, 2 fF a unit at 1.5 um wide)
        cx = (s.x0 + s.x1) / 2
        cv.box("Metal2", s.x0, y - 0.6, s.x1, y)
        cv.box("Metal2", snap(cx - RISER_W / 2), y - 0.01, snap(cx + RISER_W / 2), t.y0 + 0.01)
        cv.box("Metal2", s.x0, t.y0, s.x1, t.y1)
        cv.box("Metal3", s.x0, t.y0, s.x1, t.y1)
        via_array(cv, "Via2", s.x0, t.y0, s.x1, t.y1)
        via_array(cv, "Via3", s.x0, t.y0, s.x1, t.y1)
    connect_stub(cv, vss, tracks[GROUND], y - 0.3)


def _leaves(ly: db.Layout, top: Cell) -> dict[str, Leaf]:
    """One leaf per cell (the units share theirs)."""
    leaves: dict[str, Leaf] = {}
    for inst in top.instances:
        c = inst.cell
        if c.name in leaves:
            continue
        if c.name not in LEAF_LAYOUTS:
            raise LayoutError(f"{top.name}/{inst.name}: no layout for cell {c.name}")
        leaves[c.name] = LEAF_LAYOUTS[c.name](ly, c, c.name)
    return leaves


def place_row(ly: db.Layout, top: Cell, leaves: dict[str, Leaf]) -> list[Placed]:
    """The units' row by the HBTs (the module's docstring): the reference's emitter
    centroid at x = 0, the others at +-(A + k pitch), all emitters at one height."""
    fp = floorplan(top)
    cell_of = {i.name: i.cell.name for i in top.instances}
    ref = leaves[cell_of[fp.reference]]
    rx, ry = emitter_centroid(ly, ref.cell)
    power = {n: emitter_centroid(ly, leaves[n].cell) for n in ("unit_cell", "dummy_cell")}
    h = max(x for x, _ in power.values())  # emitter centre from the leaf's inner edge
    unit = leaves["unit_cell"]
    a = snap(max(rx, ref.width - rx) + REF_GAP + h)
    # one unit cell and a gap, or more: an odd N's extra unit must leave the units'
    # centroid within half a pitch of the reference (A < pitch / 2, ODD_SLACK to spare)
    pitch = snap(max(unit.width + LEAF_GAP, 2 * a + ODD_SLACK))
    x_ref = snap(-rx)
    y_ref = snap(power["unit_cell"][1] - ry)
    if y_ref < 0:
        raise LayoutError(f"bias_ref's emitters ({ry:.2f} um) sit above the units' ({power['unit_cell'][1]:.2f} um)")
    k = fp.left
    placed = []
    for i, (name, mirror) in enumerate(fp.row):
        lf = leaves[cell_of[name]]
        if name == fp.reference:
            placed.append(Placed(name, lf, x_ref, y_ref))
            continue
        hx = power[cell_of[name]][0]
        if mirror:  # left of the reference: the dummy (i = 0), then units; i = k next to it
            xe = -(a + (k - i) * pitch)
            placed.append(Placed(name, lf, snap(xe + hx - lf.width), 0.0, mirror_x=True))
        else:
            j = i - k - 2  # the reference is at i = k + 1: j = 0 next to it
            xe = a + j * pitch
            placed.append(Placed(name, lf, snap(xe - hx), 0.0))
    return placed


def _clear_of(x: float, stubs: list[Stub], up: list[tuple[str, Stub]], step: int) -> float:
    """x of a row above's leaf (its exports `stubs` in leaf coordinates) moved right
    (step 1) or left (step -1) from x until each export is EXPORT_GAP clear of every
    export of the units' row: a riser from above must meet none rising from below
    (only the row above's vss risers would meet theirs at the vss track, and they keep
    clear too)."""
    moved = True
    while moved:
        moved = False
        for s in stubs:
            for _, u in up:
                # 1 pm of slack: a move lands on the 5 nm grid, and an overlap of round-off
                # alone would move it to where it already is, for ever (seen at N=2)
                if x + s.x1 > u.x0 - EXPORT_GAP + 1e-6 and x + s.x0 < u.x1 + EXPORT_GAP - 1e-6:
                    new = snap(u.x1 + EXPORT_GAP - s.x0) if step > 0 else snap(u.x0 - EXPORT_GAP - s.x1)
                    if (new - x) * step <= 0:
                        raise LayoutError(f"a leaf of the row above cannot clear the units' exports at x = {x}")
                    x, moved = new, True
    return x


def place_above(row: list[Placed], up: list[tuple[str, Stub]], bias: Leaf, stab: Leaf,
                decap: Leaf) -> tuple[float, float, float]:
    """x of the row above's leaves, (decap cell, bias cell, stability network): the bias
    cell, its exports ending EXPORT_CLEAR left of the reference's; the stability network
    at the row's right end, its exports past every export of the units' row but vss (so
    its rfout export drops to the rfout track beyond the right end of every input
    track); the decap cell LEAF_GAP left of the bias cell, or further left until its
    exports are clear of the units' row's (its vg export then drops straight onto the
    vg track, which runs on from the units' gates to it)."""
    ref = next(p for p in row if p.leaf.cell.name == "bias_ref")
    ref_x0 = min(s.x0 for s in ref.exports())
    bx = snap(ref_x0 - EXPORT_CLEAR - max(s.x1 for s in bias.pin_stubs))
    past = max(s.x1 for _, s in up if s.net != GROUND)
    sx = snap(max(bx + bias.width + LEAF_GAP, past + EXPORT_CLEAR - min(s.x0 for s in stab.pin_stubs)))
    # and EXPORT_GAP clear of the units' row's vss exports, whose risers meet its own at
    # the vss track
    sx = _clear_of(sx, stab.pin_stubs, up, 1)
    dx = _clear_of(snap(bx - LEAF_GAP - decap.width), decap.pin_stubs, up, -1)
    return dx, bx, sx


# The bias cell's big DC MIMs (va's bypass CA, then the feed filter's CF) go to its far
# left where that leaves the block no wider than this (um): where the bias cell is
# wider than the units' row (small N) the stab_cell then comes that much nearer the
# rfin export, and rfin's track is that much shorter (bias_plan's far_left).
FAR_LEFT = (("CA",), ("CA", "CF"))
WIDTH_TOL = 8.0


def choose_bias(ly: db.Layout, top: Cell, row: list[Placed], up: list[tuple[str, Stub]],
                leaves: dict[str, Leaf]) -> Leaf:
    """The bias cell's layout with the shortest rfin track among those that keep the
    block within WIDTH_TOL of its narrowest; the others are removed from the layout."""
    c = next(i.cell for i in top.instances if i.cell.name == "bias_cell")
    stab, decap = leaves["stab_cell"], leaves["decap_cell"]
    cands = [leaves["bias_cell"]]
    names = {d.name for d in c.devices}
    for k, fl in enumerate(FAR_LEFT):
        if all(n in names for n in fl):
            cands.append(LEAF_LAYOUTS["bias_cell"](ly, c, f"bias_cell$far{k}", far_left=fl))
    rx0, rx1 = min(p.x for p in row), max(p.x1 for p in row)

    def rfin_x(lf: Leaf) -> float:
        return next(s.x0 for s in lf.pin_stubs if s.net == "rfin")

    def score(lf: Leaf) -> tuple[float, float]:
        dx, bx, sx = place_above(row, up, lf, stab, decap)
        width = max(rx1, sx + stab.width) - min(rx0, dx)
        return width, (sx + rfin_x(stab)) - (bx + rfin_x(lf))

    scores = [score(lf) for lf in cands]
    w_min = min(w for w, _ in scores)
    best = min((i for i, (w, _) in enumerate(scores) if w <= w_min + WIDTH_TOL), key=lambda i: scores[i][1])
    for i, lf in enumerate(cands):
        if i != best:
            ly.prune_cell(lf.cell.cell_index(), -1)
    cands[best].cell.name = "bias_cell"
    leaves["bias_cell"] = cands[best]
    return cands[best]


def assemble(top: Cell) -> db.Layout:
    """The whole driver block as a layout whose top cell is top.name."""
    if not top.instances:
        raise LayoutError(f"{top.name} has no instances to place")
    top.check()
    try:
        fp = floorplan(top)
    except FloorplanError as e:
        raise LayoutError(str(e)) from None
    ly = new_layout()
    tc = ly.create_cell(top.name)
    cv = Canvas(ly, tc)
    leaves = _leaves(ly, top)
    row = place_row(ly, top, leaves)
    cell_of = {i.name: i.cell.name for i in top.instances}
    inst_of = {i.name: i for i in top.instances}
    units = [p.name for p in row if cell_of[p.name] == "unit_cell"]

    def nets(p: Placed) -> list[Stub]:
        net_of = dict(zip(inst_of[p.name].cell.pins, inst_of[p.name].nets))
        return [Stub(net_of[s.net], s.layer, s.x0, s.x1, s.y0) for s in p.exports()]

    # the row above (place_above, choose_bias)
    kinds = [cell_of[n] for n in fp.above]
    if kinds != list(ABOVE):
        raise LayoutError(f"{top.name}: the row above must be {', '.join(ABOVE)}; got {kinds}")
    up = [(p.name, s) for p in row for s in nets(p)]
    bias = choose_bias(ly, top, row, up, leaves)
    stab, decap = leaves["stab_cell"], leaves["decap_cell"]
    dx, bx, sx = place_above(row, up, bias, stab, decap)
    y_base = max(p.y + p.leaf.height for p in row) + BANK_GAP
    probes = [Placed(n, lf, x, 0.0, mirror_y=True) for n, lf, x in zip(fp.above, (decap, bias, stab), (dx, bx, sx))]
    tracks = plan_tracks([s for _, s in up] + [s for p in probes for s in nets(p)], y_base, TRACK_ORDER,
                         track_widths(len(units)), TRACK_GAPS)
    missing = [p for p in top.pins if p not in tracks]
    if missing:
        raise LayoutError(f"{top.name}: pins without any device terminal: {missing}")
    ytop_bank = bank_top(tracks, y_base)
    clear = RFIN_GAP if tracks["rfin"].y1 >= ytop_bank else BANK_GAP
    above = [Placed(p.name, p.leaf, p.x, snap(ytop_bank + clear), mirror_y=True) for p in probes]
    for p in row + above:
        tc.insert(db.DCellInstArray(p.leaf.cell.cell_index(), p.trans()))
    # the pin tracks start at a common left edge where their pins sit; rfin's pin is at
    # its track's own left end, the bias cell's rfin export (track_widths)
    x_pin = min(t.x0 for t in tracks.values()) - PIN_LEN - 1.0
    for p in top.pins:
        if p != "rfin":
            tracks[p].x0 = x_pin
    rfin = tracks["rfin"]
    rfin.x1 = max(rfin.x1, snap(rfin.x0 + PIN_LEN))
    bx0 = min(min(p.x for p in row + above), x_pin)
    block_right = max(p.x1 for p in row + above)
    row_top = max(p.y + p.leaf.height for p in above)
    # vss runs on to the ring's left side, where the vss strap joins it to the buses
    tracks[GROUND].x0 = ring_box(bx0, 0.0, block_right, row_top)[0]  # the ring's outer left edge
    draw_tracks(cv, tracks)
    # every Metal3 riser of the bank, for the shield plates' wings to keep clear of
    risers: list[Span] = [(s.x0, s.x1, s.y0 - 0.3, tracks[s.net].y1) for _, s in up if s.net not in SHIELDED]
    risers += [(s.x0, s.x1, tracks[s.net].y0, s.y0 + 0.3) for p in above for s in nets(p)]
    for p in row:
        ex = [s for name, s in up if name == p.name]
        shielded = [s for s in ex if s.net in SHIELDED]
        if shielded:
            vss = [s for s in ex if s.net == GROUND]
            if len(vss) != 1:
                raise LayoutError(f"{p.name}: shielded exports need the leaf's one vss export beside them")
            others = [s for s in ex if s not in shielded and s is not vss[0]]
            g = (vss[0].x0, vss[0].x1, vss[0].y0 - 0.3, tracks[GROUND].y1)  # the plate's own riser
            connect_shielded(cv, shielded, vss[0], others, tracks, [r for r in risers if r != g])
        for s in ex:
            if s not in shielded and not (shielded and s.net == GROUND):
                connect_stub(cv, s, tracks[s.net], s.y0 - 0.3)  # overlap the leaf's stub end
    for s in [s for p in above for s in nets(p)]:
        connect_stub(cv, s, tracks[s.net], s.y0 + 0.3, down=True)
    draw_guard_ring(cv, bx0, 0.0, block_right, row_top)
    # the vss buses lie over the ring
    by0, by1 = draw_ground(cv, tracks[GROUND], ring_box(bx0, 0.0, block_right, row_top), bx0, row_top,
                           [t for p in row for t in p.taps()], [t for p in above for t in p.taps()])
    for p in top.pins:
        t = tracks[p]
        if p == GROUND:
            # on the lower bus under the reference, the middle of the units
            _label(cv, p, -PIN_LEN / 2, by0, PIN_LEN / 2, by1)
        elif p == "rfin":
            _label(cv, p, t.x0, t.y0, t.x0 + PIN_LEN, t.y1)
        else:
            _label(cv, p, x_pin, t.y0, x_pin + PIN_LEN, t.y1)
    return ly
