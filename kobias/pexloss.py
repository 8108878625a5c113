"""Where the extracted gain goes: the 900 MHz gain recovered by removing each group of
parasitics from the extracted netlist of driver_nN.

The gain is the project's: the transducer gain at f0 of the .sp S-parameters with the
ideal match designed for that netlist (kobias.figures.measure_view: benches.sparams,
benches.design_match on the output's DC current from benches.dc_supplies). Here .sp
runs on a narrow grid (850, 900, 950 MHz; f0 on a grid point) and .op once per
netlist whose DC can change (not for capacitor-only changes, which leave DC alone).

Variants, each measured the same way:
  schematic         the schematic netlist (the reference the loss is counted from)
  extracted         the extracted netlist as is
  R: <net>          that net's parasitic resistors shorted (set to SHORT_OHM)
  C: <net>          every parasitic capacitor with a terminal on that net removed
                    (its capacitors to ground and its coupling to other nets: a
                    coupling capacitor is in both nets' groups, so the C rows overlap)
  R: all, C: all    every parasitic R shorted / every parasitic C removed
  R+C: all          both, and rppd's postsim=1 taken off: with no parasitic R left
                    the rppd model must carry its own head contact resistance again
                    (kobias.signoff.pex_netlist.RPPD_POSTSIM): this is the schematic's
                    devices with the extraction's device geometry (MOS fingers with
                    their drawn ad/as/pd/ps)
Per-net R groups keep postsim=1 on the rppd (the head's contact share of the rppd
model stays out, as in the extracted netlist); 'R: all' with and without it shows how
much that bookkeeping weighs.

Nets. The extraction's nodes are Magic's ('<net>.<t|n|h><k>', pins by name); a net
is a connected component of the parasitic resistors (kobias.signoff.pex_check,
_merge_nets). Each net is named by the schematic net it stands for: nets and devices
of both netlists are coloured together by repeated refinement (a net by the devices
and terminals on it, a device by its kind, sizes and the colours of its nets; MOS
fingers in parallel merged first, as the extraction check does), and an extracted net
takes the name of the schematic net of its colour. Nets that the schematic has once
per unit (unit_cell's emit and col, dummy_cell's dcol and demit) share a colour: they
are told apart by the x of their npn13G2 terminals (the extraction header's
'npn13G2 at (x, y) um' lines), numbered from the left, and also grouped together
('all 8'). Capacitor-only nodes (no resistor, no device) float: their capacitors are
one group of their own.

CLI: python -m kobias.pexloss --units 8 --build build/n8 [--corner typ] [--jobs 3]
     [--work DIR] [--no-members] [--out FILE.md]
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import sys
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path


from . import benches as b
from .signoff.pex_check import _merge_nets, _norm, _size_of
from .signoff.spice import Flat, flatten, is_number, number, parse

SHORT_OHM = 1e-3  # a shorted parasitic resistor
# .sp grid: f0 on a grid point, two neighbours (benches.sparams needs a grid)
FSTART, FSTOP, NPTS = 850e6, 950e6, 3
HEADER_MARK = re.compile(r"^\*\s+npn13G2 at \(\s*([-+\d.eE]+),\s*([-+\d.eE]+)\) um ([cbe]): (\S+) ->", re.M)
_SYM = {("rppd", "a"): "ab", ("rppd", "b"): "ab", ("sg13_hv_nmos", "d"): "ds", ("sg13_hv_nmos", "s"): "ds"}


class PexLossError(RuntimeError):
    pass


# ------------------------------------------------------------------ the netlist
@dataclass
class Element:
    line: int  # index into Extraction.lines
    kind: str  # 'R' or 'C'
    name: str
    a: str
    b: str
    value: float


@dataclass
class Net:
    key: str  # representative node (a pin's name when the net holds a pin)
    label: str  # schematic name, e.g. 'base', 'bias_cell/e2', 'unit_cell/emit #3'
    cls: str  # the label without the member number (shared by one net per unit)
    x_um: float | None  # leftmost npn13G2 terminal on it (header), None when none
    res: list[int] = field(default_factory=list)  # Element indices
    caps: list[int] = field(default_factory=list)  # Element indices with a terminal here


@dataclass
class Extraction:
    path: Path
    top: str
    lines: list[str]
    elements: list[Element]
    nets: dict[str, Net]
    floating_caps: list[int]  # capacitors on capacitor-only nodes
    n_nodes: int

    def variant(self, short: set[int] = frozenset(), drop: set[int] = frozenset(),
                no_postsim: bool = False) -> str:
        """The netlist text with elements `short` (R) set to SHORT_OHM and `drop` (C)
        removed; no_postsim takes rppd's postsim=1 off."""
        out = list(self.lines)
        for i in short:
            e = self.elements[i]
            out[e.line] = f"{e.name} {e.a} {e.b} {SHORT_OHM:g}"
        for i in drop:
            e = self.elements[i]
            out[e.line] = "* removed: " + out[e.line]
        if no_postsim:
            out = [re.sub(r"\s+postsim=1\b", "", ln) if re.match(r"(?i)^x\S*\s.*\srppd\s", ln) else ln
                   for ln in out]
        return "\n".join(out) + "\n"


