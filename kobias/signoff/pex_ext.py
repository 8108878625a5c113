"""Magic's .ext files: reading them, and the npn13G2 repair between extraction and netlisting.

Magic's SG13G2 tech file extracts npn13G2 wrongly (measured, see the tool-chain
notes): the emitter terminal is the emitter-contact node 'gec', which is not
connected to Metal1, so the emitter floats; Nx>1 gives one device without Nx; le
and we come out swapped. Simulated as is, Ic falls by six decades.

repair_npn rewrites each npn13G2 device line of <top>.ext: the layout's own
geometry is the trusted source. The Metal1 over the emitter contact is followed
through vias (KLayout regions on the flat copy) and the Magic node lying on that
metal becomes the emitter terminal. Nx, le, we are counted and measured from the
emitter windows (EmWind 33/0) on that metal and cross-checked against the device
cell's drawn label (pex_flat: 'Ae=...', read without the PCell library). The
terminals' branches onto the resistor networks (.res.ext) are pex_attach's.

place_npn runs before extresist (pex_magic): it moves each npn13G2 device line's
position to the centre of one of the device's emitter windows (see there).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from .pex_flat import HbtMark
from .pex_geom import EMITTER_CONTACT_TYPES, EMWIND, METAL_LAYERS, STACK, PexError, inside, stack_regions, u

_TOK = re.compile(r'"[^"]*"|\S+')


def tokens(line: str) -> list[str]:
    """The tokens of one .ext line (quoted node names kept whole)."""
    return _TOK.findall(line)


class MetalNets:
    """The metal nets of one cell (Metal1 to TopMetal2 through their vias), found once.

    net(x, y, start) gives what pex_geom.metal_net gives: per STACK layer, the merged
    shapes of the net at (x, y), starting on the first layer of `start` with a shape
    within 1 dbu of the point. metal_net grows a net by whole-layer 'interacting' until
    nothing changes, each step over the whole chip: 51.6 s for the 66 terminal marks of
    driver_n16, and repair_npn and attach_npn ask for 65 nets (with it they took 5.7 +
    7.2 s on driver_n1, 26.5 + 25.7 s on driver_n16). Here KLayout's net extraction
    (LayoutToNetlist) joins the merged shapes of each layer to those of the layers next
    to it once (1.0 s on driver_n16), and a net is its shapes: 0.8 s for the same 66
    marks, every region equal to metal_net's (measured; tests/test_pex.py checks it on
    driver_n1). The two steps now take 0.5 + 2.1 s and 1.5 + 8.9 s."""

    def __init__(self, ly, cell, regs: list | None = None):
        import klayout.db as kdb

        self.ly, self.cell, self.dbu = ly, cell, ly.dbu
        self.regs = regs if regs is not None else stack_regions(cell, ly)
        # the merged shapes in a layout of their own: a layer's shapes never touch, so a
        # net's shapes on it are whole merged polygons, as metal_net's are
        self._ly = kdb.Layout()
        self._ly.dbu = self.dbu
        top = self._ly.create_cell(cell.name)
        self._layers = []
        for k, reg in enumerate(self.regs):
            li = self._ly.layer(k, 0)
            top.shapes(li).insert(reg)
            self._layers.append(li)
        self._top = top
        self._l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(self._ly, top, []))
        self._l2n_layers = [self._l2n.make_polygon_layer(li, f"stack{k}") for k, li in enumerate(self._layers)]
        for k, lay in enumerate(self._l2n_layers):
            self._l2n.connect(lay)
            if k + 1 < len(self._l2n_layers):
                self._l2n.connect(lay, self._l2n_layers[k + 1])  # a metal and the via above it
        self._l2n.extract_netlist()

    @classmethod
    def of_gds(cls, gds: Path, top: str) -> "MetalNets":
        """The metal nets of cell `top` of a flat GDS (read here without the PCell library)."""
        import klayout.db as kdb

        ly = kdb.Layout()
        ly.read(str(gds))
        cell = ly.cell(top)
        if cell is None:
            raise PexError(f"no cell {top} in {Path(gds).name}")
        return cls(ly, cell)

    def net(self, x_um: float, y_um: float, start: tuple = (0,)) -> list:
        import klayout.db as kdb

        X, Y = round(x_um / self.dbu), round(y_um / self.dbu)
        box = kdb.Box(X - 1, Y - 1, X + 1, Y + 1)  # metal_net's probe
        probe = kdb.Region(box)
        for k in start:
            hits = [s.polygon for s in self._top.shapes(self._layers[k]).each_touching(box)
                    if not kdb.Region(s.polygon).interacting(probe).is_empty()]
            if hits:
                break
        else:
            raise PexError(f"{self.cell.name}: no {'/'.join(str(STACK[k]) for k in start)} metal at "
                           f"({x_um:.3f}, {y_um:.3f}) um")
        nets = {}
        for poly in hits:  # each by a point inside it (the mean of a convex piece's corners)
            piece = next(kdb.Region(poly).decompose_convex_to_region().each())
            pts = list(piece.each_point_hull())
            inner = kdb.DPoint(sum(p.x for p in pts) / len(pts) * self.dbu, sum(p.y for p in pts) / len(pts) * self.dbu)
            n = self._l2n.probe_net(self._l2n_layers[k], inner)
            if n is None:
                raise PexError(f"{self.cell.name}: no net found inside the {STACK[k]} shape at "
                               f"({x_um:.3f}, {y_um:.3f}) um")
            nets[n.cluster_id] = n
        out = []
        for lay in self._l2n_layers:
            reg = kdb.Region()
            for n in nets.values():
                reg += self._l2n.shapes_of_net(n, lay, True)
            out.append(reg.merged())
        return out


@dataclass
class NpnRepair:
    cell: str
    emitter_from: str
    emitter_to: str
    nx: int
    le_um: float
    we_um: float
    pcell_nx: int | None  # the device cell's own Nx (its drawn 'Ae=' label) when known
    # for the resistor-network attachment (flat extraction)
    where: tuple[str, str] = ("", "")  # the device's position tokens in the .ext line
    nets: dict[str, str] = field(default_factory=dict)  # 'b', 'e', 'c' -> Magic net
    mark: HbtMark | None = None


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
        toks = tokens(ln)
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
        toks = tokens(ln)
        if len(toks) > 7 and toks[0] == "device" and toks[2].lower().startswith(model_prefix):
            j = 7
            while j < len(toks) and not toks[j].startswith('"'):
                j += 1  # parameter tokens (w1=180 ...) up to the quoted substrate node
            out.append(ExtDevice(i, toks, toks[2], j))
    return out


def place_npn(ext: Path, marks: list[HbtMark]) -> list[tuple[int, tuple[int, int], tuple[int, int]]]:
    """Put each npn13G2 device line of `ext` at a point inside its device: the centre
    of its device cell's first emitter window (Magic units). Returns (mark index, old
    position, new position) per device line.

    Magic records a device at the lower-left corner of the first tile it found of the
    device's identifier type (npn, on the well plane). The npn13G2 PCell draws its
    base layers (DIFFMASK 1/20, NSDBLOCK 7/21) with 45-degree corners, so that tile can
    be a split (non-Manhattan) tile; for a device placed mirrored about x (measured:
    the bias cell's T2 in driver_n8, m0) its lower-left corner lies on the tile's other
    half, outside the device. extresist looks the device up at that point, takes what
    lies there on the device's plane for the device ('Bad Device Location'; on the well
    plane that is the substrate, which Magic fills the empty well plane with for
    extraction) and paints its whole connected area into the network of every net the
    device touches. Measured on driver_n8: the base net va got a network of substrate
    (its resistors fractions of the 3000 ohm/sq pwell class, its nodes on empty
    substrate all over the units' row, T2's base 2389 ohm from QT1's collector over
    62.7 ohm of metal) and vss, T2's substrate, its share. An emitter window is
    inside the device's npn area, far from those corners (the npn type lies under the
    whole emitter: Magic's cifin rules for npn13G2), so extresist finds the device
    there. The position is only the device's handle: terminals, sizes and the tiles
    extracted do not depend on it (extresist writes the lower-left corner of the tile
    it found in .res.ext; pex_attach matches those lines by the device cell's box)."""
    um, _, lines = read_ext(ext)
    moved = []
    for d in ext_devices(lines, "npn13g2"):
        x0, y0 = int(d.toks[3]), int(d.toks[4])
        hits = [i for i, m in enumerate(marks)
                if m.box[0] <= x0 * um <= m.box[2] and m.box[1] <= y0 * um <= m.box[3]]
        if len(hits) != 1:
            raise PexError(f"{ext.name}: the npn13G2 device at ({x0 * um:.3f}, {y0 * um:.3f}) um lies in "
                           f"{len(hits)} npn13G2 device cell boxes, expected 1")
        mi = hits[0]
        wins = marks[mi].ports.get("e") or []
        if not wins:
            raise PexError(f"{ext.name}: npn13G2 device cell at {marks[mi].box} has no emitter window")
        b, dbu = sorted(wins)[0], marks[mi].dbu  # dbu of the flat copy
        x, y = (round((b[0] + b[2]) / 2 * dbu / um), round((b[1] + b[3]) / 2 * dbu / um))
        toks = list(d.toks)
        toks[3:7] = [str(x), str(y), str(x + 1), str(y + 1)]
        lines[d.line_no] = " ".join(toks)
        moved.append((mi, (x0, y0), (x, y)))
    ext.write_text("\n".join(lines) + "\n")
    return moved


def _hbt_mark(marks: list[HbtMark], cname: str, ex: float, ey: float) -> int:
    hits = [i for i, m in enumerate(marks) if m.box[0] <= ex <= m.box[2] and m.box[1] <= ey <= m.box[3]]
    if len(hits) != 1:
        raise PexError(f"{cname}: the npn13G2 emitter at ({ex:.3f}, {ey:.3f}) um lies in "
                       f"{len(hits)} npn13G2 device cell boxes, expected 1")
    return hits[0]


def repair_npn(ext_dir: Path, gds: Path, marks: list[HbtMark] | None = None,
               probed: dict[str, list[str]] | None = None, nets: MetalNets | None = None) -> list[NpnRepair]:
    """Rewrite every npn13G2 device line in ext_dir/*.ext: emitter, Nx, le, we.

    `gds` is the flat copy (pex_flat, as drawn; read here without the library: it
    holds no PCell). With `marks` each HBT's device cell gives its drawn Nx, and
    `probed` (Magic's node under each terminal mark) names the emitter net: in a
    flat cell Magic names a net after any of its tiles (often a resistor's poly
    head), so the metal-tile search below finds nothing there. The mark must lie
    on the emitter metal found by geometry, and the base and collector probes must
    be Magic's own base and collector nodes. `nets`: the metal nets of the flat
    copy's top (MetalNets), when the caller has them already."""
    import klayout.db as kdb

    if nets is not None:
        ly = nets.ly
    else:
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
        cell_nets = nets if nets is not None and nets.cell.name == cname else MetalNets(ly, cell)
        li = ly.find_layer(*EMWIND)
        all_wins = kdb.Region(cell.begin_shapes_rec(li)).merged() if li is not None else kdb.Region()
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
            net = cell_nets.net(ex, ey)
            mark, mi = None, -1
            if marks is not None:
                mi = _hbt_mark(marks, cname, ex, ey)
                mark = marks[mi]
            if mark is not None and probed is not None:
                if not any(inside(net[STACK.index(ld)], *mark.e, dbu) for ld in ((8, 0), (10, 0))):
                    raise PexError(f"{cname}: the device cell's E mark {mark.e} is not on the emitter metal "
                                   f"found from the emitter contact at ({ex:.3f}, {ey:.3f}) um")
                got = {t: probed.get(f"hbt{mi}_{t}", []) for t in ("b", "e", "c")}
                for t, want in (("b", terms[0]), ("c", terms[2])):
                    if got[t] != [want]:
                        raise PexError(f"{cname}: Magic's node under the device cell's {t.upper()} mark is "
                                       f"{got[t]}, but the device's {t} terminal is {want}")
                if len(got["e"]) != 1 or got["e"][0] not in nodes:
                    raise PexError(f"{cname}: Magic's node under the device cell's E mark is {got['e']}, "
                                   "expected one node of this cell")
                cands = [nodes[got["e"][0]]]
            else:
                cands = [n for n in nodes.values() if n.type.lower() in METAL_LAYERS
                         and inside(net[STACK.index(METAL_LAYERS[n.type.lower()])], (n.x + 0.5) * um,
                                    (n.y + 0.5) * um, dbu)]
            if len(cands) != 1:
                raise PexError(f"{cname}: the emitter metal at ({ex:.3f}, {ey:.3f}) um is "
                               f"{len(cands)} Magic nodes {[c.name for c in cands]}, expected 1")
            wins = all_wins.interacting(net[0])
            if mark is not None:
                # the device cell's own windows: devices in parallel (T2 split in two
                # at N > 8) share one emitter metal, strapped on Metal2
                x0, y0, x1, y1 = mark.box
                wins = wins.inside(kdb.Region(kdb.DBox(x0, y0, x1, y1).to_itype(dbu)))
            else:
                if any((net[0] ^ c).area() == 0 for c in seen_components):
                    raise PexError(f"{cname}: two npn13G2 share one emitter metal in one cell; "
                                   "Nx by geometry needs one HBT per emitter net here")
                seen_components.append(net[0])
            if wins.is_empty():
                raise PexError(f"{cname}: no emitter window (EmWind) under the emitter metal")
            dims = {(min(b.width(), b.height()), max(b.width(), b.height())) for b in
                    (p.bbox() for p in wins.each())}
            if len(dims) != 1:
                raise PexError(f"{cname}: emitter windows of different sizes {sorted(dims)}")
            we_db, le_db = dims.pop()
            nx = wins.count()
            pnx = mark.nx if mark is not None else None
            if pnx is not None and pnx != nx:
                raise PexError(f"{cname}: {nx} emitter windows under the emitter metal but the device cell's "
                               f"label says Nx={pnx}")
            le_um, we_um = le_db * dbu, we_db * dbu
            if len(terms) != 3 or terms[1] != e_node.name:
                raise PexError(f"{cname}: npn13G2 terminals {terms}: expected base, emitter contact, "
                               "collector (Magic tech changed?)")
            # rebuild the line: keep class/model/coords, new parameters, new emitter
            toks = list(d.toks)
            toks[7:d.first_term] = [f"Nx={nx}", f"le={u(le_um)}", f"we={u(we_um)}"]
            shift = 3 - (d.first_term - 7)
            ei = d.first_term + shift + 1 + 3 * terms.index(e_node.name)
            toks[ei] = f'"{cands[0].name}"'
            lines[d.line_no] = " ".join(toks)
            repairs.append(NpnRepair(cname, e_node.name, cands[0].name, nx, le_um, we_um, pnx,
                                     where=(d.toks[3], d.toks[4]),
                                     nets={"b": terms[0], "e": cands[0].name, "c": terms[2]}, mark=mark))
        orig = ext.with_suffix(".ext.orig")
        if not orig.exists():
            orig.write_text(ext.read_text())
        ext.write_text("\n".join(lines) + "\n")
    return repairs
