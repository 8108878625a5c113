"""Resistance of metal paths from layout geometry (klayout.pex), with Magic's numbers.

kobias.signoff.pex_attach uses this for the one part of the extracted netlist that
Magic's extresist cannot give: the metal from each npn13G2 terminal to the
resistor network of its net (extresist does not see npn13G2 terminals and prunes
the branches that lead to them). So that both parts of the netlist use the same
numbers, the sheet resistances and per-cut via resistances are read from the
kit's Magic extraction rules, $PDK_ROOT/ihp-sg13g2/libs.tech/magic/
ihp-sg13g2-extract.tech (included by ihp-sg13g2.tech), 'variants (),(lvs)' block:

    resist (allm1)/metal1 110      (milliohm per square)   Metal1
    resist (allm2..5)/metalN 88                             Metal2..Metal5
    resist (allm6)/metal6 18                                TopMetal1
    resist (allm7)/metal7 11                                TopMetal2
    contact via1..via4 9000        (milliohm per cut)      Via1..Via4
    contact via5 2200                                       TopVia1
    contact via6 1100                                       TopVia2

(values as read in kit's tech file of this machine; the code parses the file,
these lines are the documentation). Magic divides a contact's per-cut value by
its number of cuts (resis/ResMakeRes.c, ResDoContacts), the cut size being the
'squares-grid' size of ihp-sg13g2-cifout.tech: 0.19 um for Via1..Via4, 0.42 um
for TopVia1, 0.90 um for TopVia2 (also the kit's fixed cut sizes, rules V1.a,
Vn.a, TV1.a, TV2.a). klayout.pex takes a via's resistance per area (ohm um^2),
so each via layer gets R_cut * size^2, and every cut in the geometry is checked
to have that size (any other size would get another R than Magic gives it).

Networks are built by klayout.pex.RNetExtractor (square counting on each metal,
one resistor per via cut) between 'ports': groups of polygons or points that are
one electrical node each. effective_r() then gives the two-point resistance
between one port and each of the others, with all other ports floating
(a Laplacian solve on the extracted network).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

# metal, via, metal, via ... bottom to top: GDS (layer, datatype); index = layer id
STACK = [(8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0),
         (125, 0), (126, 0), (133, 0), (134, 0)]
# STACK index -> Magic's resist/contact type name in the extract section
MAGIC_METAL = {0: "metal1", 2: "metal2", 4: "metal3", 6: "metal4", 8: "metal5", 10: "metal6", 12: "metal7"}
MAGIC_VIA = {1: "via1", 3: "via2", 5: "via3", 7: "via4", 9: "via5", 11: "via6"}
# cut edge in um: Magic's cifout squares-grid sizes (190, 420, 900 nm), the kit's fixed cut sizes
CUT_UM = {1: 0.19, 3: 0.19, 5: 0.19, 7: 0.19, 9: 0.42, 11: 0.90}


class RPathError(RuntimeError):
    pass


# Cont (6/0) onto poly or diffusion: Magic's 'contact pc' and 'contact alldiffcont'
# per-cut values; its cut count from the cifout 'squares-grid 0 160 180' of CONT
CONT_CUT_UM, CONT_SPACE_UM = 0.16, 0.18


@dataclass
class MetalTech:
    sheet: dict[int, float]  # STACK index of a metal -> ohm per square
    via: dict[int, float]  # STACK index of a via -> ohm per cut
    source: str = ""
    cont_poly: float = 0.0  # ohm per Cont cut onto poly ('contact pc')
    cont_diff: float = 0.0  # ohm per Cont cut onto diffusion ('contact alldiffcont')

    def describe(self) -> str:
        m = ", ".join(f"{STACK[k][0]}/{STACK[k][1]} {v:g}" for k, v in sorted(self.sheet.items()))
        v = ", ".join(f"{STACK[k][0]}/{STACK[k][1]} {r:g}" for k, r in sorted(self.via.items()))
        return (f"sheet ohm/sq: {m}; via ohm/cut: {v}; Cont ohm/cut: poly {self.cont_poly:g}, "
                f"diffusion {self.cont_diff:g} (from {self.source})")


def magic_tech(path: str | Path | None = None, variant: str = "(),(lvs)") -> MetalTech:
    """Sheet and per-cut via resistances of Magic's extract section (typical corner)."""
    if path is None:
        from . import kit

        path = kit.magicrc().with_name("ihp-sg13g2-extract.tech")
    path = Path(path)
    if not path.is_file():
        from . import kit

        raise kit.KitMissing(f"nokit: Magic extraction rules {path} not found")
    sheet_by_name: dict[str, float] = {}
    via_by_name: dict[str, float] = {}
    active = False
    for raw in path.read_text().splitlines():
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        toks = line.split()
        if toks[0] == "variants":
            active = "".join(toks[1:]) == variant
            continue
        if toks[0] == "end":
            active = False
            continue
        if not active:
            continue
        m = re.match(r"^\(?[\w,]+\)?/(metal\d)$", toks[1]) if toks[0] == "resist" and len(toks) >= 3 else None
        if m:
            sheet_by_name[m.group(1)] = float(toks[2]) / 1000.0  # milliohm/sq -> ohm/sq
        elif toks[0] == "contact" and len(toks) >= 3 and toks[1] in (*MAGIC_VIA.values(), "pc", "alldiffcont"):
            via_by_name[toks[1]] = float(toks[2]) / 1000.0  # milliohm per cut -> ohm
    sheet = {k: sheet_by_name[n] for k, n in MAGIC_METAL.items() if n in sheet_by_name}
    via = {k: via_by_name[n] for k, n in MAGIC_VIA.items() if n in via_by_name}
    if len(sheet) != len(MAGIC_METAL) or len(via) != len(MAGIC_VIA) or not {"pc", "alldiffcont"} <= set(via_by_name):
        raise RPathError(f"{path}: variants {variant}: found sheet R for {sorted(sheet_by_name)} and contact R "
                         f"for {sorted(via_by_name)}; expected metal1..metal7, via1..via6, pc, alldiffcont")
    return MetalTech(sheet, via, f"{path.name}, variants {variant}", via_by_name["pc"], via_by_name["alldiffcont"])