def _elements(lines: list[str], top: str) -> list[Element]:
    """The parasitic R and C lines of the top subckt (one line each: ext2spice and
    pex_netlist write no continuations for them)."""
    out = []
    inside = False
    for i, ln in enumerate(lines):
        s = ln.strip()
        low = s.lower()
        if low.startswith(".subckt"):
            inside = s.split()[1].lower() == top.lower()
            continue
        if low.startswith(".ends"):
            inside = False
            continue
        if not inside or not s or s[0] not in "RrCc":
            continue
        toks = s.split()
        if len(toks) != 4 or not is_number(toks[3]):
            raise PexLossError(f"line {i + 1}: not a plain parasitic element: {s}")
        if i + 1 < len(lines) and lines[i + 1].lstrip().startswith("+"):
            raise PexLossError(f"line {i + 1}: a parasitic element with a continuation line")
        out.append(Element(i, toks[0][0].upper(), toks[0], toks[1], toks[2], number(toks[3])))
    return out


def _size_key(d) -> tuple[str, ...]:
    """A device's sizes as LVS compares them (pex_check._size_of), npn13G2 by Nx alone:
    the schematic's simulation netlist (xschem) gives it Nx only, le from the model."""
    sizes = _size_of(d)[0]
    if d.kind == "npn13G2":
        sizes = tuple(x for x in sizes if x.startswith("Nx="))
    return sizes


def _colours(flats: list[Flat], rounds: int = 12) -> list[dict[str, int]]:
    """Net colours of several netlists, refined together (one table): equal colours
    are nets that stand in the same place of the circuit."""
    table: dict = {}

    def cid(sig) -> int:
        return table.setdefault(sig, len(table))

    graphs = []
    for flat in flats:
        devs = _norm(flat)  # R-joined nodes merged (pin names kept), MOS fingers merged
        pins = {p.lower() for p in flat.pins}
        nets = sorted({n for d in devs for n in d.nets.values()})
        ncol = {n: cid(("pin", n.lower()) if n.lower() in pins else ("net",)) for n in nets}
        dbase = [cid((d.kind, _size_key(d))) for d in devs]
        graphs.append((devs, ncol, dbase))
    for _ in range(rounds):
        for devs, ncol, dbase in graphs:
            dcol = [cid((dbase[k], tuple(sorted((_SYM.get((d.kind, t), t), ncol[n]) for t, n in d.nets.items()))))
                    for k, d in enumerate(devs)]
            around: dict[str, list] = defaultdict(list)
            for k, d in enumerate(devs):
                for t, n in d.nets.items():
                    around[n].append((_SYM.get((d.kind, t), t), dcol[k]))
            new = {n: cid((c, tuple(sorted(around[n])))) for n, c in ncol.items()}
            ncol.clear()
            ncol.update(new)
    return [g[1] for g in graphs]


