"""The extraction check: an extracted netlist against the schematic (check_extracted).

It compares what the KLayout LVS compares, on the netlist the benches simulate:
device counts per kind, every device's size (check_sizes: rppd w and l, cap_cmim w
and l, MOS w, l and ng with Magic's one-device-per-finger merged, npn13G2 Nx and
le), every device on the nets the schematic puts it on (check_connectivity: a
graph match of the two netlists, so an HBT emitter on a wrong but live net is
named, not only one on a floating net), and (check_r_networks) that the parasitic resistor
networks are in series with devices: a network whose device terminals and pins all
sit on one node carries no current and is a fault. check_network_nodes holds
Magic's networks (.res.ext) against the layout: a network is the net's wiring.
"""
from __future__ import annotations

from collections import Counter
from pathlib import Path

from .spice import Dev, Flat, SpiceError, flatten, number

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
# on which end is 'a'), and so are a MOS's drain and source; MIM plates keep theirs
_SYMMETRIC = {("rppd", "a"): "ab", ("rppd", "b"): "ab", ("sg13_hv_nmos", "d"): "ds",
              ("sg13_hv_nmos", "s"): "ds"}


def _term(d: Dev, t: str) -> str:
    return f"{d.kind}.{_SYMMETRIC.get((d.kind, t), t)}"


def _around(net: str, devs: list[Dev], pins: set[str]) -> tuple:
    """What a net connects to: its pin name if it is a pin, else the multiset of
    (kind, terminal) of the device terminals on it."""
    if net.lower() in pins:
        return ("pin", net.lower())
    return tuple(sorted(_term(d, t) for d in devs for t, n in d.nets.items() if n == net))


def _refine(devs: list[Dev], pins: set[str], intern: dict, sizes: bool):
    """Device labels of successive rounds of colour refinement on the device-net
    graph (what an LVS does before it pairs devices), one list per round, with the
    number of device and net classes: round 0 a device's kind (and an HBT's Nx; with
    `sizes`, every size check_sizes compares), a net is its pin name or 'a net';
    each round a device's label takes the labels of the nets on its terminals, a
    net's the labels of the device terminals on it. Round k's label of a device
    holds everything within k device hops of it: a device's terminal on another net
    than the schematic's changes its label from round 2 on, whichever net it sits
    on (pin, floating or live). Labels are interned in `intern`, shared by both
    netlists, so equal labels are equal structures."""
    def iid(key: tuple) -> int:
        return intern.setdefault(key, len(intern))

    def own(d: Dev) -> tuple:
        if sizes:
            return ("dev", d.kind, _size_of(d))
        nx = d.params.get("nx") if d.kind == "npn13G2" else None
        return ("dev", d.kind, nx and int(number(nx)))

    nets = sorted({n for d in devs for n in d.nets.values()})
    on_net: dict[str, list[tuple[int, str]]] = {n: [] for n in nets}
    for i, d in enumerate(devs):
        for t, n in d.nets.items():
            on_net[n].append((i, _term(d, t)))
    dev_lab = [iid(own(d)) for d in devs]
    net_lab = {n: iid(("pin", n.lower()) if n.lower() in pins else ("net",)) for n in nets}
    while True:
        yield dev_lab, (len(set(dev_lab)), len(set(net_lab.values())))
        dev_lab, net_lab = (
            [iid((dev_lab[i], tuple(sorted((_term(d, t), net_lab[n]) for t, n in d.nets.items()))))
             for i, d in enumerate(devs)],
            {n: iid((net_lab[n], tuple(sorted((dev_lab[i], term) for i, term in on_net[n])))) for n in nets})


