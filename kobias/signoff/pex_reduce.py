"""The reduced parasitic network: the extraction with only what the benches need.

Magic's R+C netlist of driver_n8 holds about 35,000 resistors on about 20,000 nodes,
nearly all inside the nets' metal: ngspice's .tran on it took 161x the schematic's
time. Every device terminal and pin is kept; the nodes between them go, fewest
neighbours first (an elimination's fill is its neighbours' pairs), each by the rule
that fits it:

- a node with resistors only: exact Schur elimination (star-mesh), g_ij += g_ik g_jk / G_k;
- a node with capacitors only (floating metal): the same, exact, on its capacitances;
- a node with both (extresist spreads a net's C over its network's nodes): TICER's
  first-order elimination (Sheehan, ICCAD 1999), g_ij as above and
  c_ij += (g_ik c_jk + g_jk c_ik) / G_k, taken while the node's time constant C_k / G_k
  is below WTAU_MAX / (2 pi F_MAX), F_MAX the top of the band the K and mu rows span
  (5 GHz). Magic's metal nodes are far below it (under 6 fs at N=1 and N=8), so it
  removes them all: the largest figure it moves is N=1's Kmin (K about 11 at 5 GHz,
  where S12 is tiny), by 0.005 against the agreement's 0.02; at N=8 Kmin by 0.0003;
- a node whose elimination would join more than DEGREE_MAX neighbours stays (exact:
  only not reduced). The bound keeps the result sparse: at N=8 a bound of 64 left 218
  nodes joined by 2,105 resistors and a .tran point took 6.7 s; 32 left 236 nodes and
  1,252 resistors, 3.7 s (the schematic: 0.9 s); 16 left 502 nodes and 3,571, 6.8 s.

Then terminals joined by a resistor below R_SHORT_OHM are one node (Magic's 0.5
milliohm joins of a net's '#' node, a resistor head's contact). R_SHORT_OHM is the
reduction's tolerance, the one that can move a figure: at N=8 0.01 and 0.1 ohm left
every agreement term below a tenth of its limit (Icq 0.003 %), 0.5 ohm merged the vss
network's hubs into the vss pin and moved Icq by 0.62-0.76 % and the gain by
0.07-0.09 dB (limits 0.5 % and 0.05 dB), 2 ohm by 1.9-2.5 % and 0.14-0.19 dB. So
it is 0.05 ohm, and ten times that fails (tests/test_flow_n8.py). kobias.reduction
holds every reduced netlist against its full one at typ and the extreme corners.
"""
from __future__ import annotations

import heapq
import math
from collections import defaultdict
from dataclasses import dataclass

from .pex_geom import PexError
from .spice import KIT_KINDS, is_number, logical_lines, number

F_MAX = 5e9  # top of the K / mu band (SP_BAND_HZ of kobias.figures)
# TICER's bound: an RC node goes while 2 pi F_MAX C_k / G_k is below it (first order in
# w tau holds). At 1e-4 N=1's Kmin moved by 0.0014, at 1e-3 by 0.005, and 1e-2 removes
# the same nodes as 1e-3 at N=1 (all of them).
WTAU_MAX = 1e-3
DEGREE_MAX = 32  # fill bound (see above)
R_SHORT_OHM = 0.05  # the reduction's tolerance (see above)


@dataclass
class Reduction:
    text: str
    nodes: tuple[int, int]  # before, after
    res: tuple[int, int]
    caps: tuple[int, int]
    kept_internal: int = 0  # internal nodes left by the fill bound or the tolerance
    merged: int = 0  # terminals merged into another (joined by less than r_short_ohm)

    def summary(self) -> str:
        return (f"nodes {self.nodes[0]} -> {self.nodes[1]}, R {self.res[0]} -> {self.res[1]}, "
                f"C {self.caps[0]} -> {self.caps[1]}; {self.kept_internal} internal node(s) kept, "
                f"{self.merged} terminal(s) merged")


def _device_nodes(toks: list[str]) -> list[str]:
    pos = [t for t in toks[1:] if "=" not in t]
    model = pos[-1].lower()
    if model not in KIT_KINDS:
        raise PexError(f"reduce: unknown device model {pos[-1]!r} in {' '.join(toks)!r}")
    return pos[:-1]


def _add(m: dict, a: str, b: str, v: float) -> None:
    if a != b and v:
        m[a][b] = m[a].get(b, 0.0) + v
        m[b][a] = m[b].get(a, 0.0) + v