def cont_cuts(w_um: float, h_um: float) -> int:
    """Cut count Magic gives a Cont area of w x h um (squares of 0.16 um at 0.34 um
    pitch; measured on rppd heads: 17, 3 and 1 cuts for w 6, 1 and 0.5 um)."""
    def n(x: float) -> int:
        return max(1, int((x - CONT_CUT_UM) / (CONT_CUT_UM + CONT_SPACE_UM) + 1e-9) + 1)
    return n(w_um) * n(h_um)


def rx_tech(mt: MetalTech):
    import klayout.pex as kp

    tech = kp.RExtractorTech()
    for k, r in sorted(mt.sheet.items()):
        c = kp.RExtractorTechConductor()
        c.layer = k
        c.resistance = r
        c.algorithm = kp.Algorithm.SquareCounting
        tech.add_conductor(c)
    for k, r in sorted(mt.via.items()):
        v = kp.RExtractorTechVia()
        v.cut_layer, v.bottom_conductor, v.top_conductor = k, k - 1, k + 1
        v.resistance = r * CUT_UM[k] ** 2  # ohm um^2: R_cut for a cut of the kit's size
        v.merge_distance = 0.0  # one resistor per cut, as Magic counts cuts
        tech.add_via(v)
    return tech


def check_cuts(geo: dict, dbu: float) -> None:
    """Every via cut must have the kit's size (klayout.pex's R is per area)."""
    for k, reg in geo.items():
        if k not in CUT_UM:
            continue
        want = round(CUT_UM[k] / dbu)
        for p in reg.each():
            b = p.bbox()
            if not (p.is_box() and b.width() == want and b.height() == want):
                raise RPathError(f"via cut {b} on {STACK[k][0]}/{STACK[k][1]} is not a {CUT_UM[k]} um square; "
                                 "its resistance would not match Magic's per-cut value")


@dataclass
class Port:
    """One electrical node: polygons (klayout.db.Polygon, dbu) and points (Point, dbu)
    on STACK layer ids."""
    polygons: list[tuple[int, object]]
    points: list[tuple[int, object]]


@dataclass
class RNet:
    """A resistor network: nodes 0..n_nodes-1, port i on node port_node[i]. Elements
    of zero ohm (klayout.pex gives them between touching ports) are merged away, so
    two ports may share a node."""
    port_node: list[int]
    n_nodes: int
    elements: list[tuple[int, int, float]]  # (node a, node b, ohm > 0)

    @property
    def n_ports(self) -> int:
        return len(self.port_node)


