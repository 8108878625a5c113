"""Per-unit base-feed resistance of an extracted driver netlist.

The bias cell drives the units' base line through its feed resistor RFB (rppd,
schematic bias_cell: T2's emitter e2 -> R3 -> e3, bled to vss by RB, and RFB from e3
to base). Read from the extracted netlist (pex/driver_nN.pex.spice, Magic R-C
extraction, flat):

  output node  RFB's terminal on the base network. RFB is found as the one rppd with
               one terminal on a resistor network that holds npn13G2 bases and is no
               pin (the base line), and the other on a net that is no pin, holds no
               npn13G2 base and is tied by another rppd (R3) to a net that holds an
               npn13G2 emitter and is no pin (e2): the feed node e3. R4 (base to
               rfin) ends on a pin; R3 has no base on either end, RB (e3 to vss) none
               and a pin; the ballasts RE (emit to vss) have no base on either end;
               R1/R2 reach no emitter net through an rppd; ROS and RHS (stab_cell)
               end on pins. Anything other than exactly one such rppd is an error
               (give the node with --out-node).
  unit bases   the base terminal of every npn13G2 on that same resistor network (the
               units' Q1: the bias cell's HBTs have their bases on va/vref, the
               dummies' are on vss).
  network      the extraction's plain R elements only (rppd devices are not in it),
               the connected component of the output node. Nodes are Magic's
               '<net>.<t|n|h><k>' names; pex_attach's 'h' nodes are the npn13G2
               terminals, joined to Magic's network by their own metal.

R(unit) is the two-point resistance from the output node to the unit's base node with
every other node floating: the Laplacian of the component with the output node
grounded, R = (L^-1)[k, k] (kobias.signoff.rpath.effective_r).

Order: the units are listed by the x of their base terminal, read from the
extraction header's 'npn13G2 at (x, y) um b: <node> ->' lines (pex_attach writes
one per attached terminal). Without a header line for every unit, they are listed by
device name (X<k> by k) and the report says so.

A unit base that is cut from the network is never skipped: an npn13G2 base node
that carries the base net's name ('<net>.' prefix, the output node's) but is not
connected to the output node through parasitic R raises, and so does a unit count
other than the expected one (n_units, --units).

balanced(rs) gives the worst |R - mean| / mean and whether it is within the limit,
kobias.limits.BASE_FEED_BALANCE_MAX (10 %), the one place it is typed: balanced(),
off_units(), report() and the extraction's verdict (kobias.signoff.pex) read it there,
and no argument or option moves it.

CLI: python -m kobias.signoff.base_feed PEX.spice [--units N] [--out-node NODE]
     python -m kobias.signoff.base_feed --build build/n8 --units 8
"""
from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..limits import BASE_FEED_BALANCE_MAX
from .rpath import RNet, effective_r
from .spice import Flat, SpiceError, flatten

# pex_attach's header line for an npn13G2 terminal it joined to its net
HEADER_MARK = re.compile(r"^\*\s+npn13G2 at \(\s*([-+\d.eE]+),\s*([-+\d.eE]+)\) um ([cbe]): (\S+) ->", re.M)


class BaseFeedError(RuntimeError):
    """The base network cannot be read as asked: never a result."""


def net_of(node: str) -> str:
    """Magic's net name of a node: 'w_7949_512.h3' -> 'w_7949_512' ('#' dropped)."""
    return node.split(".", 1)[0].rstrip("#")


@dataclass
class UnitFeed:
    device: str  # the npn13G2's name in the extracted netlist
    node: str  # its base node
    x_um: float | None  # x of its base terminal (header), None when unknown
    r_ohm: float  # two-point resistance from the output node


@dataclass
class BaseFeed:
    out_node: str  # RFB's terminal on the base network
    rfb: str  # RFB's name in the extracted netlist ('' when out_node was given)
    units: list[UnitFeed]
    order: str  # 'x' (base terminal x, header) or 'name' (device name)
    n_nodes: int  # nodes of the output node's resistor component
    n_res: int  # parasitic resistors in it
    notes: list[str] = field(default_factory=list)

    @property
    def rs(self) -> list[float]:
        return [u.r_ohm for u in self.units]


def balanced(rs: list[float]) -> tuple[float, bool]:
    """(worst |R - mean| / mean, worst <= BASE_FEED_BALANCE_MAX). A non-finite R (a
    unit not fed) or an empty list is never balanced."""
    rs = [float(r) for r in rs]
    if not rs or not all(math.isfinite(r) for r in rs):
        return math.inf, False
    mean = sum(rs) / len(rs)
    if mean <= 0:
        # all zero: every unit on the output node itself, equal by construction
        return (0.0, True) if all(r == 0 for r in rs) else (math.inf, False)
    worst = max(abs(r - mean) / mean for r in rs)
    return worst, worst <= BASE_FEED_BALANCE_MAX