def reduce_netlist(text: str, wtau_max: float = WTAU_MAX, r_short_ohm: float = R_SHORT_OHM,
                   degree_max: int = DEGREE_MAX) -> Reduction:
    """The reduced form of a flat extracted netlist (one .subckt, kobias's pex form)."""
    head = [ln for ln in text.splitlines() if ln.startswith("*")]
    devs: list[list[str]] = []
    g, c = defaultdict(dict), defaultdict(dict)  # node -> {node: conductance S | capacitance F}
    pins: list[str] = []
    keep: set[str] = set()
    n_r = n_c = 0
    body = logical_lines(text)
    for s in body:
        toks = s.split()
        k = toks[0][0].upper()
        if toks[0].lower() == ".subckt":
            pins = toks[2:]
            keep.update(pins)
        elif toks[0].startswith("."):
            continue
        elif k in "RC" and len(toks) == 4 and is_number(toks[3]):
            v = number(toks[3])
            if k == "R":
                n_r += 1
                if v <= 0:
                    raise PexError(f"reduce: non-positive resistor {s!r}")
                _add(g, toks[1], toks[2], 1.0 / v)
            else:
                n_c += 1
                _add(c, toks[1], toks[2], v)
        elif k == "X":
            keep.update(_device_nodes(toks))
            devs.append(toks)
        else:
            raise PexError(f"reduce: cannot read {s!r}")
    nodes0 = len(set(g) | set(c) | keep)
    internal = {n for n in set(g) | set(c) if n not in keep}
    heap = [(len(g[n]) + len(c[n]), n) for n in internal]
    heapq.heapify(heap)
    gone: set[str] = set()
    wtau = wtau_max / (2 * math.pi * F_MAX)
    while heap:
        d, k = heapq.heappop(heap)
        if k in gone or d != len(g[k]) + len(c[k]):
            continue
        gk, ck = g.pop(k, {}), c.pop(k, {})
        big_g, big_c = sum(gk.values()), sum(ck.values())
        if d > degree_max or (gk and ck and big_c / big_g > wtau):
            g[k], c[k] = gk, ck  # stays: exact, only not reduced
            continue
        gone.add(k)
        for m in (g, c):
            for i in (gk if m is g else ck):
                del m[i][k]
        gi, ci = list(gk.items()), list(ck.items())
        if gk:
            for x, (i, a) in enumerate(gi):
                for j, b in gi[x + 1:]:
                    _add(g, i, j, a * b / big_g)
            for i, a in gi:  # TICER: k's capacitances follow its conductances
                for j, b in ci:
                    _add(c, i, j, a * b / big_g)
        else:
            for x, (i, a) in enumerate(ci):
                for j, b in ci[x + 1:]:
                    _add(c, i, j, a * b / big_c)
        for i in set(gk) | set(ck):
            if i not in keep:
                heapq.heappush(heap, (len(g[i]) + len(c[i]), i))
    kept_internal = [n for n in set(g) | set(c) if n not in keep and (g[n] or c[n])]
    # nodes joined by less than r_short_ohm are one node (a pin names its group)
    parent: dict[str, str] = {}

    def find(n: str) -> str:
        while parent.get(n, n) != n:
            n = parent[n]
        return n

    for a in list(g):
        for b, gab in g[a].items():
            ra, rb = find(a), find(b)
            if ra != rb and 1.0 / gab < r_short_ohm:
                if ra in pins and rb in pins:
                    raise PexError(f"reduce: pins {ra} and {rb} are joined by {1 / gab:.3g} ohm")
                parent[rb if ra in pins else ra] = ra if ra in pins else rb
    name = {n: find(n) for n in set(g) | set(c) | keep}
    merged = sum(1 for n in keep if name[n] != n)
    gm, cm = defaultdict(dict), defaultdict(dict)
    for src, dst in ((g, gm), (c, cm)):
        for a in src:
            for b, v in src[a].items():
                if a < b:
                    _add(dst, name[a], name[b], v)
    res = sorted((a, b, 1.0 / v) for a in gm for b, v in gm[a].items() if a < b)
    caps = sorted((a, b, v) for a in cm for b, v in cm[a].items() if a < b and v > 0)
    keep = {name[n] for n in keep}
    out = [ln for ln in head]
    out.append(f"* reduced (kobias.signoff.pex_reduce): R {n_r} -> {len(res)}, C {n_c} -> {len(caps)}; "
               f"R-only and C-only nodes eliminated exactly, RC nodes with w tau < {wtau_max:g} at "
               f"{F_MAX / 1e9:g} GHz by TICER; every device terminal and pin kept, those joined by less "
               f"than {r_short_ohm:g} ohm merged ({merged})")
    floating = {n for a, b, _ in caps for n in (a, b)} - {n for a, b, _ in res for n in (a, b)} - \
        keep
    if floating:
        out.append(".option rshunt=1e12")
    out.append(".subckt " + " ".join(body[[s.split()[0].lower() for s in body].index(".subckt")].split()[1:]))
    for toks in devs:
        nodes = _device_nodes(toks)
        out.append(" ".join([toks[0]] + [name[n] for n in nodes] + toks[1 + len(nodes):]))
    out += [f"R{i} {a} {b} {r:.9g}" for i, (a, b, r) in enumerate(res)]
    out += [f"C{i} {a} {b} {v:.9g}" for i, (a, b, v) in enumerate(caps)]
    out.append(".ends " + body[-1].split()[1] if body[-1].lower().startswith(".ends ") else ".ends")
    after = {n for a, b, _ in res for n in (a, b)} | {n for a, b, _ in caps for n in (a, b)} | \
        keep
    return Reduction("\n".join(out) + "\n", (nodes0, len(after)), (n_r, len(res)), (n_c, len(caps)),
                     len(kept_internal), merged)