def extract(geo: dict, ports: list[Port], dbu: float, mt: MetalTech) -> RNet:
    """klayout.pex network of the metal `geo` (STACK id -> Region) between `ports`."""
    import klayout.pex as kp

    check_cuts(geo, dbu)
    vports: dict[int, list] = {}
    pports: dict[int, list] = {}
    owner_v: dict[tuple[int, int], int] = {}
    owner_p: dict[tuple[int, int], int] = {}
    for i, p in enumerate(ports):
        for layer, pt in p.points:
            owner_v[(layer, len(vports.setdefault(layer, [])))] = i
            vports[layer].append(pt)
        for layer, poly in p.polygons:
            owner_p[(layer, len(pports.setdefault(layer, [])))] = i
            pports[layer].append(poly)
    geo = {k: r for k, r in geo.items() if not r.is_empty()}
    nw = kp.RNetExtractor(dbu).extract(rx_tech(mt), geo, vports, pports)
    index: dict[int, int] = {}  # RNode object id -> raw node (ports 0..len-1, then internal)
    n = len(ports)
    seen_ports: set[int] = set()
    for node in nw.each_node():
        t = str(node.type())  # RNode's attributes are methods in 0.30.12's Python binding
        if t == "VertexPort":
            i = owner_v[(node.layer(), node.port_index())]
        elif t == "PolygonPort":
            i = owner_p[(node.layer(), node.port_index())]
        else:
            i = n
            n += 1
        index[node.object_id()] = i
        seen_ports.add(i)
    missing = [i for i in range(len(ports)) if i not in seen_ports]
    if missing:
        raise RPathError(f"ports {missing} are not on the given metal (klayout.pex made no node for them)")
    parent = list(range(n))

    def find(a: int) -> int:
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    raw = []
    for e in nw.each_element():
        a, b, r = index[e.a().object_id()], index[e.b().object_id()], float(e.resistance())
        if r < 0:
            raise RPathError(f"negative resistance {r} from klayout.pex")
        if r == 0:
            parent[find(a)] = find(b)
        else:
            raw.append((a, b, r))
    roots = sorted({find(i) for i in range(n)}, key=lambda x: (x >= len(ports), x))
    # ports' nodes first (in port order), then the internal ones
    order: dict[int, int] = {}
    for i in range(len(ports)):
        order.setdefault(find(i), len(order))
    for r in roots:
        order.setdefault(r, len(order))
    elements = [(order[find(a)], order[find(b)], r) for a, b, r in raw if find(a) != find(b)]
    return RNet([order[find(i)] for i in range(len(ports))], len(order), elements)


def effective_r(net: RNet, src: int = 0, nodes: list[int] | None = None) -> list[float]:
    """Two-point resistance from port `src` to every port (others floating), or to
    each of `nodes` when given; inf when not connected, 0 on src's own node.

    Laplacian with src's node grounded: R(src, k) = (L^-1)[k, k], one sparse LU
    (scipy) and one solve per target. scipy is a dependency (pyproject.toml): a
    missing scipy is an error, not a silent switch to a dense solve whose memory and
    time grow with the square and the cube of the network's node count (a terminal's
    metal on vss is the whole vss net's metal, more of it as N grows)."""
    import numpy as np

    try:
        import scipy.sparse as sp
        import scipy.sparse.linalg as spl
    except ImportError as e:
        raise RPathError(f"the resistor network solve needs the package scipy (declared in pyproject.toml; "
                         f"pip install scipy): {e}") from e

    targets = list(net.port_node) if nodes is None else list(nodes)
    s = net.port_node[src]
    adj: dict[int, set[int]] = {}
    for a, b, r in net.elements:
        if r <= 0:
            raise RPathError(f"non-positive resistance {r} in the network")
        adj.setdefault(a, set()).add(b)
        adj.setdefault(b, set()).add(a)
    comp, todo = {s}, [s]  # nodes connected to src (a detached part would make L singular)
    while todo:
        for m in adj.get(todo.pop(), ()):
            if m not in comp:
                comp.add(m)
                todo.append(m)
    keep = sorted(comp - {s})
    pos = {k: i for i, k in enumerate(keep)}
    want = sorted({t for t in targets if t in pos})
    vals: dict[int, float] = {}
    if want:
        rows, cols, data = [], [], []
        for a, b, r in net.elements:
            g = 1.0 / r
            for i, j, v in ((a, a, g), (b, b, g), (a, b, -g), (b, a, -g)):
                if i in pos and j in pos:
                    rows.append(pos[i])
                    cols.append(pos[j])
                    data.append(v)
        n = len(keep)
        rhs = np.zeros((n, len(want)))
        for c, t in enumerate(want):
            rhs[pos[t], c] = 1.0
        lap = sp.csc_matrix((data, (rows, cols)), shape=(n, n))
        v = spl.splu(lap).solve(rhs)
        vals = {t: float(v[pos[t], c]) for c, t in enumerate(want)}
    return [0.0 if t == s else vals.get(t, float("inf")) for t in targets]


def with_nodes(net: RNet, links: list[list[tuple[int, float]]]) -> tuple[RNet, list[int]]:
    """The network with one new node per entry of `links`, each joined to the nodes of
    the listed ports by the given resistances (a contact to a conductor the network
    does not model, e.g. Cont onto a resistor head). Returns the new network and the
    new nodes' indices."""
    elements = list(net.elements)
    new = []
    n = net.n_nodes
    for group in links:
        for port, ohm in group:
            if ohm <= 0:
                raise RPathError(f"non-positive contact resistance {ohm}")
            elements.append((net.port_node[port], n, ohm))
        new.append(n)
        n += 1
    return RNet(list(net.port_node), n, elements), new