def _cells_of(text: str, top: str) -> dict[str, str]:
    """Instance path prefix ('XU3/') -> its cell name, from a hierarchical netlist."""
    subckts, _ = parse(text)
    out: dict[str, str] = {}

    def walk(key: str, prefix: str, depth: int) -> None:
        if depth > 20 or key not in subckts:
            return
        for toks in subckts[key][1]:
            if toks[0][0].upper() == "X":
                model = [t for t in toks[1:] if "=" not in t][-1]
                if model.lower() in subckts:
                    out[f"{prefix}{toks[0]}/"] = model
                    walk(model.lower(), f"{prefix}{toks[0]}/", depth + 1)

    walk(top.lower(), "", 0)
    return out


def _schematic_names(ref_text: str, ref: Flat) -> dict[str, str]:
    """Flat schematic net -> 'cell/net' (or the top net's name)."""
    cells = _cells_of(ref_text, ref.top)
    out = {}
    for n in {n for d in _norm(ref) for n in d.nets.values()}:
        if "/" in n:
            prefix, leaf = n.rsplit("/", 1)
            out[n] = f"{cells.get(prefix + '/', prefix)}/{leaf}"
        else:
            out[n] = n
    return out


def load(pex: Path, schematic: Path, top: str) -> Extraction:
    """Read the extracted netlist, its parasitic elements and its nets, named from the
    schematic (see the module doc)."""
    pex, schematic = Path(pex), Path(schematic)
    text = pex.read_text()
    ref_text = schematic.read_text()
    ext = flatten(text, top)
    ref = flatten(ref_text, top)
    lines = text.splitlines()
    elements = _elements(lines, top)
    nr = sum(e.kind == "R" for e in elements)
    if nr != len(ext.res) or len(elements) - nr != len(ext.caps):
        raise PexLossError(f"{pex}: {nr} R and {len(elements) - nr} C lines read, the SPICE reader has "
                           f"{len(ext.res)} and {len(ext.caps)}")
    if not ext.res or not ext.caps:
        raise PexLossError(f"{pex}: {len(ext.res)} parasitic R and {len(ext.caps)} C: not an R-C extraction")
    rep = _merge_nets(ext)  # node -> representative (pins kept)
    col_e, col_r = _colours([ext, ref])
    names = _schematic_names(ref_text, ref)
    by_col: dict[int, list[str]] = defaultdict(list)
    for n, c in col_r.items():
        by_col[c].append(names.get(n, n))
    xs: dict[str, float] = {}
    for m in HEADER_MARK.finditer(text):
        k = rep.get(m.group(4), m.group(4))
        xs[k] = min(xs.get(k, math.inf), float(m.group(1)))
    dev_nodes = {n for d in ext.devices for n in d.nets.values()}

    nets: dict[str, Net] = {}
    members: dict[str, list[str]] = defaultdict(list)
    for key in sorted({rep.get(n, n) for n in dev_nodes} | set(rep.values())):
        c = col_e.get(key)
        cands = sorted(set(by_col.get(c, []))) if c is not None else []
        # no schematic net of its colour: Magic's name; several names: all of them
        cls = " | ".join(cands) if cands else f"? {key}"
        nets[key] = Net(key, cls, cls, xs.get(key))
        members[cls].append(key)
    for cls, keys in members.items():
        want = sum(1 for n in col_r if names.get(n, n) == cls)
        if len(keys) > 1:
            keys.sort(key=lambda k: (nets[k].x_um if nets[k].x_um is not None else math.inf, k))
            for i, k in enumerate(keys, 1):
                nets[k].label = f"{cls} #{i}"
            if want and want != len(keys):
                raise PexLossError(f"{len(keys)} extracted nets stand for {cls}, the schematic has {want}")
    floating = []
    for i, e in enumerate(elements):
        if e.kind == "R":
            nets[rep[e.a]].res.append(i)
            continue
        on = {rep.get(n, n) for n in (e.a, e.b)} & set(nets)
        if not on:
            floating.append(i)
        for k in on:
            nets[k].caps.append(i)
    return Extraction(pex, top, lines, elements, nets, floating, len(rep))


