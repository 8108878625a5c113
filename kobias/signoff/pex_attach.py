"""npn13G2 terminals onto the resistor networks of Magic's <top>.res.ext.

extresist cannot place any npn13G2 terminal on its network (the device's identifier
layer is on Magic's well plane, its terminals on the active plane: 'Missing
terminal connection', 'Orphaned node') and prunes the branches that end at no
terminal it knows, so Magic gives none of the metal from an npn13G2 terminal to its
net. attach_npn gives each terminal (C, B, E) a node of its own at its contacts,
joined to its net by the resistance of the metal between: klayout.pex on the
terminal's metal and vias with Magic's own sheet and per-cut values
(kobias.signoff.rpath), from the contact area to the electrically nearest node of
the net's Magic network (through Cont where that node is on a resistor head or
diffusion); a net with no Magic network gets the klayout.pex network among its
npn13G2 terminals, its pins and its rppd heads (extresist starts a network at a
driving device's terminal and cannot place an npn13G2's: measured, in driver_n8 the
clamp's va, QT1's collector, T2's base and two rppd heads, and t1e got 'Error in
extracting node' and no network). Devices of other kinds on such a net stay on the
bare net node, which is joined to the network with 0 ohm. A Magic
node at a via is on one of the via's two metals and .res.ext does not say which:
the metal nearer the terminal is taken (at most that via's R off).

Its inputs must be whole (check_magic_file): no <top>.res.ext is an error, never "no
attaches"; so is a .res.ext or .ext with a line that does not parse as Magic writes
that line (a keyword it does not write, too few fields, a field that is no number
where Magic writes one, an unclosed quote), an empty one, one without its header
('scale' first in .res.ext; 'tech' and 'scale' in .ext) or one whose last line has no
newline (the file was cut inside a line). A file cut exactly at a line boundary after
its header cannot be told from a whole one by its text.
"""
from __future__ import annotations

import re
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from . import rpath
from .pex_ext import MetalNets, NpnRepair, ext_devices, read_ext, tokens
from .pex_geom import ACTIV, CONT, POLY, POLYRES, STACK, PexError, inside


@dataclass
class Attach:
    """How one npn13G2 terminal was joined to its net: a new node at the terminal's
    contacts ('term_node'), a resistor r_ohm of the metal between the contacts and
    'node', computed from the layout (kobias.signoff.rpath)."""
    device: str  # 'npn13G2 at (x, y)'
    term: str  # 'c', 'b' or 'e'
    net: str  # Magic's net name
    node: str  # the network node it is joined to (Magic's, or one of a klayout.pex network)
    dist_um: float | None  # from the device cell's terminal mark to that node; None: no Magic network
    r_ohm: float | None = None  # resistance terminal contacts -> node; None: left on the bare net
    term_node: str = ""  # the terminal's own node in the netlist
    how: str = ""  # 'branch' (to the nearest node of Magic's network) or 'klayout network'
    next_nodes: list[tuple[str, float]] = field(default_factory=list)  # the next-nearest nodes, ohm


NEAREST_NODES = 40  # candidates per npn13G2 terminal (geometrically nearest Magic nodes)

# The lines of Magic's .ext and .res.ext files: keyword -> (the fewest fields, the fields
# that are numbers). A device line's fields after its box vary with the device class;
# its box (fields 3..6) is numbers. A node or substrate line has 7 fields and two per
# resist class of the file's resistclasses line.
_NUM = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
EXT_LINES: dict[str, tuple[int, tuple[int, ...]]] = {
    "timestamp": (2, (1,)), "version": (2, ()), "tech": (2, ()), "style": (2, ()), "scale": (4, (1, 2, 3)),
    "resistclasses": (1, ()), "parameters": (2, ()), "port": (8, (2, 3, 4, 5, 6)),
    "node": (7, (2, 3, 4, 5)), "substrate": (7, (2, 3, 4, 5)), "cap": (4, (3,)), "subcap": (3, (2,)),
    "device": (8, (3, 4, 5, 6)), "fet": (8, (2, 3, 4, 5)), "use": (9, ()), "merge": (3, ()),
    "equiv": (3, ()), "killnode": (2, ()), "attr": (7, (2, 3, 4, 5)), "distance": (5, (3, 4)),
    "resist": (4, (3,)), "abstract": (1, ()),
}
RES_EXT_LINES: dict[str, tuple[int, tuple[int, ...]]] = {
    "scale": (4, (1, 2, 3)), "rnode": (7, (2, 3, 4, 5, 6)), "resist": (4, (3,)), "killnode": (2, ()),
    "device": (8, (3, 4, 5, 6)), "fet": (8, (2, 3, 4, 5)),
}