def off_units(bf: BaseFeed) -> list[tuple[int, UnitFeed, float]]:
    """(unit number in the report's order from 1, unit, (R - mean) / mean) of every unit
    past BASE_FEED_BALANCE_MAX on either side: what makes balanced() false, by unit."""
    worst, ok = balanced(bf.rs)
    if ok:
        return []
    mean = sum(bf.rs) / len(bf.rs)
    if not (math.isfinite(mean) and mean > 0):
        return [(k, u, math.inf) for k, u in enumerate(bf.units, 1)]
    return [(k, u, (u.r_ohm - mean) / mean) for k, u in enumerate(bf.units, 1)
            if not abs(u.r_ohm - mean) / mean <= BASE_FEED_BALANCE_MAX]


class _Union:
    def __init__(self) -> None:
        self.parent: dict[str, str] = {}

    def find(self, a: str) -> str:
        p = self.parent
        p.setdefault(a, a)
        while p[a] != a:
            p[a] = p[p[a]]
            a = p[a]
        return a

    def join(self, a: str, b: str) -> None:
        ra, rb = self.find(a), self.find(b)
        if ra != rb:
            self.parent[rb] = ra


def _positions(text: str) -> dict[str, float]:
    """base node -> x (um) from the extraction header's npn13G2 terminal lines."""
    return {m.group(4): float(m.group(1)) for m in HEADER_MARK.finditer(text) if m.group(3) == "b"}


def _natural(name: str) -> tuple:
    return tuple(int(t) if t.isdigit() else t for t in re.split(r"(\d+)", name))


def _unit_like(flat: Flat, uf: _Union) -> list[tuple[str, str]]:
    """(name, base node) of every npn13G2 that looks like a unit: its base on no pin,
    its emitter on a net (no pin) that an rppd ties to a pin (the ballast to vss).
    The bias cell's T2 (emitter to R3, to e3), T1 (emitter to T3) and T3 (emitter on
    vss), and the dummies (base on vss) do not."""
    pins = set(flat.pins)
    pin_roots = {uf.find(p) for p in pins}

    def is_pin(node: str) -> bool:
        return net_of(node) in pins or uf.find(node) in pin_roots

    ballasted = set()
    for d in flat.devices:
        if d.kind == "rppd":
            for near, far in ((d.nets["a"], d.nets["b"]), (d.nets["b"], d.nets["a"])):
                if is_pin(far) and not is_pin(near):
                    ballasted.add(uf.find(near))
    return [(d.name, d.nets["b"]) for d in flat.devices if d.kind == "npn13G2" and not is_pin(d.nets["b"])
            and not is_pin(d.nets["e"]) and uf.find(d.nets["e"]) in ballasted]


def find_output(flat: Flat, uf: _Union | None = None) -> tuple[str, str]:
    """(RFB's name, its terminal on the base network): see the module doc."""
    if uf is None:
        uf = _Union()
        for a, b, _ in flat.res:
            uf.join(a, b)
    pins = set(flat.pins)
    pin_roots = {uf.find(p) for p in pins}

    def is_pin(node: str) -> bool:
        return net_of(node) in pins or uf.find(node) in pin_roots

    bases: set[str] = set()
    emitters: set[str] = set()
    for d in flat.devices:
        if d.kind == "npn13G2":
            bases.add(uf.find(d.nets["b"]))
            emitters.add(uf.find(d.nets["e"]))
    rppd = [d for d in flat.devices if d.kind == "rppd"]

    def ends(d):
        return ((d.nets["a"], d.nets["b"]), (d.nets["b"], d.nets["a"]))

    # the feed node e3: no pin, no base, an rppd (R3) from it to an emitter net (e2)
    feed_nodes = {uf.find(near) for d in rppd for near, far in ends(d)
                  if uf.find(far) in emitters and not is_pin(far)
                  and not is_pin(near) and uf.find(near) not in bases}
    found = []
    for d in rppd:
        for near, far in ends(d):
            if (uf.find(near) in bases and not is_pin(near)
                    and uf.find(far) in feed_nodes and uf.find(far) not in emitters):
                found.append((d.name, near))
    if len(found) != 1:
        raise BaseFeedError(f"{len(found)} rppd between a base network (npn13G2 bases, no pin) and a feed "
                            f"node (no pin, no base, an rppd from an emitter net): {found}; expected one "
                            "(RFB); give the output node")
    return found[0]