# ------------------------------------------------------------------ the groups
@dataclass
class Group:
    name: str
    what: str  # 'ref', 'R', 'C', 'RC'
    short: frozenset = frozenset()
    drop: frozenset = frozenset()
    no_postsim: bool = False
    n_r: int = 0
    n_c: int = 0
    c_ff: float = 0.0  # total capacitance removed, fF
    r_ohm: float = 0.0  # total series R (sum) shorted, for scale only


def groups(ex: Extraction, members: bool = True) -> list[Group]:
    """The variants to measure: per net, per class of per-unit nets, all of a kind."""
    out: list[Group] = []

    def add(name: str, what: str, idx: set[int], **kw) -> None:
        if not idx:
            return
        es = [ex.elements[i] for i in idx]
        g = Group(name, what, **kw)
        g.n_r = sum(e.kind == "R" for e in es)
        g.n_c = sum(e.kind == "C" for e in es)
        g.c_ff = sum(e.value for e in es if e.kind == "C") * 1e15
        g.r_ohm = sum(e.value for e in es if e.kind == "R")
        if what == "R":
            g.short = frozenset(idx)
        elif what == "C":
            g.drop = frozenset(idx)
        out.append(g)

    all_r = {i for i, e in enumerate(ex.elements) if e.kind == "R"}
    all_c = {i for i, e in enumerate(ex.elements) if e.kind == "C"}
    add("R: all", "R", all_r)
    add("R: all, postsim off", "R", all_r, no_postsim=True)
    add("C: all", "C", all_c)
    g = Group("R+C: all, postsim off", "RC", frozenset(all_r), frozenset(all_c), True, len(all_r), len(all_c),
              sum(ex.elements[i].value for i in all_c) * 1e15, sum(ex.elements[i].value for i in all_r))
    out.append(g)
    classes: dict[str, list[Net]] = defaultdict(list)
    for n in ex.nets.values():
        classes[n.cls].append(n)
    for cls, ns in sorted(classes.items()):
        if len(ns) > 1:
            add(f"R: {cls} (all {len(ns)})", "R", {i for n in ns for i in n.res})
            add(f"C: {cls} (all {len(ns)})", "C", {i for n in ns for i in n.caps})
        if len(ns) == 1 or members:
            for n in ns:
                add(f"R: {n.label}", "R", set(n.res))
                add(f"C: {n.label}", "C", set(n.caps))
    add("C: capacitor-only (floating) nodes", "C", set(ex.floating_caps))
    return out


# ------------------------------------------------------------------ measuring
@dataclass
class Result:
    name: str
    gain_db: float  # GT with the match designed for this netlist
    gain_fixed_db: float  # GT with the extracted netlist's match (nan for the references)
    icq_a: float
    ichoke_a: float
    r_load: float


def _slug(name: str) -> str:
    return re.sub(r"[^A-Za-z0-9]+", "_", name).strip("_")[:80] or "x"


def measure(netlist: Path, top: str, run: Path, corner: b.Corner, op: dict | None = None,
            ref_match: b.Match | None = None, name: str = "") -> tuple[Result, b.Match, dict]:
    """GT at f0 with the match designed for this netlist (figures.measure_view's way);
    op: the .op result to reuse when the netlist's DC is known unchanged."""
    if op is None:
        op = b.dc_supplies(run / "dc_op", netlist, top, corner)
    f, s = b.sparams(run / "sp", netlist, top, corner, fstart=FSTART, fstop=FSTOP, npts=NPTS)
    s0 = b.interp_s(f, s, b.F0)
    m = b.design_match(s0, b.F0, op["ichoke_a"])
    fixed = math.nan
    if ref_match is not None:
        w = 2 * math.pi * b.F0
        zl = 1 / (1 / ref_match.r_load + 1 / (1j * w * ref_match.l_out))
        fixed = 10 * math.log10(b.transducer_gain(b.s_to_z(s0), complex(ref_match.z_source), zl))
    return Result(name, m.gt_db, fixed, op["icq_a"], op["ichoke_a"], m.r_load), m, op