def check_connectivity(e_devs: list[Dev], r_devs: list[Dev], e_pins: tuple[str, ...],
                       r_pins: tuple[str, ...], sizes: bool = True) -> list[str]:
    """Every device on the nets the schematic puts it on, as a graph match: the two
    netlists (R-joined nets merged, MOS fingers merged: _norm) are refined side by
    side, round by round (_refine), until neither splits a class any more; at the
    first round whose device labels differ, every device whose label the other
    netlist lacks (or has fewer of) is named, the HBTs with what their c, b and e
    nets connect to. A device whose terminal moved to another live net is named
    there, with the devices of the two nets it changed. With `sizes` a device's
    sizes are part of it (two devices of one kind that trade places are found);
    check_extracted leaves them out when check_sizes has failed already, so that a
    wrong size is reported once, as a size."""
    intern: dict = {}
    pe, pr = {p.lower() for p in e_pins}, {p.lower() for p in r_pins}
    ext, ref = _refine(e_devs, pe, intern, sizes), _refine(r_devs, pr, intern, sizes)
    before = None
    # each round refines the last (a label holds the one before): the partition of
    # n devices and m nets stops splitting within n + m rounds on either side
    size = max(len(devs) + len({n for d in devs for n in d.nets.values()}) for devs in (e_devs, r_devs))
    for _ in range(size + 2):
        (le, ke), (lr, kr) = next(ext), next(ref)
        ce, cr = Counter(le), Counter(lr)
        if ce == cr:
            if (ke, kr) == before:
                return []
            before = (ke, kr)
            continue
        out: list[tuple[bool, str]] = []
        for devs, labels, extra, pins, side, other in (
                (r_devs, lr, cr - ce, pr, "schematic", "extracted"),
                (e_devs, le, ce - cr, pe, "extracted", "schematic")):
            for lab, n in sorted(extra.items()):
                like = sorted((d for d, x in zip(devs, labels) if x == lab), key=lambda d: d.name)
                names = ", ".join(x.name for x in like[:8]) + (", ..." if len(like) > 8 else "")
                # devices of one label are alike: when only some lack a counterpart, which cannot be told
                who = names if n == len(like) else f"{n} of {names}"
                d = like[0]
                if d.kind == "npn13G2":
                    nx = d.params.get("nx")
                    where = ", ".join(f"{t}: {_short(_around(d.nets[t], devs, pins))}" for t in ("c", "b", "e"))
                    what = f"{side} HBT {who} (Nx={int(number(nx)) if nx else None}; {where})"
                else:
                    what = f"{side} {d.kind} {who}"
                out.append((d.kind != "npn13G2", f"{what} has no {other} counterpart on the same nets"))
        return [msg for _, msg in sorted(out, key=lambda x: x[0])]  # the HBTs first, stable otherwise
    raise RuntimeError("colour refinement did not settle")  # cannot happen: classes only split


# The sizes the kit's KLayout LVS compares (exactly) per kind; MOS w is the total over
# the fingers (_norm merges Magic's one device per finger) and ng their count.
SIZES: dict[str, tuple[str, ...]] = {"rppd": ("w", "l"), "cap_cmim": ("w", "l"),
                                     "sg13_hv_nmos": ("w", "l", "ng"), "npn13G2": ("nx", "le")}
_COUNTS = {"ng", "nx"}  # integers; every other size is a length, compared in nm


def _size_of(d: Dev) -> tuple[tuple[str, ...], int]:
    """(the device's sizes as 'w=6u' ... strings, its multiplier m). A length is
    rounded to 1 nm (the kit draws on a 5 nm grid: float noise of a unit conversion
    must not count, a grid step must); a missing or unreadable value reads '?'."""
    p = d.params
    if d.kind == "sg13_hv_nmos":  # merged by _norm: w_tot (m), ng_tot, l (text)
        p = {"w": p.get("w_tot"), "l": p.get("l"), "ng": p.get("ng_tot")}
    out = []
    for name in SIZES[d.kind]:
        v = p.get(name)
        try:
            x = number(v) if isinstance(v, str) else float(v)
            # 3 decimals of um: every nm stays apart, however long the device
            text = f"{round(x)}" if name in _COUNTS else f"{round(x * 1e9) / 1000:.3f}".rstrip("0").rstrip(".") + "u"
        except (SpiceError, TypeError, ValueError):
            text = "?"
        out.append(f"{'Nx' if name == 'nx' else name}={text}")
    m = 1
    if d.kind != "sg13_hv_nmos":  # MOS m is in w_tot and ng_tot already
        try:
            m = int(round(number(p.get("m", "1"))))
        except SpiceError:
            m = 1
    return tuple(out), m


def check_sizes(e_devs: list[Dev], r_devs: list[Dev]) -> list[str]:
    """Every device size of the extracted netlist against the schematic's, as LVS
    compares them (SIZES): per kind, the two multisets of sizes must be equal. Each
    size whose count differs is named with its count and devices on both sides.
    Both lists come from _norm (MOS fingers merged)."""
    problems = []
    for kind in SIZES:
        count = (Counter(), Counter())  # schematic, extracted
        names: tuple[dict, dict] = ({}, {})
        for side, devs in enumerate((r_devs, e_devs)):
            for d in devs:
                if d.kind == kind:
                    key, m = _size_of(d)
                    count[side][key] += m
                    names[side].setdefault(key, []).append(d.name)
        if count[0] == count[1]:
            continue

        def who(side: int, key: tuple) -> str:
            n = names[side].get(key, [])
            return f" ({', '.join(n[:3])}{', ...' if len(n) > 3 else ''})" if n else ""

        diff = [f"{' '.join(k)}: {count[0][k]} in the schematic{who(0, k)}, {count[1][k]} extracted{who(1, k)}"
                for k in sorted(set(count[0]) | set(count[1])) if count[0][k] != count[1][k]]
        problems.append(f"{kind} size differs from the schematic ({', '.join(SIZES[kind])} as LVS compares "
                        f"them): " + "; ".join(diff))
    return problems


