"""Magic R-C extraction of a KLayout-built SG13G2 GDS, with the npn13G2 repaired.

Flat extraction. The GDS is flattened by KLayout (klayout.db, a copy in the work
folder) and Magic extracts that one flat cell: extract, extresist, ext2spice. On
the hierarchical GDS Magic's extresist only builds networks for the top cell's
nets, while every device sits in a PCell two levels down, so no device terminal
was on a network node and no parasitic R was in series with any device
(measured: Icq of the extracted netlist equal to the schematic's to 6 digits).
Flattening in Magic loses a Via1-on-contact connection (tool-chain notes); a GDS
flattened by KLayout and read by Magic does not (checked by check_extracted
against the schematic and by the KLayout LVS of the flat copy).

Magic's SG13G2 tech file extracts npn13G2 wrongly (measured, see the tool-chain
notes): the emitter terminal is the emitter-contact node 'gec', which is not
connected to Metal1, so the emitter floats; Nx>1 gives one device without Nx;
le and we come out swapped. And extresist cannot place any npn13G2 terminal on
its network (the device's identifier layer is on Magic's well plane, its
terminals on the active plane: 'Missing terminal connection', 'Orphaned node').
Simulated as is, Ic falls by six decades.

Repair, between Magic's extraction and its netlisting:
  - in <top>.ext, emitter: the layout's own geometry is the trusted source. The
    Metal1 over the emitter contact is followed through vias (KLayout regions on
    the GDS) and the Magic node lying on that metal becomes the emitter terminal.
  - Nx, le, we: counted and measured from the emitter windows (EmWind 33/0) on
    that emitter metal; cross-checked against the PCell's own Nx (read from the
    hierarchical GDS before flattening).
  - in <top>.res.ext (the resistor networks), each npn13G2 terminal (C, B, E) gets
    a node of its own at its contacts, joined to its net by the resistance of the
    metal between (extresist prunes the branches that end at no terminal it knows,
    so Magic gives none of it): klayout.pex on the terminal's metal and vias with
    Magic's own sheet and per-cut values (kobias.signoff.rpath), from the contact
    area to the electrically nearest node of the net's Magic network (through Cont
    where that node is on a resistor head or diffusion); a net with no Magic network
    gets the klayout.pex network among its npn13G2 terminals and pins. Each value
    is listed in the netlist header. A Magic node at a via is on one of the via's
    two metals and .res.ext does not say which: the metal nearer the terminal is
    taken (at most that via's R off).
Then ext2spice writes a flat netlist from the repaired files, and this module
rewrites its header (.subckt <top> <pins in the given order>), completes the kit
parameters (rppd m=1 b=0, cap_cmim m=1, MOS ng=1 m=1; rppd postsim=1 in R+C, see
RPPD_POSTSIM) and adds '.option rshunt' when capacitor-only nodes remain (ngspice
needs it). Magic's ext2spice writes every resistor 0.5 milliohm above its .res.ext
value (seen on every R; a zero-ohm join comes out as 0.0005 ohm).

check_extracted() then compares the result with the schematic: device counts
per kind, every HBT with its Nx and its emitter on a net that is not floating
and has the schematic's neighbours, and (check_r_networks) that the parasitic
resistor networks are in series with devices: a network whose device terminals
and pins all sit on one node carries no current and is a fault.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from . import kit, rpath
from .spice import KIT_KINDS, Dev, Flat, SpiceError, flatten, is_number, number

TCL = Path(__file__).with_name("pex.tcl")

# GDS (layer, datatype) of the routing layers, by the Magic type names used in
# .ext node lines (a node is named after one of its tiles: 'm1_70_n157#').
METAL_LAYERS: dict[str, tuple[int, int]] = {
    "m1": (8, 0), "metal1": (8, 0), "m2": (10, 0), "metal2": (10, 0),
    "m3": (30, 0), "metal3": (30, 0), "m4": (50, 0), "metal4": (50, 0),
    "m5": (67, 0), "metal5": (67, 0), "m6": (126, 0), "metal6": (126, 0),
    "m7": (134, 0), "metal7": (134, 0),
    "v1": (19, 0), "via1": (19, 0), "v2": (29, 0), "via2": (29, 0), "v3": (49, 0), "via3": (49, 0),
    "v4": (66, 0), "via4": (66, 0), "v5": (125, 0), "via5": (125, 0), "v6": (133, 0), "via6": (133, 0),
}
# metal, via, metal, via ... bottom to top (for following the emitter net up)
STACK = [(8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0),
         (125, 0), (126, 0), (133, 0), (134, 0)]
EMWIND = (33, 0)
EMITTER_CONTACT_TYPES = {"gec", "gemitterc", "gemitc", "gecontact", "nec", "nemitterc", "hvnec"}


class PexError(RuntimeError):
    pass


@dataclass
class HbtMark:
    """One npn13G2 PCell instance of the hierarchical GDS: its terminal marks (the
    C/B/E texts the PCell draws on its terminal metal) in top coordinates, um."""
    c: tuple[float, float]
    b: tuple[float, float]
    e: tuple[float, float]
    nx: int | None
    box: tuple[float, float, float, float]  # the PCell's bbox, um
    # 'c', 'b', 'e' -> the terminal's contact area on Metal1, boxes in dbu of the flat
    # copy: the PCell's Cont cuts under its C and B metal, its emitter windows under E
    ports: dict[str, list[tuple[int, int, int, int]]] = field(default_factory=dict)


@dataclass
class NpnRepair:
    cell: str
    emitter_from: str
    emitter_to: str
    nx: int
    le_um: float
    we_um: float
    pcell_nx: int | None  # the PCell's own Nx when the GDS carries it
    # for the resistor-network attachment (flat extraction)
    where: tuple[str, str] = ("", "")  # the device's position tokens in the .ext line
    nets: dict[str, str] = field(default_factory=dict)  # 'b', 'e', 'c' -> Magic net
    mark: HbtMark | None = None


@dataclass
class Attach:
    """How one npn13G2 terminal was joined to its net: a new node at the terminal's
    contacts ('term_node'), a resistor r_ohm of the metal between the contacts and
    'node', computed from the layout (kobias.signoff.rpath)."""
    device: str  # 'npn13G2 at (x, y)'
    term: str  # 'c', 'b' or 'e'
    net: str  # Magic's net name
    node: str  # the network node it is joined to (Magic's, or one of a klayout.pex network)
    dist_um: float | None  # from the PCell's terminal mark to that node; None: no Magic network
    r_ohm: float | None = None  # resistance terminal contacts -> node; None: left on the bare net
    term_node: str = ""  # the terminal's own node in the netlist
    how: str = ""  # 'branch' (to the nearest node of Magic's network) or 'klayout network'
    next_nodes: list[tuple[str, float]] = field(default_factory=list)  # the next-nearest nodes, ohm


@dataclass
class PexReport:
    spice: Path
    mode: str  # 'RC' or 'C-only'
    mode_reason: str
    repairs: list[NpnRepair] = field(default_factory=list)
    attaches: list[Attach] = field(default_factory=list)
    r_nets: dict[str, int] = field(default_factory=dict)  # net -> parasitic R in its network
    devices: Counter = field(default_factory=Counter)
    n_res: int = 0
    n_cap: int = 0
    rshunt: bool = False
    seconds: float = 0.0
    notes: list[str] = field(default_factory=list)


# ------------------------------------------------------------------ .ext files
_TOK = re.compile(r'"[^"]*"|\S+')


@dataclass
class ExtNode:
    name: str
    x: int
    y: int
    type: str


def read_ext(path: Path) -> tuple[float, dict[str, ExtNode], list[str]]:
    """(um per Magic unit, nodes by name, the lines) of one .ext file."""
    lines = path.read_text().splitlines()
    um_per_unit = None
    nodes: dict[str, ExtNode] = {}
    for ln in lines:
        toks = _TOK.findall(ln)
        if not toks:
            continue
        if toks[0] == "scale":  # scale <rscale> <cscale> <lscale in centimicrons>
            um_per_unit = float(toks[3]) / 100.0
        elif toks[0] in ("node", "substrate"):
            name = toks[1].strip('"')
            nodes[name] = ExtNode(name, int(toks[4]), int(toks[5]), toks[6])
    if um_per_unit is None:
        raise PexError(f"{path}: no scale line")
    return um_per_unit, nodes, lines


@dataclass
class ExtDevice:
    line_no: int
    toks: list[str]
    model: str
    first_term: int  # index of the substrate token; terminals follow as triples

    def terminals(self) -> list[str]:
        out = []
        i = self.first_term + 1
        while i < len(self.toks):
            out.append(self.toks[i].strip('"'))
            i += 3
        return out


def ext_devices(lines: list[str], model_prefix: str) -> list[ExtDevice]:
    out = []
    for i, ln in enumerate(lines):
        toks = _TOK.findall(ln)
        if len(toks) > 7 and toks[0] == "device" and toks[2].lower().startswith(model_prefix):
            j = 7
            while j < len(toks) and not toks[j].startswith('"'):
                j += 1  # parameter tokens (w1=180 ...) up to the quoted substrate node
            out.append(ExtDevice(i, toks, toks[2], j))
    return out


# ------------------------------------------------------------------ geometry
def _stack_regions(cell, ly) -> list:
    import klayout.db as kdb

    regs = []
    for ld in STACK:
        li = ly.find_layer(*ld)
        regs.append(kdb.Region(cell.begin_shapes_rec(li)).merged() if li is not None else kdb.Region())
    return regs


def _emitter_metal(cell, ly, x_um: float, y_um: float, regs: list | None = None, start: tuple = (0,)):
    """Regions (per STACK layer) of the metal net on the emitter contact at (x, y),
    followed through vias within `cell` and its children. The net starts on the
    first STACK layer among `start` (indices) that has a shape at (x, y)."""
    import klayout.db as kdb

    dbu = ly.dbu
    if regs is None:
        regs = _stack_regions(cell, ly)
    probe = kdb.Region(kdb.Box(round(x_um / dbu) - 1, round(y_um / dbu) - 1,
                               round(x_um / dbu) + 1, round(y_um / dbu) + 1))
    net = [kdb.Region() for _ in STACK]
    for k in start:
        net[k] = regs[k].interacting(probe)
        if not net[k].is_empty():
            break
    else:
        raise PexError(f"{cell.name}: no {'/'.join(str(STACK[k]) for k in start)} metal at "
                       f"({x_um:.3f}, {y_um:.3f}) um")
    grown = True
    while grown:  # fixed point: each layer takes what touches its neighbours' net shapes
        grown = False
        for k in range(len(STACK)):
            new = kdb.Region()
            for nb in (k - 1, k + 1):
                if 0 <= nb < len(STACK) and not net[nb].is_empty():
                    new += regs[k].interacting(net[nb])
            new = (new + net[k]).merged()
            if new.count() != net[k].count() or (new ^ net[k]).area() > 0:
                net[k] = new
                grown = True
    return net


def _inside(region, x_um: float, y_um: float, dbu: float) -> bool:
    import klayout.db as kdb

    p = kdb.Region(kdb.Box(round(x_um / dbu), round(y_um / dbu), round(x_um / dbu) + 1, round(y_um / dbu) + 1))
    return not region.interacting(p).is_empty()


def _pcell_nx(cell) -> int | None:
    try:
        if cell.is_pcell_variant():
            p = cell.pcell_parameters_by_name()
            return int(p.get("Nx")) * int(p.get("Ny", 1))
    except (RuntimeError, TypeError, ValueError):
        return None
    return None


def repair_npn(ext_dir: Path, gds: Path, marks: list[HbtMark] | None = None,
               probed: dict[str, list[str]] | None = None) -> list[NpnRepair]:
    """Rewrite every npn13G2 device line in ext_dir/*.ext: emitter, Nx, le, we.

    With `marks` (from flatten_gds; `gds` is then the flat copy) each HBT's PCell
    gives Nx, and `probed` (Magic's node under each terminal mark) names the
    emitter net: in a flat cell Magic names a net after any of its tiles (often a
    resistor's poly head), so the metal-tile search below finds nothing there.
    The mark must lie on the emitter metal found by geometry, and the base and
    collector probes must be Magic's own base and collector nodes."""
    import klayout.db as kdb

    kit.load_sg13_dev()  # so that PCell variants (and their Nx) are recognised
    ly = kdb.Layout()
    ly.read(str(gds))
    dbu = ly.dbu
    repairs: list[NpnRepair] = []
    for ext in sorted(ext_dir.glob("*.ext")):
        if ext.name.endswith(".res.ext"):
            continue
        um, nodes, lines = read_ext(ext)
        devs = ext_devices(lines, "npn13g2")
        if not devs:
            continue
        cname = ext.name[:-4]
        cell = ly.cell(cname)
        if cell is None:
            raise PexError(f"Magic cell {cname} (with {len(devs)} npn13G2) is not in {gds.name}")
        seen_components: list = []
        for d in devs:
            if d.model != "npn13g2":
                raise PexError(f"{cname}: HBT model {d.model} is not handled (only npn13G2)")
            terms = d.terminals()
            e_terms = [t for t in terms if t in nodes and nodes[t].type in EMITTER_CONTACT_TYPES]
            if len(e_terms) != 1:
                raise PexError(f"{cname}: npn13G2 at line {d.line_no + 1} has {len(e_terms)} emitter-contact "
                               f"terminals among {terms} (Magic tech changed?)")
            e_node = nodes[e_terms[0]]
            ex, ey = (e_node.x + 0.5) * um, (e_node.y + 0.5) * um
            net = _emitter_metal(cell, ly, ex, ey)
            mark, mi = None, -1
            if marks is not None:
                inside = [i for i, m in enumerate(marks)
                          if m.box[0] <= ex <= m.box[2] and m.box[1] <= ey <= m.box[3]]
                if len(inside) != 1:
                    raise PexError(f"{cname}: the npn13G2 emitter at ({ex:.3f}, {ey:.3f}) um lies in "
                                   f"{len(inside)} npn13G2 PCell boxes, expected 1")
                mi = inside[0]
                mark = marks[mi]
            if mark is not None and probed is not None:
                if not any(_inside(net[STACK.index(ld)], *mark.e, dbu) for ld in ((8, 0), (10, 0))):
                    raise PexError(f"{cname}: the PCell's E mark {mark.e} is not on the emitter metal "
                                   f"found from the emitter contact at ({ex:.3f}, {ey:.3f}) um")
                got = {t: probed.get(f"hbt{mi}_{t}", []) for t in ("b", "e", "c")}
                for t, want in (("b", terms[0]), ("c", terms[2])):
                    if got[t] != [want]:
                        raise PexError(f"{cname}: Magic's node under the PCell's {t.upper()} mark is "
                                       f"{got[t]}, but the device's {t} terminal is {want}")
                if len(got["e"]) != 1 or got["e"][0] not in nodes:
                    raise PexError(f"{cname}: Magic's node under the PCell's E mark is {got['e']}, "
                                   "expected one node of this cell")
                cands = [nodes[got["e"][0]]]
            else:
                cands = [n for n in nodes.values() if n.type.lower() in METAL_LAYERS
                         and _inside(net[STACK.index(METAL_LAYERS[n.type.lower()])], (n.x + 0.5) * um,
                                     (n.y + 0.5) * um, dbu)]
            if len(cands) != 1:
                raise PexError(f"{cname}: the emitter metal at ({ex:.3f}, {ey:.3f}) um is "
                               f"{len(cands)} Magic nodes {[c.name for c in cands]}, expected 1")
            if any((net[0] ^ c).area() == 0 for c in seen_components):
                raise PexError(f"{cname}: two npn13G2 share one emitter metal in one cell; "
                               "Nx by geometry needs one HBT per emitter net here")
            seen_components.append(net[0])
            li = ly.find_layer(*EMWIND)
            wins = (kdb.Region(cell.begin_shapes_rec(li)).merged() if li is not None else kdb.Region())
            wins = wins.interacting(net[0])
            if wins.is_empty():
                raise PexError(f"{cname}: no emitter window (EmWind) under the emitter metal")
            dims = {(min(b.width(), b.height()), max(b.width(), b.height())) for b in
                    (p.bbox() for p in wins.each())}
            if len(dims) != 1:
                raise PexError(f"{cname}: emitter windows of different sizes {sorted(dims)}")
            we_db, le_db = dims.pop()
            nx = wins.count()
            pnx = _pcell_nx(cell)
            if mark is not None and pnx is None:
                pnx = mark.nx
            if pnx is not None and pnx != nx:
                raise PexError(f"{cname}: {nx} emitter windows but the PCell says Nx={pnx}")
            le_um, we_um = le_db * dbu, we_db * dbu
            # rebuild the line: keep class/model/coords, new parameters, new emitter
            toks = list(d.toks)
            toks[7:d.first_term] = [f"Nx={nx}", f"le={_u(le_um)}", f"we={_u(we_um)}"]
            shift = 3 - (d.first_term - 7)
            ei = d.first_term + shift + 1 + 3 * terms.index(e_node.name)
            toks[ei] = f'"{cands[0].name}"'
            lines[d.line_no] = " ".join(toks)
            if len(terms) != 3 or terms[1] != e_node.name:
                raise PexError(f"{cname}: npn13G2 terminals {terms}: expected base, emitter contact, "
                               "collector (Magic tech changed?)")
            repairs.append(NpnRepair(cname, e_node.name, cands[0].name, nx, le_um, we_um, pnx,
                                     where=(d.toks[3], d.toks[4]),
                                     nets={"b": terms[0], "e": cands[0].name, "c": terms[2]}, mark=mark))
        orig = ext.with_suffix(".ext.orig")
        if not orig.exists():
            orig.write_text(ext.read_text())
        ext.write_text("\n".join(lines) + "\n")
    return repairs


def _u(x_um: float) -> str:
    return f"{round(x_um, 4):g}u"


NEAREST_NODES = 40  # candidates per npn13G2 terminal (geometrically nearest Magic nodes)


def attach_npn(ext_dir: Path, top: str, repairs: list[NpnRepair], gds: Path,
               mt: "rpath.MetalTech | None" = None) -> list[Attach]:
    """Join each repaired npn13G2's terminals to their nets in <top>.res.ext, with
    the resistance of the metal between, computed from the layout.

    extresist leaves npn13G2 terminals on the bare net names (it cannot see them)
    and prunes the metal that leads only to them, so that metal is in no network.
    Here, for each terminal (C, B, E): its contact area (the PCell's Cont cuts under
    its C or B metal, its emitter windows under E) is one port; the terminal's own
    metal (Metal1 and up, through vias, in the flat `gds`) is followed from there;
    the nodes of the net's Magic network that lie on that metal are the other
    ports. klayout.pex (kobias.signoff.rpath, with Magic's sheet and via values)
    gives the resistance from the terminal to each of them, the others floating;
    the terminal gets a node of its own, joined by that resistance to the nearest
    one (in ohms). A net with no Magic node on the terminal's metal (extresist made
    no network for it, and it has no port) gets the klayout.pex network among all
    its npn13G2 terminals instead, joined to the bare net at the first one."""
    import klayout.db as kdb

    from . import rpath

    res = ext_dir / f"{top}.res.ext"
    ext = ext_dir / f"{top}.ext"
    if not res.is_file():
        return []
    if STACK != rpath.STACK:
        raise PexError("pex.STACK and rpath.STACK differ")
    mt = mt or rpath.magic_tech()
    um, _, ext_lines = read_ext(ext)
    lines = res.read_text().splitlines()
    by_net: dict[str, list[tuple[str, int, int]]] = {}
    for ln in lines:
        toks = _TOK.findall(ln)
        if len(toks) >= 6 and toks[0] == "rnode":
            name = toks[1].strip('"')
            by_net.setdefault(name.split(".", 1)[0].rstrip("#"), []).append((name, int(toks[4]), int(toks[5])))
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    dbu = ly.dbu
    regs = _stack_regions(cell, ly)
    todo = {r.where: r for r in repairs if r.cell == top and r.mark is not None}

    # the npn13G2 device lines of .res.ext (one added from .ext where extresist wrote none)
    dev_at: dict[tuple[str, str], int] = {}
    for i, ln in enumerate(lines):
        toks = _TOK.findall(ln)
        if len(toks) > 7 and toks[0] == "device" and toks[2].lower() == "npn13g2":
            if (toks[3], toks[4]) not in todo:
                raise PexError(f"{res.name}: npn13G2 at ({toks[3]}, {toks[4]}) was not repaired in {ext.name}")
            dev_at[(toks[3], toks[4])] = i
    for d in ext_devices(ext_lines, "npn13g2"):
        where = (d.toks[3], d.toks[4])
        if where in todo and where not in dev_at:
            lines.append(" ".join(d.toks[:7] + d.toks[d.first_term:]))  # .res.ext lines carry no parameters
            dev_at[where] = len(lines) - 1

    added: list[str] = []
    count: Counter = Counter()
    attaches: list[Attach] = []
    new_term: dict[tuple[tuple[str, str], str], str] = {}

    def new_node(base: str, x_db: float, y_db: float, kind: str = "h") -> str:
        name = f"{base}.{kind}{count[(base, kind)]}"
        count[(base, kind)] += 1
        added.append(f'rnode "{name}" 0 0 {round(x_db * dbu / um)} {round(y_db * dbu / um)} 0')
        return name

    def term_port(r: NpnRepair, term: str) -> tuple["rpath.Port", float, float]:
        boxes = r.mark.ports.get(term)
        if not boxes:
            raise PexError(f"npn13G2 at {r.where}: no contact area for terminal {term}")
        cx = sum((b[0] + b[2]) / 2 for b in boxes) / len(boxes)
        cy = sum((b[1] + b[3]) / 2 for b in boxes) / len(boxes)
        return rpath.Port([(0, kdb.Polygon(kdb.Box(*b))) for b in boxes], []), cx, cy

    def point_ports(metal: list, x: int, y: int) -> list:
        """One port per metal layer at (x, y): a Magic node at a via is on one of the
        via's two metals, and .res.ext does not say which (see the module doc)."""
        X, Y = round(x * um / dbu), round(y * um / dbu)
        probe = kdb.Region(kdb.Box(X - 5, Y - 5, X + 5, Y + 5))
        out = []
        for k in range(0, len(STACK), 2):  # metals only
            clip = (metal[k] & probe).decompose_convex_to_region()
            if not clip.is_empty():
                out.append(rpath.Port([(k, p) for p in clip.each()], []))
        return out

    li_poly, li_act, li_cont = (ly.find_layer(*ld) for ld in (POLY, ACTIV, CONT))
    lower = [(kdb.Region(cell.begin_shapes_rec(li)).merged() if li is not None else kdb.Region(), ohm)
             for li, ohm in ((li_poly, mt.cont_poly), (li_act, mt.cont_diff))]
    conts_all = kdb.Region(cell.begin_shapes_rec(li_cont)).merged() if li_cont is not None else kdb.Region()

    def contacts_to(metal: list, x: int, y: int) -> list:
        """A Magic node off the metal (on a resistor head, a diffusion): the Cont
        areas under this metal that land on the poly or diffusion shape holding the
        node, each with Magic's contact R (per-cut value / its cut count)."""
        X, Y = round(x * um / dbu), round(y * um / dbu)
        probe = kdb.Region(kdb.Box(X - 5, Y - 5, X + 5, Y + 5))
        for reg, per_cut in lower:
            shape = reg.interacting(probe)
            if shape.is_empty():
                continue
            out = []
            for c in conts_all.interacting(shape).interacting(metal[0]).each():
                b = c.bbox()
                n_cuts = rpath.cont_cuts(b.width() * dbu, b.height() * dbu)
                pieces = (kdb.Region(c) & metal[0]).decompose_convex_to_region()
                out.append((rpath.Port([(0, q) for q in pieces.each()], []), per_cut / n_cuts))
            return out
        return []

    texts = {}

    def pin_boxes(net: str, k: int):
        """Pin boxes (datatype 2) of metal STACK[k] under a text `net` (datatype 2 or 25)."""
        lnum = STACK[k][0]
        if (net, k) not in texts:
            reg = kdb.Region()
            li_pin = ly.find_layer(lnum, 2)
            if li_pin is not None:
                boxes = kdb.Region(cell.begin_shapes_rec(li_pin))
                for dt in (2, 25):
                    li = ly.find_layer(lnum, dt)
                    if li is None:
                        continue
                    it = cell.begin_shapes_rec(li)
                    while not it.at_end():
                        sh = it.shape()
                        if sh.is_text() and sh.text_string == net:
                            p = it.trans() * sh.text.position()
                            reg += boxes.interacting(kdb.Region(kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)))
                        it.next()
            texts[(net, k)] = reg.merged()
        return texts[(net, k)]

    metals: list[list] = []  # nets' metals found so far (terminals of one net share theirs)

    def net_metal(x_um: float, y_um: float) -> list:
        k = next((k for k in (0, 2) if _inside(regs[k], x_um, y_um, dbu)), None)  # as _emitter_metal starts
        for m in metals:
            if k is not None and _inside(m[k], x_um, y_um, dbu):
                return m
        metals.append(_emitter_metal(cell, ly, x_um, y_um, regs, start=(0, 2)))
        return metals[-1]

    no_network: dict[str, list[tuple[NpnRepair, str]]] = {}
    for where, r in todo.items():
        for term in ("b", "e", "c"):
            net = r.nets[term]
            base = net.rstrip("#")
            x_um, y_um = getattr(r.mark, term)
            label = f"npn13G2 at ({x_um:.2f}, {y_um:.2f}) um"
            metal = net_metal(x_um, y_um)
            locs: dict[tuple[int, int], list[str]] = {}
            for name, x, y in by_net.get(base, []):
                locs.setdefault((x, y), []).append(name)
            on_metal, off_metal = [], []  # (name, x, y, port) / (name, x, y, [(cont port, ohm)])
            # the NEAREST_NODES nearest (in um) of the net's Magic nodes are the candidates: a net
            # such as gnd has thousands, and one solve per candidate on its whole metal is slow
            tx, ty = (sum(b[0] + b[2] for b in r.mark.ports[term]) / 2 / len(r.mark.ports[term]) * dbu / um,
                      sum(b[1] + b[3] for b in r.mark.ports[term]) / 2 / len(r.mark.ports[term]) * dbu / um)
            near = sorted(locs.items(), key=lambda kv: (kv[0][0] - tx) ** 2 + (kv[0][1] - ty) ** 2)
            for (x, y), names in sorted(near[:NEAREST_NODES]):
                pp = point_ports(metal, x, y)
                if pp:
                    on_metal += [(sorted(names)[0], x, y, p) for p in pp]
                else:
                    conts = contacts_to(metal, x, y)
                    if conts:
                        off_metal.append((sorted(names)[0], x, y, conts))
            if not on_metal and not off_metal:
                no_network.setdefault(base, []).append((r, term))
                continue
            tp, cx, cy = term_port(r, term)
            ports = [tp] + [c[3] for c in on_metal]
            links = []
            for c in off_metal:
                links.append([])
                for cport, ohm in c[3]:
                    links[-1].append((len(ports), ohm))
                    ports.append(cport)
            rn = rpath.extract({k: m for k, m in enumerate(metal)}, ports, dbu, mt)
            rn, vnodes = rpath.with_nodes(rn, links)
            reff = rpath.effective_r(rn, 0, rn.port_node[1:1 + len(on_metal)] + vnodes)
            cands = on_metal + off_metal
            j = min(range(len(cands)), key=lambda i: reff[i])
            if reff[j] == float("inf"):
                raise PexError(f"{label} {term}: the terminal's metal reaches none of the {len(cands)} nodes of "
                               f"net {net} on it or under its contacts")
            name, bx, by, _ = cands[j]
            tnode = new_node(base, cx, cy)
            added.append(f'resist "{tnode}" "{name}" {reff[j]:.6g}')
            new_term[(where, term)] = tnode
            attaches.append(Attach(label, term, net, name, ((bx * um - x_um) ** 2 + (by * um - y_um) ** 2) ** 0.5,
                                   reff[j], tnode, "branch" if j < len(on_metal) else "branch via Cont",
                                   sorted(((cands[i][0], reff[i]) for i in range(len(cands))
                                           if cands[i][0] != name), key=lambda t: t[1])[:3]))

    for base, terms in no_network.items():
        metal = [kdb.Region() for _ in STACK]
        ports, centres = [], []
        for r, term in terms:
            x_um, y_um = getattr(r.mark, term)
            m = net_metal(x_um, y_um)
            metal = [(a + b).merged() for a, b in zip(metal, m)]
            tp, cx, cy = term_port(r, term)
            ports.append(tp)
            centres.append((cx, cy))
        net = terms[0][0].nets[terms[0][1]]
        n_terms = len(ports)
        for k in range(0, len(STACK), 2):  # the net's pins (its name as a label on a pin box) on this metal
            pins = pin_boxes(net, k) & metal[k]
            for poly in pins.decompose_convex_to_region().each():
                ports.append(rpath.Port([(k, poly)], []))
                b = poly.bbox()
                centres.append(((b.left + b.right) / 2, (b.bottom + b.top) / 2))
        rn = rpath.extract({k: m for k, m in enumerate(metal)}, ports, dbu, mt)
        names: dict[int, str] = {}  # network node -> netlist node
        if len(ports) > n_terms:
            names[rn.port_node[n_terms]] = net  # the first pin is the bare net's own node
        for i, (cx, cy) in enumerate(centres):
            if rn.port_node[i] not in names:
                names[rn.port_node[i]] = new_node(base, cx, cy)
        for k in range(rn.n_nodes):
            if k not in names:  # internal node (placed at the first terminal: no position from the network)
                names[k] = new_node(base, *centres[0], kind="k")
        for a, b, ohm in rn.elements:
            added.append(f'resist "{names[a]}" "{names[b]}" {ohm:.6g}')
        joined: list[int] = []  # the first port of each connected part is joined to the bare net
        for i in ([n_terms] if len(ports) > n_terms else []) + list(range(len(ports))):
            if not any(rpath.effective_r(rn, j)[i] < float("inf") for j in joined):
                joined.append(i)
                if names[rn.port_node[i]] != net:
                    added.append(f'resist "{net}" "{names[rn.port_node[i]]}" 0.0')
        for i, (r, term) in enumerate(terms):
            x_um, y_um = getattr(r.mark, term)
            new_term[(r.where, term)] = names[rn.port_node[i]]
            reach = [x for j, x in enumerate(rpath.effective_r(rn, i)) if j != i and x < float("inf")]
            if len(ports) > n_terms:  # to the pin
                reach = [rpath.effective_r(rn, i)[n_terms]]
            attaches.append(Attach(f"npn13G2 at ({x_um:.2f}, {y_um:.2f}) um", term, net, net, None,
                                   min(reach) if reach else None, names[rn.port_node[i]], "klayout network"))

    for where, i in dev_at.items():
        toks = _TOK.findall(lines[i])
        q = [j for j, t in enumerate(toks) if t.startswith('"')]  # substrate, then b, e, c triples
        if len(q) != 4:
            raise PexError(f"{res.name}: npn13G2 line with {len(q)} nodes: {lines[i]}")
        for j, term in zip(q[1:], ("b", "e", "c")):
            toks[j] = f'"{new_term[(where, term)]}"'
        lines[i] = " ".join(toks)
    orig = res.with_suffix(".ext.orig")
    if not orig.exists():
        orig.write_text(res.read_text())
    res.write_text("\n".join(lines + added) + "\n")
    return attaches


# ------------------------------------------------------------------ flat copy
TEXT = (63, 0)  # the SG13_dev PCells' terminal marks (C, B, E) are texts here


def _is_npn_cell(cell) -> bool:
    if cell.name.split("$")[0] == "npn13G2":
        return True
    try:
        return bool(cell.is_pcell_variant() and cell.pcell_declaration().name() == "npn13G2")
    except (RuntimeError, AttributeError):
        return False


CONT, POLY, ACTIV = (6, 0), (5, 0), (1, 0)


def _npn_contacts(ly, pcell, trans, local: dict) -> dict[str, list[tuple[int, int, int, int]]]:
    """The terminal contact areas of one npn13G2 PCell instance, in top coordinates:
    the PCell's own Metal1 shape under each terminal mark (C, B, E), then the Cont
    cuts under it (C, B) or the emitter windows under it (E). Read from the PCell
    itself, before flattening merges its metal with the routing."""
    import klayout.db as kdb

    def layer(ld):
        li = ly.find_layer(*ld)
        return kdb.Region(pcell.begin_shapes_rec(li)) if li is not None else kdb.Region()

    out = {}
    for t, pos in local.items():
        # the mark is on Metal1, or on Metal2 (the emitter of Nx>1: Via1 down to one Metal1 per emitter)
        metal = _emitter_metal(pcell, ly, pos.x * ly.dbu, pos.y * ly.dbu, start=(0, 2))[0]
        areas = (layer(EMWIND) if t == "e" else layer(CONT)).merged().interacting(metal)
        if metal.is_empty() or areas.is_empty():
            raise PexError(f"npn13G2 PCell {pcell.name}: no Metal1 with {'emitter windows' if t == 'e' else 'Cont'} "
                           f"under its {t.upper()} mark at {pos}")
        boxes = []
        for poly in areas.each():
            b = (poly.transformed(trans)).bbox()
            boxes.append((b.left, b.bottom, b.right, b.top))
        out[t] = sorted(boxes)
    return out


def flatten_gds(gds: Path, top: str, out: Path) -> list[HbtMark]:
    """Write `top` of `gds` flattened (one cell, same name) to `out`; return the
    npn13G2 PCell instances' terminal marks and Nx, read before flattening."""
    import klayout.db as kdb

    kit.load_sg13_dev()  # PCell variants (and their Nx) recognised
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise PexError(f"no cell {top} in {gds.name}")
    dbu = ly.dbu
    found: dict[tuple, dict] = {}
    li = ly.find_layer(*TEXT)
    if li is not None:
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            sh, c = it.shape(), it.cell()
            if sh.is_text() and sh.text_string in ("C", "B", "E") and _is_npn_cell(c):
                t = it.trans()
                m = found.setdefault((c.cell_index(), str(t)), {"nx": _pcell_nx(c), "box": t * c.bbox(),
                                                                "cell": c, "trans": t, "local": {}})
                p = t * sh.text.position()  # Shape.text_pos is a vector: no displacement
                m[sh.text_string.lower()] = (p.x * dbu, p.y * dbu)
                m["local"][sh.text_string.lower()] = sh.text.position()
            it.next()
    marks = []
    for m in found.values():
        if not {"c", "b", "e"} <= set(m):
            raise PexError(f"an npn13G2 PCell at {m['box']} lacks a C, B or E terminal mark on {TEXT}")
        b = m["box"]
        marks.append(HbtMark(m["c"], m["b"], m["e"], m["nx"],
                             (b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu),
                             ports=_npn_contacts(ly, m["cell"], m["trans"], m["local"])))
    cell.flatten(-1, True)
    opt = kdb.SaveLayoutOptions()
    opt.select_cell(cell.cell_index())
    ly.write(str(out), opt)
    return marks


# ------------------------------------------------------------------ Magic runs
def _magic(work: Path, gds: Path, top: str, stage: str, rc: bool, out: Path | None, log: Path,
           probes: Path | None = None) -> int:
    magic = kit.need_tool("magic")
    run_tcl = work / f"run_{stage}.tcl"
    tcl_str = lambda s: "{" + str(s) + "}"  # noqa: E731  (Tcl braces: no $ substitution)
    run_tcl.write_text(
        f"set gds {tcl_str(gds)}\nset top {tcl_str(top)}\nset stage {stage}\nset rc {int(rc)}\n"
        f"set out {tcl_str(out or '')}\nset probes {tcl_str(probes or '')}\nsource {tcl_str(TCL)}\n")
    return kit.run([magic, "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), str(run_tcl)],
                   cwd=work, log=log)


PROBES = "probes.txt"  # 'name x_um y_um' per line; Magic writes the node under each to probes.txt.out


def write_probes(work: Path, marks: list[HbtMark]) -> Path:
    """One probe per npn13G2 terminal mark, named 'hbt<i>_<c|b|e>'."""
    path = work / PROBES
    path.write_text("".join(f"hbt{i}_{t} {getattr(m, t)[0]:.4f} {getattr(m, t)[1]:.4f}\n"
                            for i, m in enumerate(marks) for t in ("c", "b", "e")))
    return path


def read_probes(work: Path) -> dict[str, list[str]]:
    out = work / (PROBES + ".out")
    if not out.is_file():
        raise PexError(f"Magic wrote no {out.name} (node probes of the npn13G2 terminals)")
    res = {}
    for ln in out.read_text().splitlines():
        toks = ln.split()
        if toks:
            res[toks[0]] = toks[1:]
    return res


def extract(gds: Path, work: Path, top: str, probes: Path | None = None) -> tuple[str, str]:
    """Stage 1 in `work`: R+C if extresist survives, else C only. Returns (mode, reason)."""
    for old in list(work.glob("*.ext")) + list(work.glob("*.ext.orig")) + list(work.glob(PROBES + ".out")):
        old.unlink()  # an earlier run's (or repaired) .ext must not be netlisted again
    rc = _magic(work, gds, top, "extract", True, None, work / "magic_extract_rc.log", probes)
    if rc == 0 and (work / f"{top}.ext").is_file() and (work / f"{top}.res.ext").is_file():
        return "RC", "extresist completed"
    # extresist crashes on some devices (dantenna: segfault, measured); C-only still works
    reason = f"R+C extraction failed (magic exit {rc}, see magic_extract_rc.log); C only"
    for old in list(work.glob("*.ext")) + list(work.glob("*.res.ext")):
        old.unlink()
    rc = _magic(work, gds, top, "extract", False, None, work / "magic_extract_c.log", probes)
    if rc != 0 or not (work / f"{top}.ext").is_file():
        raise PexError(f"Magic extraction of {top} failed (exit {rc}); see {work / 'magic_extract_c.log'}")
    return "C-only", reason


# ------------------------------------------------------------------ netlist post-processing
KIT_DEFAULTS = {"rppd": {"m": "1", "b": "0"}, "cap_cmim": {"m": "1"},
                "sg13_hv_nmos": {"ng": "1", "m": "1"}, "npn13G2": {}}


# rppd in a netlist with parasitic R: the kit's model (libs.tech/ngspice/models/
# resistors_mod.lib, subckt rppd) has an end resistance rz = rzspec/w per head,
# rzspec = 35 ohm um, of which postsim=1 takes out rqrc/w = 4.5 ohm um / w (and the
# model's own head capacitance area ax and perimeter px): the part an extraction
# supplies. Magic puts 'contact pc' = 15 ohm per Cont cut at each head, the rppd
# PCell's Cont bar counted as floor((w - 0.14 - 0.16) / 0.34) + 1 cuts (measured on
# a test layout: 17, 3, 1 cuts -> 0.88, 5.0, 15 ohm per head for w 6, 1, 0.5 um,
# against rqrc/w 0.75, 4.5, 9 ohm). So with Magic's contact R in the netlist the
# rppd gets postsim=1, or the head's contact R would be counted twice. Only an rppd
# with both terminals on resistor networks gets it (a head on a net that Magic made
# no network for has no contact R in the netlist).
RPPD_POSTSIM = "postsim=1"


def finish_netlist(raw: str, top: str, pins: list[str], header: list[str]) -> tuple[str, dict]:
    """Magic's flat netlist -> the kobias form (see module doc). Returns (text, stats)."""
    out_body: list[str] = []
    rppd_at: list[tuple[int, list[str]]] = []  # body index, terminal nodes
    ports: list[str] | None = None
    stats = {"devices": Counter(), "res": 0, "cap": 0}
    node_use: dict[str, set[str]] = {}

    def use(node: str, what: str) -> None:
        node_use.setdefault(node, set()).add(what)

    lines = []
    for raw_line in raw.splitlines():
        s = raw_line.strip()
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:].strip()
        else:
            lines.append(s)
    for s in lines:
        if not s or s.startswith("*"):
            continue
        toks = s.split()
        key = toks[0].lower()
        if key == ".subckt":
            if toks[1] != top:
                raise PexError(f"Magic netlist has .subckt {toks[1]}, expected {top}")
            ports = toks[2:]
            continue
        if key in (".ends", ".end"):
            continue
        if toks[-2:] == ["$", "**FLOATING"]:  # Magic's annotation of a capacitor-only node
            toks = toks[:-2]
        letter = key[0]
        if letter == "x":
            params = [t for t in toks if "=" in t]
            pos = [t for t in toks if "=" not in t]
            model = pos[-1]
            if model.lower() not in KIT_KINDS:
                raise PexError(f"unexpected subcircuit call in the flat netlist: {s}")
            kind, terms = KIT_KINDS[model.lower()]
            have = {p.split("=", 1)[0].lower() for p in params}
            if kind == "npn13G2" and not {"nx", "le", "we"} <= have:
                raise PexError(f"npn13G2 left unrepaired: {s}")
            extra = [f"{k}={v}" for k, v in KIT_DEFAULTS[kind].items() if k not in have]
            for n in pos[1:-1]:
                use(n, "dev")
            stats["devices"][kind] += 1
            if kind == "rppd" and "postsim" not in have:
                rppd_at.append((len(out_body), pos[1:3]))
            out_body.append(" ".join(pos[:-1] + [kind] + params + extra))
        elif letter in "rc" and len(toks) == 4 and is_number(toks[3]):
            stats["res" if letter == "r" else "cap"] += 1
            for n in toks[1:3]:
                use(n, "r" if letter == "r" else "c")
            out_body.append(" ".join(toks))
        else:
            raise PexError(f"unexpected line in Magic's netlist: {s}")
    if ports is None:
        raise PexError("Magic's netlist has no .subckt line (subcircuit top off?)")
    stats["postsim"] = stats["postsim_bare"] = 0
    if stats["res"]:
        for i, nodes in rppd_at:
            if all("r" in node_use.get(n, ()) for n in nodes):
                out_body[i] += " " + RPPD_POSTSIM
                stats["postsim"] += 1
            else:
                stats["postsim_bare"] += 1
    missing = [p for p in pins if p not in ports]
    if missing:
        raise PexError(f"pins {missing} are not ports of Magic's {top} (ports: {ports}); "
                       "pins must be labels on a metal pin datatype")
    extra_ports = [p for p in ports if p not in pins]
    cap_only = sorted(n for n, u in node_use.items() if u == {"c"} and n not in pins and n != "0")
    text = ["* " + h for h in header]
    if stats["postsim"] or stats["postsim_bare"]:
        text.append(f"* rppd: {stats['postsim']} with postsim=1 (Magic's head contact R is in the netlist: "
                    "the model's rqrc/w comes out), "
                    f"{stats['postsim_bare']} without (a head on a net with no resistor network)")
    if extra_ports:
        text.append(f"* ports of the layout not in the pin list, left internal: {' '.join(extra_ports)}")
    if cap_only:
        # a node joined only through capacitors has no DC path: ngspice's matrix is
        # singular without a shunt. 1e12 ohm to ground changes no AC result.
        text.append(f"* {len(cap_only)} capacitor-only node(s), e.g. {cap_only[0]}: rshunt needed")
        text.append(".option rshunt=1e12")
    text.append(f".subckt {top} {' '.join(pins)}")
    text += out_body
    text.append(f".ends {top}")
    stats["cap_only"] = len(cap_only)
    return "\n".join(text) + "\n", stats


# ------------------------------------------------------------------ entry
def run_pex(gds: str, out_dir: str, top: str, pins: list[str] | tuple[str, ...]) -> Path:
    return run_pex_report(gds, out_dir, top, list(pins)).spice


def run_pex_report(gds: str, out_dir: str, top: str, pins: list[str]) -> PexReport:
    t0 = time.monotonic()
    gds_p = Path(gds).resolve()
    if not gds_p.is_file():
        raise FileNotFoundError(f"PEX input {gds_p} does not exist")
    out = Path(out_dir).resolve()
    work = out / f"{top}.magic"
    work.mkdir(parents=True, exist_ok=True)
    flat = work / f"{top}.flat.gds"  # extraction input only; stays in the build folder
    marks = flatten_gds(gds_p, top, flat)
    mode, reason = extract(flat, work, top, write_probes(work, marks))
    repairs = repair_npn(work, flat, marks, read_probes(work))
    if len(repairs) != len(marks):
        raise PexError(f"{len(marks)} npn13G2 PCells in {gds_p.name}, {len(repairs)} npn13G2 repaired in "
                       "Magic's extraction")
    attaches = attach_npn(work, top, repairs, flat) if mode == "RC" else []
    raw = work / f"{top}.raw.spice"
    if raw.exists():
        raw.unlink()
    rc = _magic(work, flat, top, "netlist", mode == "RC", raw, work / "magic_netlist.log")
    if rc != 0 or not raw.is_file():
        raise PexError(f"ext2spice failed (exit {rc}); see {work / 'magic_netlist.log'}")
    header = [
        f"{top}: Magic {'R+C' if mode == 'RC' else 'C-only'} extraction of {gds_p.name}, flattened by "
        "KLayout (kobias.signoff.pex)",
        f"mode: {reason}",
        f"npn13G2 repaired from layout geometry: {len(repairs)} device line(s) in the cells",
    ] + [f"  {r.cell}: emitter {r.emitter_from} -> {r.emitter_to}, Nx={r.nx}, le={_u(r.le_um)}, "
         f"we={_u(r.we_um)} (PCell Nx={r.pcell_nx})" for r in repairs] + [
        f"npn13G2 terminals joined to their nets by the metal from their contacts: {len(attaches)} "
        "(klayout.pex, kobias.signoff.rpath; Magic's sheet and per-cut via R: "
        f"{rpath.magic_tech().describe() if attaches else 'none'})",
        "  branch: R to the electrically nearest node of the net's Magic network on that metal; "
        "klayout network: the net has no Magic network there",
    ] + [f"  {a.device} {a.term}: {a.term_node} -> {a.node} "
         + (f"{a.r_ohm:.4g} ohm" if a.r_ohm is not None else "no R")
         + (f" ({a.how}, node {a.dist_um:.2f} um from the mark)" if a.dist_um is not None else f" ({a.how})")
         + ("; next: " + ", ".join(f"{n} {o:.4g}" for n, o in a.next_nodes) if a.next_nodes else "")
         for a in attaches] + [
        "kit models: .lib cornerHBT.lib hbt_typ, cornerRES.lib res_typ, cornerCAP.lib cap_typ, "
        "cornerMOShv.lib mos_tt",
    ]
    text, stats = finish_netlist(raw.read_text(), top, list(pins), header)
    spice_path = out / f"{top}.pex.spice"
    spice_path.write_text(text)
    return PexReport(spice=spice_path, mode=mode, mode_reason=reason, repairs=repairs, attaches=attaches,
                     r_nets=r_networks(flatten(text, top)),
                     devices=stats["devices"], n_res=stats["res"], n_cap=stats["cap"],
                     rshunt=stats["cap_only"] > 0, seconds=time.monotonic() - t0)


# ------------------------------------------------------------------ the check
def _merge_nets(flat: Flat) -> dict[str, str]:
    """Union of nodes joined by parasitic resistors (one net split by extresist)."""
    parent: dict[str, str] = {}

    def find(a: str) -> str:
        parent.setdefault(a, a)
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    for a, b, _ in flat.res:
        ra, rb = find(a), find(b)
        if ra != rb:
            # keep a pin name as the representative so pins stay recognisable
            if rb in flat.pins:
                ra, rb = rb, ra
            parent[rb] = ra
    return {n: find(n) for n in list(parent)}


def _r_components(flat: Flat) -> dict[str, list[str]]:
    """Parasitic-resistor networks: name -> their nodes (only groups joined by R)."""
    m = _merge_nets(flat)
    groups: dict[str, list[str]] = {}
    for node, root in m.items():
        groups.setdefault(root, []).append(node)
    out = {}
    for nodes in groups.values():
        pins = [n for n in nodes if n in flat.pins]
        name = pins[0] if pins else min((n.split(".", 1)[0] for n in nodes), key=lambda n: (len(n), n))
        out[name] = sorted(nodes)
    return out


def r_networks(flat: Flat) -> dict[str, int]:
    """Net name -> number of parasitic resistors in its network."""
    comps = _r_components(flat)
    where = {n: name for name, nodes in comps.items() for n in nodes}
    count: Counter = Counter()
    for a, _, _ in flat.res:
        count[where[a]] += 1
    return dict(sorted(count.items()))


def check_r_networks(flat: Flat) -> list[str]:
    """Parasitic resistors must be in series with devices.

    For every network of parasitic resistors, the nodes that carry a device
    terminal or are a pin ('anchors') are counted. A network whose anchors are
    all one node, or that has none, carries no current: its resistors are in
    series with nothing
    (Magic's hierarchical extresist gave such networks, hung off the bare net
    name that held every device). The whole netlist fails too when it has
    resistors but no network with two anchors. A netlist without parasitic R
    (C-only) has nothing to check here."""
    if not flat.res:
        return []
    comps = _r_components(flat)
    dev_at: Counter = Counter(n for d in flat.devices for n in d.nets.values())
    problems = []
    series = 0
    for name, nodes in comps.items():
        anchors = [n for n in nodes if dev_at[n] or n in flat.pins]
        n_dev = sum(dev_at[n] for n in nodes)
        if len(anchors) >= 2:
            series += 1
        elif anchors:
            problems.append(f"resistor network of {name} ({len(nodes)} nodes): its {n_dev} device terminal(s) "
                            f"and pins are all on node {anchors[0]}; no resistor is in series with a device")
        else:
            problems.append(f"resistor network of {name} ({len(nodes)} nodes): no device terminal and no pin "
                            "on it; no resistor is in series with a device")
    if series == 0:
        problems.append(f"{len(flat.res)} parasitic resistors, none in series with any device "
                        "(device terminals not on the resistor networks)")
    return problems


def check_hbt_branches(flat: Flat) -> list[str]:
    """In a netlist with parasitic R, each npn13G2 terminal on a net that has a
    resistor network must sit on a node of its own, joined to the network by the
    resistance of its own metal: a terminal on the same node as another device
    terminal or a pin has lost that metal (what extresist alone gives: it prunes the
    branches to npn13G2 terminals). Nets without R are not concerned. A branch
    removed onto a node that carries nothing else cannot be seen here (the header's
    per-terminal list says what was added)."""
    if not flat.res:
        return []
    with_r = {n for a, b, _ in flat.res for n in (a, b)}
    at: dict[str, list[str]] = {}
    for d in flat.devices:
        for t, n in d.nets.items():
            if not (d.kind == "npn13G2" and t == "s"):
                at.setdefault(n, []).append(f"{d.name}.{t}")
    problems = []
    for d in flat.devices:
        if d.kind != "npn13G2":
            continue
        for t in ("c", "b", "e"):
            n = d.nets[t]
            if n not in with_r:
                continue
            others = [x for x in at.get(n, []) if x != f"{d.name}.{t}"]
            if others or n in flat.pins:
                what = ", ".join(others + (["pin " + n] if n in flat.pins else []))
                problems.append(f"{d.name}: npn13G2 {t} on node {n} together with {what}: the metal from the "
                                "terminal to its net's network is missing")
    return problems


def check_rppd_postsim(flat: Flat) -> list[str]:
    """rppd with both terminals on resistor networks (Magic's head contact R in the
    netlist) must have postsim=1, or the head contact R is counted twice."""
    if not flat.res:
        return []
    with_r = {n for a, b, _ in flat.res for n in (a, b)}
    return [f"{d.name}: rppd between resistor-network nodes without postsim=1 (head contact R counted twice)"
            for d in flat.devices if d.kind == "rppd" and d.nets["a"] in with_r and d.nets["b"] in with_r
            and d.params.get("postsim", "0") in ("0", "0.0")]


def _norm(flat: Flat) -> list[Dev]:
    """Devices with R-joined nets merged, and MOS fingers in parallel merged into one
    device (Magic extracts one device per finger; the schematic has w total, ng)."""
    m = _merge_nets(flat)

    def net(n: str) -> str:
        return m.get(n, n)

    devs: list[Dev] = []
    mos: dict[tuple, Dev] = {}
    for d in flat.devices:
        nets = {t: net(n) for t, n in d.nets.items()}
        if d.kind == "sg13_hv_nmos":
            ds = tuple(sorted((nets["d"], nets["s"])))
            key = (ds, nets["g"], nets["b"], round(number(d.params.get("l", "0")) * 1e9))
            w = number(d.params.get("w", "0")) * int(number(d.params.get("m", "1")))
            ng = int(number(d.params.get("ng", "1"))) * int(number(d.params.get("m", "1")))
            if key in mos:
                g = mos[key]
                g.params["w_tot"] += w
                g.params["ng_tot"] += ng
            else:
                g = Dev(d.name, d.kind, nets, {"w_tot": w, "ng_tot": ng, "l": d.params.get("l")})
                mos[key] = g
                devs.append(g)
        else:
            devs.append(Dev(d.name, d.kind, nets, dict(d.params)))
    return devs


# a resistor's two ends are interchangeable (Magic and the schematic need not agree
# on which end is 'a'); MIM plates and MOS drain/source are handled elsewhere or ordered
_SYMMETRIC = {("rppd", "a"): "ab", ("rppd", "b"): "ab", ("sg13_hv_nmos", "d"): "ds",
              ("sg13_hv_nmos", "s"): "ds"}


def _hbt_signature(h: Dev, devs: list[Dev], pins: tuple[str, ...]) -> tuple:
    """What an HBT looks like from outside: Nx, and for c, b, e the pin name if the
    net is a pin, else the multiset of (kind, terminal) attached to that net."""
    def around(net: str) -> tuple:
        if net in pins:
            return ("pin", net.lower())
        return tuple(sorted(f"{d.kind}.{_SYMMETRIC.get((d.kind, t), t)}"
                            for d in devs for t, n in d.nets.items() if n == net))

    nx = h.params.get("nx")
    return (int(number(nx)) if nx is not None else None,
            around(h.nets["c"]), around(h.nets["b"]), around(h.nets["e"]))


def check_extracted(pex_spice: str | Path, reference_cdl: str | Path, top: str | None = None) -> list[str]:
    """Problems of an extracted netlist against the schematic; [] = pass.

    - device count per kind equal (MOS fingers in parallel count as one device);
    - every extracted npn13G2 has Nx; no device terminal (an npn13G2 emitter
      above all: the known Magic failure) sits alone on a net that is no pin;
    - the HBTs of both netlists pair one to one by (Nx, what their c, b and e nets
      connect to), so an emitter on the wrong net or a wrong Nx is found;
    - the parasitic resistor networks are in series with devices (check_r_networks);
    - each npn13G2 terminal on a net with R is joined to it by its own metal
      (check_hbt_branches), and rppd between network nodes has postsim=1
      (check_rppd_postsim).
    """
    try:
        ext = flatten(Path(pex_spice).read_text(), top)
        ref = flatten(Path(reference_cdl).read_text(), top or ext.top)
    except SpiceError as exc:
        return [f"cannot read netlist: {exc}"]
    problems: list[str] = []
    if [p.lower() for p in ext.pins] != [p.lower() for p in ref.pins]:
        problems.append(f"pins differ: extracted {ext.pins}, schematic {ref.pins}")
    e_devs, r_devs = _norm(ext), _norm(ref)
    ce, cr = Counter(d.kind for d in e_devs), Counter(d.kind for d in r_devs)
    for kind in sorted(set(ce) | set(cr)):
        if ce[kind] != cr[kind]:
            problems.append(f"{kind}: {ce[kind]} extracted, {cr[kind]} in the schematic")

    problems += check_r_networks(ext)
    problems += check_hbt_branches(ext)
    problems += check_rppd_postsim(ext)

    pins_e = tuple(ext.pins)
    users = Counter(n for d in e_devs for n in d.nets.values())
    for d in e_devs:
        if d.kind == "npn13G2" and "nx" not in d.params:
            problems.append(f"{d.name}: npn13G2 without Nx (Magic drops it; repair missing)")
        for t, n in d.nets.items():
            # a terminal alone on its net (caps aside) is open: for an npn13G2
            # emitter this is the known Magic failure
            if users[n] == 1 and n not in pins_e:
                what = "emitter" if (d.kind, t) == ("npn13G2", "e") else f"terminal {t}"
                problems.append(f"{d.name}: {d.kind} {what} on floating node {n} (connected to nothing else)")
    sig_e = Counter(_hbt_signature(h, e_devs, pins_e) for h in e_devs if h.kind == "npn13G2")
    sig_r = Counter(_hbt_signature(h, r_devs, tuple(ref.pins)) for h in r_devs if h.kind == "npn13G2")
    names_r = {_hbt_signature(h, r_devs, tuple(ref.pins)): h.name for h in r_devs if h.kind == "npn13G2"}
    names_e = {_hbt_signature(h, e_devs, pins_e): h.name for h in e_devs if h.kind == "npn13G2"}
    for sig, n in (sig_r - sig_e).items():
        problems.append(f"schematic HBT {names_r[sig]} (Nx={sig[0]}, e: {_short(sig[3])}) has no extracted "
                        f"counterpart ({n})")
    for sig, n in (sig_e - sig_r).items():
        problems.append(f"extracted HBT {names_e[sig]} (Nx={sig[0]}, e: {_short(sig[3])}) has no schematic "
                        f"counterpart ({n})")
    return problems


def _short(sig: tuple) -> str:
    if sig and sig[0] == "pin":
        return f"pin {sig[1]}"
    c = Counter(sig)
    return ", ".join(f"{k}x{v}" for k, v in sorted(c.items())) or "nothing"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m kobias.signoff.pex",
                                 description="Magic R-C extraction with npn13G2 repair")
    ap.add_argument("gds")
    ap.add_argument("out_dir")
    ap.add_argument("--top", required=True)
    ap.add_argument("--ref", help="schematic CDL: takes the pin order from it and checks the result")
    ap.add_argument("--pins", help="comma-separated pin order (default: from --ref)")
    ap.add_argument("--allow-c-only", action="store_true",
                    help="accept the C-only fallback (debugging; sign-off needs R+C)")
    a = ap.parse_args(argv)
    try:
        if a.pins:
            pins = a.pins.split(",")
        elif a.ref:
            pins = list(flatten(Path(a.ref).read_text(), a.top).pins)
        else:
            ap.error("give --pins or --ref")
        rep = run_pex_report(a.gds, a.out_dir, a.top, pins)
    except (kit.KitMissing, kit.SignoffError, PexError, SpiceError, FileNotFoundError) as exc:
        print(f"PEX ERROR: {exc}", file=sys.stderr)
        return 2
    print(f"PEX {rep.mode} ({rep.mode_reason}): {rep.spice}")
    print(f"  devices {dict(rep.devices)}, R {rep.n_res}, C {rep.n_cap}, rshunt {'yes' if rep.rshunt else 'no'}, "
          f"{len(rep.repairs)} npn13G2 cell repair(s), {rep.seconds:.1f} s")
    print(f"  resistor networks ({len(rep.r_nets)} nets, parasitic R count): "
          + ", ".join(f"{n} {k}" for n, k in rep.r_nets.items()))
    with_r = [a for a in rep.attaches if a.r_ohm is not None]
    if with_r:
        worst = max(with_r, key=lambda a: a.r_ohm)
        print(f"  npn13G2 terminal branches (metal from the contacts, klayout.pex): {len(with_r)} of "
              f"{len(rep.attaches)}; largest {worst.r_ohm:.2f} ohm ({worst.device} {worst.term}, "
              f"{worst.term_node} -> {worst.node})")
    probs = check_extracted(rep.spice, a.ref, a.top) if a.ref else []
    if rep.mode != "RC" and not a.allow_c_only:
        # a C-only netlist has no series R: its figures would read as post-layout
        # while missing the wiring's resistance, so sign-off refuses it
        probs.append(f"R+C extraction fell back to {rep.mode} ({rep.mode_reason}); sign-off needs R+C")
    for p in probs:
        print(f"  - {p}")
    if a.ref:
        print("check_extracted: " + ("PASS" if not probs else f"FAIL ({len(probs)})"))
    summary = (f"{rep.mode}; devices {dict(rep.devices)}; {rep.n_res} R, {rep.n_cap} C; "
               f"{len(rep.repairs)} npn13G2 cell(s) repaired")
    (Path(a.out_dir) / "pex.json").write_text(json.dumps(
        {"spice": str(rep.spice), "mode": rep.mode, "mode_reason": rep.mode_reason,
         "checked_against": a.ref, "problems": probs, "summary": summary, "r_nets": rep.r_nets,
         "npn_attach": [{"device": x.device, "term": x.term, "net": x.net, "node": x.node,
                         "term_node": x.term_node, "how": x.how,
                         "r_ohm": None if x.r_ohm is None else round(x.r_ohm, 4),
                         "dist_um": None if x.dist_um is None else round(x.dist_um, 2)} for x in rep.attaches],
         "seconds": round(rep.seconds, 1)}, indent=1) + "\n")
    return 0 if not probs else 1


if __name__ == "__main__":
    sys.exit(main())