def base_feed(pex: str | Path, top: str | None = None, n_units: int | None = None,
              out_node: str | None = None) -> BaseFeed:
    """The per-unit base-feed resistances of an extracted netlist (file path or text)."""
    text = Path(pex).read_text() if isinstance(pex, Path) or "\n" not in str(pex) else str(pex)
    try:
        flat = flatten(text, top)
    except SpiceError as exc:
        raise BaseFeedError(f"cannot read the extracted netlist: {exc}") from None
    if not flat.res:
        raise BaseFeedError("the netlist has no parasitic resistors: not an R extraction")
    uf = _Union()
    for a, b, _ in flat.res:
        uf.join(a, b)
    on_r = set(uf.parent)  # nodes on parasitic R (find() below adds device-only nodes)
    rfb = ""
    if out_node is None:
        rfb, out_node = find_output(flat, uf)
    elif out_node not in on_r:
        raise BaseFeedError(f"output node {out_node} is on no parasitic resistor")
    root = uf.find(out_node)
    comp = sorted(n for n in on_r if uf.find(n) == root)
    index = {n: i for i, n in enumerate(comp)}
    elements = [(index[a], index[b], r) for a, b, r in flat.res if uf.find(a) == root]
    if any(r <= 0 for _, _, r in elements):
        raise BaseFeedError("non-positive parasitic resistance on the base network")

    base_net = net_of(out_node)
    units, cut = [], []
    for d in flat.devices:
        if d.kind != "npn13G2":
            continue
        b = d.nets["b"]
        if b in index:
            units.append((d.name, b))
        elif net_of(b) == base_net:
            cut.append(f"{d.name} (base {b})")
    # an HBT that looks like a unit (base on no pin, its emitter on a net that an
    # rppd ties to a pin: the ballast to vss) must be on the network: a unit whose
    # base node was renamed or cut off is refused, not dropped from the list
    fed = {name for name, _ in units}
    cut += [f"{name} (base {b})" for name, b in _unit_like(flat, uf) if name not in fed and b not in index
            and net_of(b) != base_net]
    if cut:
        raise BaseFeedError(f"unit base(s) cut from the base network of {out_node}: {', '.join(cut)} "
                            "carry the base net's name but no parasitic R joins them to the output node")
    if not units:
        raise BaseFeedError(f"no npn13G2 base on the resistor network of {out_node}")
    if n_units is not None and len(units) != n_units:
        raise BaseFeedError(f"{len(units)} npn13G2 bases on the base network of {out_node} "
                            f"({', '.join(n for n, _ in units)}), expected {n_units} units")

    net = RNet([index[out_node]] + [index[b] for _, b in units], len(comp), elements)
    rs = effective_r(net)[1:]
    xs = _positions(text)
    order = "x" if all(b in xs for _, b in units) else "name"
    feeds = [UnitFeed(name, b, xs.get(b), r) for (name, b), r in zip(units, rs)]
    feeds.sort(key=(lambda u: (u.x_um, _natural(u.device))) if order == "x" else (lambda u: _natural(u.device)))
    notes = []
    if order == "name":
        notes.append("no header position for every unit base: units listed by device name")
    bad = [u.device for u in feeds if not math.isfinite(u.r_ohm)]
    if bad:  # cannot happen for nodes of the component; kept as a guard
        raise BaseFeedError(f"unit bases {bad} not connected to {out_node}")
    return BaseFeed(out_node, rfb, feeds, order, len(comp), len(elements), notes)


def report(bf: BaseFeed) -> str:
    worst, ok = balanced(bf.rs)
    mean = sum(bf.rs) / len(bf.rs)
    lines = [f"base feed from {bf.out_node}" + (f" (RFB = {bf.rfb})" if bf.rfb else "")
             + f": {bf.n_res} parasitic R, {bf.n_nodes} nodes; units by "
             + ("x of the base terminal" if bf.order == "x" else "device name"),
             f"{'unit':>4} {'device':>8} {'base node':>20} {'x um':>9} {'R ohm':>9} {'dev %':>7}"]
    for k, u in enumerate(bf.units, 1):
        x = f"{u.x_um:9.2f}" if u.x_um is not None else f"{'-':>9}"
        dev = (u.r_ohm - mean) / mean if mean > 0 else 0.0  # mean 0: every unit on the output node
        lines.append(f"{k:>4} {u.device:>8} {u.node:>20} {x} {u.r_ohm:9.3f} {100 * dev:+7.2f}")
    off = ", ".join(f"unit {k} ({u.device}) {100 * d:+.2f} %" for k, u, d in off_units(bf))
    lines.append(f"mean {mean:.3f} ohm, worst |R - mean|/mean {100 * worst:.2f} % "
                 f"(limit {100 * BASE_FEED_BALANCE_MAX:g} %): "
                 + ("BALANCED" if ok else f"NOT BALANCED: {off}"))
    lines += [f"note: {n}" for n in bf.notes]
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m kobias.signoff.base_feed", description=__doc__.split("\n")[0])
    ap.add_argument("pex", nargs="?", help="extracted netlist (default BUILD/pex/driver_nN.pex.spice)")
    ap.add_argument("--build", help="build folder (build/nN)")
    ap.add_argument("--units", type=int, help="expected number of units")
    ap.add_argument("--out-node", help="the bias cell's output node (default: RFB's terminal, found)")
    a = ap.parse_args(argv)
    if a.pex:
        pex = Path(a.pex)
    elif a.build and a.units:
        pex = Path(a.build) / "pex" / f"driver_n{a.units}.pex.spice"
    else:
        ap.error("give the netlist, or --build and --units")
    try:
        bf = base_feed(pex, n_units=a.units, out_node=a.out_node)
    except (BaseFeedError, OSError) as exc:
        print(f"base_feed: {exc}", file=sys.stderr)
        return 1
    print(report(bf))
    return 0 if balanced(bf.rs)[1] else 1


if __name__ == "__main__":
    sys.exit(main())