def check_extracted(pex_spice: str | Path, reference_cdl: str | Path, top: str | None = None) -> list[str]:
    """Problems of an extracted netlist against the schematic; [] = pass.

    - device count per kind equal (MOS fingers in parallel count as one device);
    - every device's size as LVS compares it (check_sizes), named where it differs;
    - every extracted npn13G2 has Nx; no device terminal (an npn13G2 emitter
      above all: the known Magic failure) sits alone on a net that is no pin;
    - every device on the schematic's nets (check_connectivity, a graph match with
      the HBTs' Nx, and every size when check_sizes passed), so a terminal on
      another live net, a wrong Nx or two devices trading places are named;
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

    sizes = check_sizes(e_devs, r_devs)
    problems += sizes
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
    problems += check_connectivity(e_devs, r_devs, pins_e, tuple(ref.pins), sizes=not sizes)
    return problems


def _short(sig: tuple) -> str:
    if sig and sig[0] == "pin":
        return f"pin {sig[1]}"
    c = Counter(sig)
    return ", ".join(f"{k}x{v}" for k, v in sorted(c.items())) or "nothing"


# Drawn layers a node of a net's wiring can lie on: the metals and vias (rpath.STACK),
# Cont, GatPoly, Activ, the npn13G2's base and emitter layers (DIFFMASK 1/20,
# NSDBLOCK 7/21, EmWind 33/0; Magic's npn grows NSDBLOCK by 40 nm) and the MIM plates
# (MIM 36/0, Vmim 129/0).
WIRING = [(8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0),
          (133, 0), (134, 0), (6, 0), (5, 0), (1, 0), (1, 20), (7, 21), (33, 0), (36, 0), (129, 0)]
NODE_REACH_NM = 50  # a node counts as on the wiring within this distance (npn: +40 nm)


def check_network_nodes(res_ext: str | Path, gds: str | Path, top: str | None = None) -> list[str]:
    """Every node of Magic's resistor networks (the rnode lines of a .res.ext as extresist
    wrote it) must lie on the drawn wiring (WIRING, within NODE_REACH_NM). A network
    whose nodes lie elsewhere was built on the well or substrate plane, which the
    layout only has as the space between the shapes (Magic's pwell and substrate:
    'resist (pwell,digisub)/well', 3 kohm/sq): measured on driver_n8 before the fix,
    28 of the clamp net va's 54 nodes and 51 of vss's 18912 lay there, on empty
    substrate (with the npn13G2 placed right but vss's pwell sheet kept: 58 of vss's).
    It can miss a well network whose nodes all happen to lie on or near diffusion
    (hbt_cell's pwell sheet under GND did, test_pex): it refuses such networks without
    proving their absence. What keeps them out is pex.tcl's 'extresist skip' of the
    well types and pex_ext.place_npn.
    `gds` is the flat copy Magic read (pex_flat)."""
    import re

    import klayout.db as kdb

    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top) if top else ly.top_cell()
    dbu = ly.dbu
    wiring = kdb.Region()
    for ld in WIRING:
        li = ly.find_layer(*ld)
        if li is not None:
            wiring += kdb.Region(cell.begin_shapes_rec(li))
    wiring.merge()
    um = None
    nodes: dict[str, list[tuple[str, int, int]]] = {}
    for ln in Path(res_ext).read_text().splitlines():
        toks = re.findall(r'"[^"]*"|\S+', ln)
        if toks and toks[0] == "scale":
            um = float(toks[3]) / 100.0  # lscale: centimicrons per Magic unit
        elif len(toks) >= 6 and toks[0] == "rnode":
            if um is None:
                return [f"{Path(res_ext).name}: rnode before the scale line"]
            name = toks[1].strip('"')
            nodes.setdefault(name.split(".", 1)[0].rstrip("#"), []).append(
                (name, round(int(toks[4]) * um / dbu), round(int(toks[5]) * um / dbu)))
    reach = round(NODE_REACH_NM * 1e-3 / dbu)
    problems = []
    for net, pts in sorted(nodes.items()):
        probes = kdb.Region()
        probes.merged_semantics = False  # one box per node, overlapping or not
        for _, x, y in pts:
            probes.insert(kdb.Box(x - reach, y - reach, x + reach, y + reach))
        off = probes.not_interacting(wiring)
        if off.is_empty():
            continue
        where = sorted({(round(b.center().x * dbu, 2), round(b.center().y * dbu, 2))
                        for b in (p.bbox() for p in off.each())})
        problems.append(f"resistor network of {net}: {off.count()} of its {len(pts)} Magic nodes lie on no drawn "
                        f"wiring (metal, via, contact, poly, diffusion), e.g. at {where[:3]} um: a network on the "
                        "well or substrate plane, not the net's wiring")
    return problems