def check_magic_file(path: Path, kind: str) -> list[str]:
    """The lines of a Magic .ext ('ext') or .res.ext ('res.ext') file, each parsed as
    Magic writes it; PexError for a file that is missing, empty, cut inside a line,
    without its header, or with a line that does not parse (see the module doc)."""
    forms = EXT_LINES if kind == "ext" else RES_EXT_LINES
    if not path.is_file():
        raise PexError(f"no {path.name}: Magic's {kind} file is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise PexError(f"{path.name} is empty")
    if not text.endswith("\n"):
        raise PexError(f"{path.name}: its last line has no newline: the file was cut inside a line")
    lines = text.splitlines()
    n_classes = None
    for k, ln in enumerate(lines, 1):
        toks = tokens(ln)
        if not toks:
            continue
        why = ""
        form = forms.get(toks[0])
        if form is None:
            why = f"keyword {toks[0]!r} is none that Magic writes in a {kind} file"
        elif len(toks) < form[0]:
            why = f"{len(toks)} fields, a {toks[0]} line has at least {form[0]}"
        elif any(t.count('"') % 2 for t in toks):
            why = "an unclosed quote"
        elif any(not _NUM.match(toks[i]) for i in form[1]):
            why = f"field {next(i for i in form[1] if not _NUM.match(toks[i]))} is no number"
        elif toks[0] == "resistclasses":
            n_classes = len(toks) - 1
        elif toks[0] in ("node", "substrate") and n_classes is not None and len(toks) != 7 + 2 * n_classes:
            why = f"{len(toks)} fields, a {toks[0]} line has 7 and two per resist class ({n_classes})"
        if why:
            raise PexError(f"{path.name} line {k} does not parse ({why}): {ln[:120]!r}")
    heads = [tokens(ln)[0] for ln in lines if ln.strip()]
    need = ("tech", "scale") if kind == "ext" else ("scale",)
    if any(h not in heads for h in need) or (kind != "ext" and heads[0] != "scale"):
        raise PexError(f"{path.name}: no header ({' and '.join(need)}" + (" first" if kind != "ext" else "")
                       + "): not a whole Magic file")
    return lines


def attach_npn(ext_dir: Path, top: str, repairs: list[NpnRepair], gds: Path,
               mt: "rpath.MetalTech | None" = None, heads: list[Attach] | None = None,
               nets: MetalNets | None = None) -> list[Attach]:
    """Join each repaired npn13G2's terminals to their nets in <top>.res.ext, with
    the resistance of the metal between, computed from the layout.

    extresist leaves npn13G2 terminals on the bare net names (it cannot see them)
    and prunes the metal that leads only to them, so that metal is in no network.
    Here, for each terminal (C, B, E): its contact area (the device cell's Cont cuts
    under its C or B metal, its emitter windows under E; pex_flat) is one port; the terminal's own
    metal (Metal1 and up, through vias, in the flat `gds`) is followed from there;
    the nodes of the net's Magic network that lie on that metal are the other
    ports. klayout.pex (kobias.signoff.rpath, with Magic's sheet and via values)
    gives the resistance from the terminal to each of them, the others floating;
    the terminal gets a node of its own, joined by that resistance to the nearest
    one (in ohms). A net with no Magic node on the terminal's metal (extresist made
    no network for it, and it has no port) gets the klayout.pex network among all
    its npn13G2 terminals, its pins and its rppd heads instead (each head by its Cont
    cuts, Magic's per-cut value), joined to the bare net at the first one; the heads'
    joins are appended to `heads` when given (device 'rppd at (x, y) um', its position
    in the .ext; r_ohm from the net's first npn13G2 terminal). `nets`: the metal
    nets of `gds`'s top (pex_ext.MetalNets), when the caller has them already."""
    import klayout.db as kdb

    if heads is None:
        heads = []
    res = ext_dir / f"{top}.res.ext"
    ext = ext_dir / f"{top}.ext"
    if not res.is_file():  # extresist's networks are what the terminals join: never "no attaches"
        raise PexError(f"no {res.name} in {ext_dir}: extresist wrote no networks, no npn13G2 terminal can be "
                       "joined to its net")
    check_magic_file(ext, "ext")
    lines = check_magic_file(res, "res.ext")
    if STACK != rpath.STACK:
        raise PexError("pex_geom.STACK and rpath.STACK differ")
    mt = mt or rpath.magic_tech()
    um, _, ext_lines = read_ext(ext)
    by_net: dict[str, list[tuple[str, int, int]]] = {}
    for ln in lines:
        toks = tokens(ln)
        if len(toks) >= 6 and toks[0] == "rnode":
            name = toks[1].strip('"')
            by_net.setdefault(name.split(".", 1)[0].rstrip("#"), []).append((name, int(toks[4]), int(toks[5])))
    if nets is None or nets.cell.name != top:
        ly = kdb.Layout()
        ly.read(str(gds))
        nets = MetalNets(ly, ly.cell(top))
    ly, cell, dbu, regs = nets.ly, nets.cell, nets.dbu, nets.regs
    todo = {r.where: r for r in repairs if r.cell == top and r.mark is not None}

    # the npn13G2 device lines of .res.ext (one added from .ext where extresist wrote none).
    # extresist writes a device at the lower-left corner of the tile it found it on, which
    # need not be the position the .ext gives (pex_ext.place_npn): a line is the device
    # whose device cell holds that point, and it gets the .ext's position back (ext2spice
    # pairs .res.ext device lines with the .ext's by position)
    ext_pos = {(d.toks[3], d.toks[4]): d.toks[3:7] for d in ext_devices(ext_lines, "npn13g2")}
    dev_at: dict[tuple[str, str], int] = {}
    for i, ln in enumerate(lines):
        toks = tokens(ln)
        if len(toks) > 7 and toks[0] == "device" and toks[2].lower() == "npn13g2":
            x_um, y_um = int(toks[3]) * um, int(toks[4]) * um
            hits = [w for w, r in todo.items() if r.mark.box[0] <= x_um <= r.mark.box[2]
                    and r.mark.box[1] <= y_um <= r.mark.box[3]]
            if len(hits) != 1 or hits[0] not in ext_pos:
                raise PexError(f"{res.name}: npn13G2 at ({toks[3]}, {toks[4]}) lies in {len(hits)} repaired "
                               f"npn13G2 device cells of {ext.name}, expected 1")
            if hits[0] in dev_at:
                raise PexError(f"{res.name}: two npn13G2 lines for the device at {hits[0]} of {ext.name}")
            toks[3:7] = ext_pos[hits[0]]
            lines[i] = " ".join(toks)
            dev_at[hits[0]] = i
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

    li_pres = ly.find_layer(*POLYRES)
    res_poly = (lower[0][0] + (kdb.Region(cell.begin_shapes_rec(li_pres)) if li_pres is not None
                               else kdb.Region())).merged()  # resistors: heads and bodies

    def head_contacts(metal: list, x: int, y: int) -> list:
        """The Cont areas under this metal on the poly resistor whose device position
        (Magic units) is (x, y), each with Magic's contact R (per-cut value / its cuts)."""
        X, Y = round(x * um / dbu), round(y * um / dbu)
        shape = res_poly.interacting(kdb.Region(kdb.Box(X - 5, Y - 5, X + 5, Y + 5)))
        out = []
        for c in conts_all.interacting(shape).interacting(metal[0]).each():
            b = c.bbox()
            pieces = (kdb.Region(c) & metal[0]).decompose_convex_to_region()
            out.append((rpath.Port([(0, q) for q in pieces.each()], []),
                        mt.cont_poly / rpath.cont_cuts(b.width() * dbu, b.height() * dbu)))
        return out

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
        k = next((k for k in (0, 2) if inside(regs[k], x_um, y_um, dbu)), None)  # as metal_net starts
        for m in metals:
            if k is not None and inside(m[k], x_um, y_um, dbu):
                return m
        metals.append(nets.net(x_um, y_um, start=(0, 2)))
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
            # such as vss has thousands, and one solve per candidate on its whole metal is slow
            # in integers (dbu, times 2n: the contacts' centre is sum / 2n), so that distance ties
            # break the same way wherever the layout sits (a translated copy picks the same nodes)
            boxes = r.mark.ports[term]
            n2, sx, sy = 2 * len(boxes), sum(b[0] + b[2] for b in boxes), sum(b[1] + b[3] for b in boxes)

            def rel(xy: tuple[int, int]) -> tuple[int, int]:
                return n2 * round(xy[0] * um / dbu) - sx, n2 * round(xy[1] * um / dbu) - sy

            near = sorted(locs.items(), key=lambda kv: (rel(kv[0])[0] ** 2 + rel(kv[0])[1] ** 2, rel(kv[0])))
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

    # Other devices with a terminal on a net that has no Magic network: an rppd head gets a
    # node of its own, joined to the net's klayout.pex network by its Cont cuts (Magic's
    # per-cut contact R, as contacts_to; what Magic's network gives a head). The device
    # lines: .res.ext's, else the .ext's (extresist writes only devices it changed).
    bare = {r.nets[term]: base for base, terms in no_network.items() for r, term in terms}
    dev_lines: dict[tuple[str, str], int] = {}
    for i, ln in enumerate(lines):
        toks = tokens(ln)
        if len(toks) > 7 and toks[0] == "device" and toks[2].lower() != "npn13g2":
            dev_lines[(toks[3], toks[4])] = i
    for d in ext_devices(ext_lines, ""):
        where = (d.toks[3], d.toks[4])
        if d.model.lower() != "npn13g2" and where not in dev_lines and any(t in bare for t in d.terminals()):
            lines.append(" ".join(d.toks[:7] + d.toks[d.first_term:]))
            dev_lines[where] = len(lines) - 1
    heads_of: dict[str, list[tuple[int, int, int, int]]] = {}  # base -> (line, token index, x, y)
    for where, i in sorted(dev_lines.items(), key=lambda kv: kv[1]):
        toks = tokens(lines[i])
        q = [j for j, t in enumerate(toks) if t.startswith('"')]  # substrate, then the terminals
        on = [j for j in q[2:] if toks[j].strip('"') in bare]
        if toks[2].lower() != "rppd" or not on:
            continue  # other kinds stay on the bare net (see the module doc)
        if len({bare[toks[j].strip('"')] for j in q[2:4] if toks[j].strip('"') in bare}) < len(on):
            raise PexError(f"{res.name}: rppd at {where} has both heads on net {toks[on[0]]}, which has no "
                           "Magic network: its heads' contacts cannot be told apart")
        for j in on:
            heads_of.setdefault(bare[toks[j].strip('"')], []).append((i, j, int(where[0]), int(where[1])))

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
        n_named = len(ports)  # terminals and pins: a netlist node each
        links, head_at = [], []
        for i, j, x, y in heads_of.get(base, []):
            conts = head_contacts(metal, x, y)
            if not conts:
                raise PexError(f"{res.name}: the rppd head at ({x}, {y}) on net {net} (no Magic network) has no "
                               "Cont under the net's metal")
            links.append([(len(ports) + k, ohm) for k, (_, ohm) in enumerate(conts)])
            boxes = [c.polygons[0][1].bbox() for c, _ in conts]
            head_at.append((i, j, sum(b.center().x for b in boxes) / len(boxes),
                            sum(b.center().y for b in boxes) / len(boxes)))
            ports += [c for c, _ in conts]
        rn = rpath.extract({k: m for k, m in enumerate(metal)}, ports, dbu, mt)
        rn, vnodes = rpath.with_nodes(rn, links)
        names: dict[int, str] = {}  # network node -> netlist node
        if n_named > n_terms:
            names[rn.port_node[n_terms]] = net  # the first pin is the bare net's own node
        for i, (cx, cy) in enumerate(centres):
            if rn.port_node[i] not in names:
                names[rn.port_node[i]] = new_node(base, cx, cy)
        for v, (i, j, cx, cy) in zip(vnodes, head_at):
            names[v] = new_node(base, cx, cy)
        for k in range(rn.n_nodes):
            if k not in names:  # internal node (placed at the first terminal: no position from the network)
                names[k] = new_node(base, *centres[0], kind="k")
        for a, b, ohm in rn.elements:
            added.append(f'resist "{names[a]}" "{names[b]}" {ohm:.6g}')
        # the bare net is joined to one node of each connected part: the pin's, else the
        # first terminal's, else a head's
        part = list(range(rn.n_nodes))

        def root(a: int) -> int:
            while part[a] != a:
                part[a] = part[part[a]]
                a = part[a]
            return a

        for a, b, _ in rn.elements:
            part[root(a)] = root(b)
        seen: set[int] = set()
        for k in ([rn.port_node[n_terms]] if n_named > n_terms else []) + list(rn.port_node[:n_named]) + vnodes:
            if root(k) not in seen:
                seen.add(root(k))
                if names[k] != net:
                    added.append(f'resist "{net}" "{names[k]}" 0.0')
        for v, (i, j, cx, cy) in zip(vnodes, head_at):
            toks = tokens(lines[i])
            toks[j] = f'"{names[v]}"'
            lines[i] = " ".join(toks)
            reach = rpath.effective_r(rn, 0, [v])[0] if n_terms else float("inf")
            heads.append(Attach(f"rppd at ({int(toks[3]) * um:.2f}, {int(toks[4]) * um:.2f}) um", "head", net,
                                names[v], None, None if reach == float("inf") else reach, names[v],
                                "klayout network via Cont"))
        for i, (r, term) in enumerate(terms):
            x_um, y_um = getattr(r.mark, term)
            new_term[(r.where, term)] = names[rn.port_node[i]]
            reff = rpath.effective_r(rn, i)[:n_named]
            reach = [x for j, x in enumerate(reff) if j != i and x < float("inf")]
            if n_named > n_terms:  # to the pin
                reach = [reff[n_terms]]
            attaches.append(Attach(f"npn13G2 at ({x_um:.2f}, {y_um:.2f}) um", term, net, net, None,
                                   min(reach) if reach else None, names[rn.port_node[i]], "klayout network"))

    for where, i in dev_at.items():
        toks = tokens(lines[i])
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