def run_all(ex: Extraction, schematic: Path, work: Path, corner: b.Corner = b.TYPICAL,
            gs: list[Group] | None = None, jobs: int = 3, keep: bool = False) -> dict:
    """Measure the schematic, the extracted netlist and every group's variant."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    top = ex.top
    gs = groups(ex) if gs is None else gs
    jobs = max(1, min(jobs, len(os.sched_getaffinity(0))))

    def ref(args):
        name, path = args
        return measure(path, top, work / name, corner, name=name)

    with ThreadPoolExecutor(max_workers=min(2, jobs)) as pool:
        (sch, _, _), (ext, m_ext, op_ext) = pool.map(ref, [("schematic", Path(schematic)),
                                                          ("extracted", ex.path)])
    ext.gain_fixed_db = ext.gain_db

    def one(g: Group) -> Result:
        d = work / _slug(g.name)
        d.mkdir(parents=True, exist_ok=True)
        p = d / f"{top}.variant.spice"
        p.write_text(ex.variant(g.short, g.drop, g.no_postsim))
        try:
            # removing only capacitors leaves the DC point as the extracted netlist's
            r, _, _ = measure(p, top, d, corner, op=op_ext if g.what == "C" else None, ref_match=m_ext, name=g.name)
        finally:
            if not keep:
                p.unlink(missing_ok=True)
        return r

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        res = list(pool.map(one, gs))
    return {"schematic": sch, "extracted": ext, "groups": list(zip(gs, res)), "corner": corner.name,
            "temp_c": corner.temp}


# ------------------------------------------------------------------ the table
def table(out: dict) -> str:
    sch, ext = out["schematic"], out["extracted"]
    loss = sch.gain_db - ext.gain_db
    lines = [f"Gain at {b.F0 / 1e6:.0f} MHz, corner {out['corner']} {out['temp_c']:g} C, transducer gain with the "
             "ideal match designed for each netlist (load line (VCC - 0.5 V)/I_out, output susceptance "
             "tuned out, conjugate input):",
             "",
             "| view | gain dB | Icq mA | I_out mA | R_load ohm |",
             "| --- | ---: | ---: | ---: | ---: |",
             f"| schematic | {sch.gain_db:.3f} | {sch.icq_a * 1e3:.3f} | {sch.ichoke_a * 1e3:.3f} | {sch.r_load:.1f} |",
             f"| extracted | {ext.gain_db:.3f} | {ext.icq_a * 1e3:.3f} | {ext.ichoke_a * 1e3:.3f} | {ext.r_load:.1f} |",
             "",
             f"Extraction loss: {loss:.3f} dB. Each row: the extracted netlist with one group of parasitics "
             "taken out (R shorted to 1 mohm, C removed), the gain recovered against the extracted view "
             "(with the match redesigned for the variant, and with the extracted view's match kept), "
             "and its share of the loss. Rows overlap (a coupling C is in both of its nets' rows; "
             "'all' rows contain the per-net ones).",
             "",
             "| group | R | C | C fF | gain dB | recovered dB | share % | recovered, fixed match dB | Icq mA |",
             "| --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: | ---: |"]
    rows = sorted(out["groups"], key=lambda gr: -(gr[1].gain_db - ext.gain_db))
    for g, r in rows:
        rec = r.gain_db - ext.gain_db
        share = 100 * rec / loss if loss else math.nan
        lines.append(f"| {g.name} | {g.n_r} | {g.n_c} | {g.c_ff:.1f} | {r.gain_db:.3f} | {rec:+.3f} | {share:.0f} | "
                     f"{r.gain_fixed_db - ext.gain_db:+.3f} | {r.icq_a * 1e3:.3f} |")
    return "\n".join(lines) + "\n"


def _finite(d: dict) -> dict:
    return {k: (None if isinstance(v, float) and not math.isfinite(v) else v) for k, v in d.items()}


def to_json(out: dict) -> dict:
    """The measurements as plain data (NaN, the references' fixed-match gain, as null)."""
    return {"schematic": _finite(asdict(out["schematic"])), "extracted": _finite(asdict(out["extracted"])),
            "corner": out["corner"], "temp_c": out["temp_c"],
            "groups": [{"group": g.name, "n_r": g.n_r, "n_c": g.n_c, "c_ff": g.c_ff, "r_sum_ohm": g.r_ohm,
                        **_finite(asdict(r))} for g, r in out["groups"]]}


def nets_summary(ex: Extraction) -> str:
    """One line per extracted net: its name, Magic's node, R count, C on it."""
    lines = ["| net | extracted node | x um | R | C | C fF |", "| --- | --- | ---: | ---: | ---: | ---: |"]
    for n in sorted(ex.nets.values(), key=lambda n: n.label):
        c = sum(ex.elements[i].value for i in n.caps) * 1e15
        x = f"{n.x_um:.1f}" if n.x_um is not None else ""
        lines.append(f"| {n.label} | {n.key} | {x} | {len(n.res)} | {len(n.caps)} | {c:.1f} |")
    return "\n".join(lines) + "\n"


def main(argv: list[str] | None = None) -> int:
    from .sizing import units_arg

    ap = argparse.ArgumentParser(prog="python -m kobias.pexloss", description=__doc__.split("\n")[0])
    ap.add_argument("--units", required=True, type=units_arg)
    ap.add_argument("--build", required=True, help="build folder of this N (build/nN)")
    ap.add_argument("--netlist", help="schematic netlist (default BUILD/driver_nN.spice)")
    ap.add_argument("--pex", help="extracted netlist (default BUILD/pex/driver_nN.pex.spice)")
    ap.add_argument("--corner", default="typ", help="a corner of the spec (default typ)")
    ap.add_argument("--temp", type=float, default=27.0)
    ap.add_argument("--jobs", type=int, default=3, help="ngspice runs in parallel (one thread each)")
    ap.add_argument("--work", help="run folders (default BUILD/pexloss)")
    ap.add_argument("--no-members", action="store_true", help="per-unit nets only as a class, not one by one")
    ap.add_argument("--keep", action="store_true", help="keep the variant netlists")
    ap.add_argument("--out", help="also write the tables (markdown) here")
    a = ap.parse_args(argv)
    n = a.units
    build = Path(a.build)
    top = f"driver_n{n}"
    sch = Path(a.netlist or build / f"{top}.spice")
    pex = Path(a.pex or build / "pex" / f"{top}.pex.spice")
    for p in (sch, pex):
        if not p.exists():
            print(f"kobias.pexloss: {p} does not exist", file=sys.stderr)
            return 1
    corner = b.TYPICAL
    if a.corner != "typ" or a.temp != 27.0:
        from .figures import corner_of
        from .spec import load_spec

        corner = corner_of(load_spec(), a.corner, a.temp)
    try:
        ex = load(pex, sch, top)
        out = run_all(ex, sch, Path(a.work or build / "pexloss"), corner, groups(ex, not a.no_members),
                      a.jobs, a.keep)
    except (PexLossError, b.BenchError) as exc:
        print(f"kobias.pexloss: FAILED: {exc}", file=sys.stderr)
        return 1
    text = table(out) + "\nNets of the extraction (named from the schematic):\n\n" + nets_summary(ex)
    print(text)
    work = Path(a.work or build / "pexloss")
    (work / "pexloss.json").write_text(json.dumps(to_json(out), indent=1) + "\n")
    if a.out:
        Path(a.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
