"""Magic R-C extraction of a KLayout-built SG13G2 GDS, with the npn13G2 repaired.

Magic's SG13G2 tech file extracts npn13G2 wrongly (measured, see the tool-chain
notes): the emitter terminal is the emitter-contact node 'gec', which is not
connected to Metal1, so the emitter floats; Nx>1 gives one device without Nx;
le and we come out swapped. Simulated as is, Ic falls by six decades.

Repair, between Magic's extraction and its netlisting, in the .ext files:
  - emitter: the layout's own geometry is the trusted source. In the cell that
    holds the device, the Metal1 over the emitter contact is followed through
    vias (KLayout regions on the GDS) and the Magic node lying on that metal
    becomes the emitter terminal.
  - Nx, le, we: counted and measured from the emitter windows (EmWind 33/0) on
    that emitter metal; cross-checked against the PCell's parameters when the GDS
    carries them.
Then ext2spice writes a flat netlist from the repaired .ext files, and this
module rewrites its header (.subckt <top> <pins in the given order>), completes
the kit parameters (rppd m=1 b=0, cap_cmim m=1, MOS ng=1 m=1) and adds
'.option rshunt' when capacitor-only nodes remain (ngspice needs it).

check_extracted() then compares the result with the schematic: device counts
per kind, and every HBT with its Nx and its emitter on a net that is not
floating and has the schematic's neighbours.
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

from . import kit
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
class NpnRepair:
    cell: str
    emitter_from: str
    emitter_to: str
    nx: int
    le_um: float
    we_um: float
    pcell_nx: int | None  # the PCell's own Nx when the GDS carries it


@dataclass
class PexReport:
    spice: Path
    mode: str  # 'RC' or 'C-only'
    mode_reason: str
    repairs: list[NpnRepair] = field(default_factory=list)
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
def _emitter_metal(cell, ly, x_um: float, y_um: float):
    """Regions (per STACK layer) of the metal net on the emitter contact at (x, y),
    followed through vias within `cell` and its children."""
    import klayout.db as kdb

    dbu = ly.dbu
    regs = []
    for ld in STACK:
        li = ly.find_layer(*ld)
        regs.append(kdb.Region(cell.begin_shapes_rec(li)).merged() if li is not None else kdb.Region())
    probe = kdb.Region(kdb.Box(round(x_um / dbu) - 1, round(y_um / dbu) - 1,
                               round(x_um / dbu) + 1, round(y_um / dbu) + 1))
    net = [kdb.Region() for _ in STACK]
    net[0] = regs[0].interacting(probe)
    if net[0].is_empty():
        raise PexError(f"{cell.name}: no Metal1 on the emitter contact at ({x_um:.3f}, {y_um:.3f}) um")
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


def repair_npn(ext_dir: Path, gds: Path) -> list[NpnRepair]:
    """Rewrite every npn13G2 device line in ext_dir/*.ext: emitter, Nx, le, we."""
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
            repairs.append(NpnRepair(cname, e_node.name, cands[0].name, nx, le_um, we_um, pnx))
        orig = ext.with_suffix(".ext.orig")
        if not orig.exists():
            orig.write_text(ext.read_text())
        ext.write_text("\n".join(lines) + "\n")
    return repairs


def _u(x_um: float) -> str:
    return f"{round(x_um, 4):g}u"


# ------------------------------------------------------------------ Magic runs
def _magic(work: Path, gds: Path, top: str, stage: str, rc: bool, out: Path | None, log: Path) -> int:
    magic = kit.need_tool("magic")
    run_tcl = work / f"run_{stage}.tcl"
    tcl_str = lambda s: "{" + str(s) + "}"  # noqa: E731  (Tcl braces: no $ substitution)
    run_tcl.write_text(
        f"set gds {tcl_str(gds)}\nset top {tcl_str(top)}\nset stage {stage}\nset rc {int(rc)}\n"
        f"set out {tcl_str(out or '')}\nsource {tcl_str(TCL)}\n")
    return kit.run([magic, "-dnull", "-noconsole", "-rcfile", str(kit.magicrc()), str(run_tcl)],
                   cwd=work, log=log)


def extract(gds: Path, work: Path, top: str) -> tuple[str, str]:
    """Stage 1 in `work`: R+C if extresist survives, else C only. Returns (mode, reason)."""
    for old in list(work.glob("*.ext")) + list(work.glob("*.ext.orig")):
        old.unlink()  # an earlier run's (or repaired) .ext must not be netlisted again
    rc = _magic(work, gds, top, "extract", True, None, work / "magic_extract_rc.log")
    if rc == 0 and (work / f"{top}.ext").is_file() and (work / f"{top}.res.ext").is_file():
        return "RC", "extresist completed"
    # extresist crashes on some devices (dantenna: segfault, measured); C-only still works
    reason = f"R+C extraction failed (magic exit {rc}, see magic_extract_rc.log); C only"
    for old in list(work.glob("*.ext")) + list(work.glob("*.res.ext")):
        old.unlink()
    rc = _magic(work, gds, top, "extract", False, None, work / "magic_extract_c.log")
    if rc != 0 or not (work / f"{top}.ext").is_file():
        raise PexError(f"Magic extraction of {top} failed (exit {rc}); see {work / 'magic_extract_c.log'}")
    return "C-only", reason


# ------------------------------------------------------------------ netlist post-processing
KIT_DEFAULTS = {"rppd": {"m": "1", "b": "0"}, "cap_cmim": {"m": "1"},
                "sg13_hv_nmos": {"ng": "1", "m": "1"}, "npn13G2": {}}


def finish_netlist(raw: str, top: str, pins: list[str], header: list[str]) -> tuple[str, dict]:
    """Magic's flat netlist -> the kobias form (see module doc). Returns (text, stats)."""
    out_body: list[str] = []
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
    missing = [p for p in pins if p not in ports]
    if missing:
        raise PexError(f"pins {missing} are not ports of Magic's {top} (ports: {ports}); "
                       "pins must be labels on a metal pin datatype")
    extra_ports = [p for p in ports if p not in pins]
    cap_only = sorted(n for n, u in node_use.items() if u == {"c"} and n not in pins and n != "0")
    text = ["* " + h for h in header]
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
    mode, reason = extract(gds_p, work, top)
    repairs = repair_npn(work, gds_p)
    raw = work / f"{top}.raw.spice"
    if raw.exists():
        raw.unlink()
    rc = _magic(work, gds_p, top, "netlist", mode == "RC", raw, work / "magic_netlist.log")
    if rc != 0 or not raw.is_file():
        raise PexError(f"ext2spice failed (exit {rc}); see {work / 'magic_netlist.log'}")
    header = [
        f"{top}: Magic {'R+C' if mode == 'RC' else 'C-only'} extraction of {gds_p.name} (kobias.signoff.pex)",
        f"mode: {reason}",
        f"npn13G2 repaired from layout geometry: {len(repairs)} device line(s) in the cells",
    ] + [f"  {r.cell}: emitter {r.emitter_from} -> {r.emitter_to}, Nx={r.nx}, le={_u(r.le_um)}, "
         f"we={_u(r.we_um)} (PCell Nx={r.pcell_nx})" for r in repairs] + [
        "kit models: .lib cornerHBT.lib hbt_typ, cornerRES.lib res_typ, cornerCAP.lib cap_typ, "
        "cornerMOShv.lib mos_tt",
    ]
    text, stats = finish_netlist(raw.read_text(), top, list(pins), header)
    spice_path = out / f"{top}.pex.spice"
    spice_path.write_text(text)
    return PexReport(spice=spice_path, mode=mode, mode_reason=reason, repairs=repairs,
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
      connect to), so an emitter on the wrong net or a wrong Nx is found.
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
    probs = check_extracted(rep.spice, a.ref, a.top) if a.ref else []
    for p in probs:
        print(f"  - {p}")
    if a.ref:
        print("check_extracted: " + ("PASS" if not probs else f"FAIL ({len(probs)})"))
    summary = (f"{rep.mode}; devices {dict(rep.devices)}; {rep.n_res} R, {rep.n_cap} C; "
               f"{len(rep.repairs)} npn13G2 cell(s) repaired")
    (Path(a.out_dir) / "pex.json").write_text(json.dumps(
        {"spice": str(rep.spice), "mode": rep.mode, "mode_reason": rep.mode_reason,
         "checked_against": a.ref, "problems": probs, "summary": summary,
         "seconds": round(rep.seconds, 1)}, indent=1) + "\n")
    return 0 if not probs else 1


if __name__ == "__main__":
    sys.exit(main())
