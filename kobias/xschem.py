"""xschem schematics as a generated view of the Cells, netlisted headless by xschem.

The Cell (kobias/netlist.py) stays the one source of every size and net: this module
writes an xschem .sch per cell from it (the kit's device symbols, by reference), a .sym
per leaf cell, and a top schematic instancing those symbols. xschem then netlists the
hierarchy itself, and the result is converted to the CDL the KLayout SG13G2 LVS deck
reads and compared, subcircuit by subcircuit, with the Cell's own CDL. A schematic that
drifts from the Cell (a changed size, a dropped wire) therefore shows up as a difference.

Build entry:  python -m kobias.xschem --units N --out build/nN
Leaf cells:   python -m kobias.xschem --units 1 --cells-dir cells

To open the views in the xschem GUI: `cd` into their folder (the leaf symbols are
found beside the top schematic) or set XSCHEM_USER_LIBRARY_PATH to it, and always
PDK=ihp-sg13g2 with the kit's xschemrc.
"""
from __future__ import annotations

import argparse
import itertools
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path
from typing import Iterator, Sequence

from .cells import resbias_ref
from .kit import NoKit
from .kit import kit_dir as _kit_dir
from .netlist import KINDS, NPN_LE, NPN_WE, Cell, Device, um, write_hierarchy
from .sizing import SizingError, sizes_for
from .tiler import driver
from .units_input import RULE, units_from_text

PDK = "ihp-sg13g2"
XSCHEM_VERSION_LINE = "v {xschem version=3.4.7 file_version=1.2}"


class XschemError(RuntimeError):
    """xschem could not make a netlist, or the netlist is not the Cell."""


# ------------------------------------------------------------------ kit locations
def kit_dir() -> Path:
    """$PDK_ROOT/ihp-sg13g2 (kobias.kit), as an XschemError naming 'nokit' here."""
    try:
        return _kit_dir()
    except NoKit as e:
        raise XschemError(str(e)) from None


def xschemrc() -> Path:
    return kit_dir() / "libs.tech" / "xschem" / "xschemrc"


# --------------------------------------------------------- kit device symbols
# kind -> (kit symbol, Cell terminal -> symbol pin). rppd's substrate has no pin on
# the kit symbol: it is the `body` attribute, written literally into the netlist.
DEVICE_SYMBOLS: dict[str, tuple[str, dict[str, str]]] = {
    "npn13G2": ("sg13g2_pr/npn13G2.sym", {"c": "C", "b": "B", "e": "E", "sub": "S"}),
    "rppd": ("sg13g2_pr/rppd.sym", {"a": "P", "b": "M"}),
    "cap_cmim": ("sg13g2_pr/cap_cmim.sym", {"plus": "c0", "minus": "c1"}),
    "sg13_hv_nmos": ("sg13g2_pr/sg13_hv_nmos.sym", {"d": "D", "g": "G", "s": "S", "b": "B"}),
}

_B5 = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{[^}]*?name=(\S+)")


def symbol_pins(sym_text: str) -> dict[str, tuple[float, float]]:
    """Pin name -> centre of its `B 5` box, in symbol coordinates, in file order."""
    pins: dict[str, tuple[float, float]] = {}
    for line in sym_text.splitlines():
        m = _B5.match(line)
        if m:
            x1, y1, x2, y2 = (float(v) for v in m.groups()[:4])
            pins[m.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pins


def kit_symbol_pins(kind: str) -> dict[str, tuple[float, float]]:
    """Pin offsets read from the kit's own symbol (never copied into this repo)."""
    path = kit_dir() / "libs.tech" / "xschem" / DEVICE_SYMBOLS[kind][0]
    if not path.is_file():
        raise XschemError(f"nokit: kit symbol {path} is missing")
    return symbol_pins(path.read_text())


# ------------------------------------------------------------- text helpers
def _esc(s: str) -> str:
    """xschem strings are brace-delimited: escape braces and backslashes."""
    return s.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def _num(v: float) -> str:
    """Coordinates on xschem's grid, written without a trailing .0."""
    return f"{v:g}"


def _header(k: str = "") -> list[str]:
    return [XSCHEM_VERSION_LINE, "G {}", f"K {{{k}}}", "V {}", "S {}", "E {}"]


# Port direction for the schematic's pin symbols; anything else is inout
# (base is driven by the bias cell and read by the units; vss, vcc are supplies).
PIN_DIR = {"rfin": "in", "vbias": "in", "vcas": "in", "out": "out", "rfout": "out"}
PIN_SYMBOL = {"in": "ipin", "out": "opin", "inout": "iopin"}


def pin_dir(pin: str) -> str:
    return PIN_DIR.get(pin, "inout")


# Layout of the drawing (xschem units; its default grid is 10).
STUB, VSTUB = 20, 30  # wire from a device pin to its net label (longer above/below)
DEV_DX, DEV_DY, DEV_PER_ROW = 300, 240, 4
INST_DX, INST_DY, INST_PER_ROW = 320, 260, 5
PORT_X, PORT_DY = -200, 40


def _label(x: float, y: float, dx: float, dy: float, net: str, k: int) -> list[str]:
    """A wire stub from a pin at (x, y) outward along (dx, dy), and a lab_pin naming it.

    The label sits at the stub's far end so a dropped wire (N line) leaves the
    device pin on an anonymous net, which the comparison then reports."""
    length = STUB if dy == 0 else VSTUB
    ex, ey = x + dx * length, y + dy * length
    # lab_pin's text is on its left at rot 0: mirror it for all but left-going stubs,
    # so names read horizontally and clear of the kit symbols' own texts.
    flip = 0 if dx < 0 else 1
    return [
        f"N {_num(x)} {_num(y)} {_num(ex)} {_num(ey)} {{lab={_esc(net)}}}",
        f"C {{devices/lab_pin.sym}} {_num(ex)} {_num(ey)} 0 {flip} {{name=l{k} lab={_esc(net)}}}",
    ]


def _outward(px: float, py: float) -> tuple[int, int]:
    """Direction of a pin from the symbol's origin: the way its stub should go."""
    if abs(px) >= abs(py):
        return (-1 if px < 0 else 1, 0)
    return (0, -1 if py < 0 else 1)


def _e6(x: float) -> str:
    """Metres as the kit's symbol templates write them (0.5e-6): the GUI's tcleval
    texts (cap_cmim's C=) evaluate that form, not SPICE suffixes like 0.5u."""
    return f"{round(x * 1e9) / 1000:g}e-6"


def _device_attrs(d: Device) -> str:
    """Instance attributes from the Device params (the one place sizes come from)."""
    p = d.params
    if d.kind == "npn13G2":
        # le/we are not on the kit symbol's format; they are the kit's fixed emitter
        # and are added again by to_cdl from kobias.netlist (NPN_LE, NPN_WE).
        a = [f"name={d.name}", "model=npn13G2", "spiceprefix=X", f"Nx={int(p['nx'])}"]
    elif d.kind == "rppd":
        a = [f"name={d.name}", f"w={_e6(p['w'])}", f"l={_e6(p['l'])}", "model=rppd",
             f"body={d.term('sub')}", "spiceprefix=X", "b=0", "m=1"]
    elif d.kind == "cap_cmim":
        a = [f"name={d.name}", "model=cap_cmim", f"w={_e6(p['w'])}", f"l={_e6(p['l'])}", "m=1",
             "spiceprefix=X"]
    elif d.kind == "sg13_hv_nmos":
        a = [f"name={d.name}", f"l={_e6(p['l'])}", f"w={_e6(p['w'])}", f"ng={int(p['ng'])}", "m=1",
             "model=sg13_hv_nmos", "spiceprefix=X"]
    else:
        raise XschemError(f"{d.name}: no xschem symbol for kind {d.kind}")
    return "\n".join(a)


def _grid(i: int, per_row: int, dx: float, dy: float) -> tuple[float, float]:
    return (i % per_row) * dx, (i // per_row) * dy


def _ports(cell: Cell) -> list[str]:
    """The cell's pins, in Cell order (xschem keeps that order for the top .subckt)."""
    out = []
    for k, p in enumerate(cell.pins):
        sym = PIN_SYMBOL[pin_dir(p)]
        out.append(f"C {{devices/{sym}.sym}} {PORT_X} {k * PORT_DY} 0 0 {{name=p{k + 1} lab={_esc(p)}}}")
    return out


def _device_block(d: Device, x: float, y: float, labels: Iterator[int]) -> list[str]:
    sym, term_pin = DEVICE_SYMBOLS[d.kind]
    pins = kit_symbol_pins(d.kind)
    lines = [f"C {{{sym}}} {_num(x)} {_num(y)} 0 0 {{{_device_attrs(d)}}}"]
    for term, pin in term_pin.items():
        px, py = pins[pin]
        dx, dy = _outward(px, py)
        lines += _label(x + px, y + py, dx, dy, d.term(term), next(labels))
    return lines


def _instance_block(name: str, sub: Cell, nets: tuple[str, ...], x: float, y: float,
                    labels: Iterator[int]) -> list[str]:
    pins = symbol_pins(symbol_text(sub))
    lines = [f"C {{{sub.name}.sym}} {_num(x)} {_num(y)} 0 0 {{name={name}}}"]
    for pin, net in zip(sub.pins, nets):
        px, py = pins[pin]
        lines += _label(x + px, y + py, *_outward(px, py), net, next(labels))
    return lines


def schematic_text(cell: Cell) -> str:
    """The .sch text of one cell: devices (leaf) or instances of leaf symbols (top)."""
    cell.check()
    title = (cell.doc.strip().splitlines() or [cell.name])[0]
    lines = _header()
    note = "Generated by kobias.xschem from the Cell: edit the Cell, not this file."
    lines.append(f"T {{{_esc(title)}\n{note}}} {PORT_X} -140 0 0 0.3 0.3 {{}}")
    lines += _ports(cell)
    labels = itertools.count(1)  # unique label names l1, l2, ...
    for i, d in enumerate(cell.devices):
        x, y = _grid(i, DEV_PER_ROW, DEV_DX, DEV_DY)
        lines += _device_block(d, x + 60, y, labels)
    for i, inst in enumerate(cell.instances):
        x, y = _grid(i, INST_PER_ROW, INST_DX, INST_DY)
        lines += _instance_block(inst.name, inst.cell, inst.nets, x + 160, y, labels)
    return "\n".join(lines) + "\n"


def symbol_text(cell: Cell) -> str:
    """A .sym for a leaf cell: inputs on the left, the rest on the right, pins in
    Cell order (xschem takes the .subckt port order from the symbol's B 5 lines)."""
    left = [p for p in cell.pins if pin_dir(p) == "in"]
    right = [p for p in cell.pins if pin_dir(p) != "in"]
    rows = max(len(left), len(right), 1)
    y0, y1 = -20, (rows - 1) * 20 + 20  # box around pin rows at y = 0, 20, ...
    k = 'type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=X1"\n'
    lines = _header(k)
    lines += [f"L 4 -60 {y0} 60 {y0} {{}}", f"L 4 60 {y0} 60 {y1} {{}}",
              f"L 4 60 {y1} -60 {y1} {{}}", f"L 4 -60 {y1} -60 {y0} {{}}"]
    pos: dict[str, tuple[int, int]] = {}
    for side, pins in ((-1, left), (1, right)):
        for j, p in enumerate(pins):
            pos[p] = (80 * side, j * 20)
    for p in cell.pins:  # B 5 lines in Cell pin order
        x, y = pos[p]
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={p} dir={pin_dir(p)}}}")
    for p in cell.pins:
        x, y = pos[p]
        edge = 60 if x > 0 else -60
        lines.append(f"L 4 {x} {y} {edge} {y} {{}}")
        tx, hj = (edge - 5, 1) if x > 0 else (edge + 5, 0)
        lines.append(f"T {{{p}}} {tx} {y - 6} 0 {hj} 0.2 0.2 {{}}")
    lines.append(f"T {{@symname}} -55 {y1 + 5} 0 0 0.25 0.25 {{}}")
    lines.append(f"T {{@name}} -60 {y0 - 20} 0 0 0.25 0.25 {{}}")
    return "\n".join(lines) + "\n"


def write_schematic(cell: Cell, outdir: str | Path) -> Path:
    out = Path(outdir)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{cell.name}.sch"
    path.write_text(schematic_text(cell))
    return path


def write_symbol(cell: Cell, outdir: str | Path) -> Path:
    out = Path(outdir)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{cell.name}.sym"
    path.write_text(symbol_text(cell))
    return path


def leaf_cells(units: int) -> list[Cell]:
    """The leaf cells for N units: the driver's six (units, dummies, bias_ref, bias_cell,
    stab_cell, decap_cell) and the resistor reference."""
    return driver(units).subcells() + [resbias_ref(sizes_for(units))]


def write_views(top: Cell, outdir: str | Path, extra: Sequence[Cell] = ()) -> list[Path]:
    """.sch and .sym of every leaf below `top` (and of `extra`), then top's .sch."""
    paths: list[Path] = []
    for c in top.subcells() + list(extra):
        paths += [write_schematic(c, outdir), write_symbol(c, outdir)]
    paths.append(write_schematic(top, outdir))
    return paths


# -------------------------------------------------------------- xschem netlist
# every run logs these (with paths that could hold any word)
_LOG_BENIGN = ("Using run time directory", "Sourcing ", "MODELS_NGSPICE:", "MODELS_XYCE:")
_LOG_ERROR = re.compile(r"error|not found|unable|no such|can ?not|missing|undriven|fail", re.IGNORECASE)


def _xschem_env(sch_dir: Path, home: Path) -> dict[str, str]:
    env = dict(os.environ)
    env["PDK"] = PDK  # the machine default (sky130A) makes the kit's xschemrc stop half way
    env["PDK_ROOT"] = str(kit_dir().parent)
    env["HOME"] = str(home)  # xschem makes dot-folders in HOME: keep them out of the user's
    env["PWD"] = str(sch_dir)  # the kit's xschemrc reads $env(PWD)
    # the generated leaf symbols sit beside the schematic; the xschemrc appends this
    env["XSCHEM_USER_LIBRARY_PATH"] = str(sch_dir)
    env.pop("DISPLAY", None)
    return env


def netlist(sch_path: str | Path, outdir: str | Path) -> Path:
    """SPICE netlist of a .sch by headless xschem with the kit's xschemrc.

    Raises XschemError on a non-zero exit, any error in xschem's log or output,
    'IS MISSING' in the netlist, or a missing/empty netlist."""
    sch = Path(sch_path).resolve()
    if not sch.is_file():
        raise XschemError(f"no schematic {sch}")
    out = Path(outdir).resolve()
    out.mkdir(parents=True, exist_ok=True)
    spice = out / f"{sch.stem}.spice"
    log = out / f"{sch.stem}.xschem.log"
    spice.unlink(missing_ok=True)
    with tempfile.TemporaryDirectory(prefix="kobias_xschem_home_") as home:
        # xschem makes its work folder XSCHEM_TMP_DIR/xschem_web_<letters> with letters
        # that parallel runs draw alike (seen: three runs started together, two failed
        # on 'create_tmpdir(): failed to create /tmp/xschem_web_...'): one folder per run
        cmd = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(xschemrc()), "-o", str(out), "-l", str(log),
               "--tcl", f"set top_is_subckt 1; set XSCHEM_TMP_DIR {{{home}}}", str(sch)]
        # No timeout: a verdict never rests on seconds (a slow machine is not a
        # failed netlist); -q quits and stdin is closed, and CI's own time limit is
        # the guard against a hang.
        try:
            r = subprocess.run(cmd, cwd=sch.parent, env=_xschem_env(sch.parent, Path(home)),
                               stdin=subprocess.DEVNULL, capture_output=True, text=True)
        except FileNotFoundError:
            raise XschemError("xschem is not on PATH") from None
    log_text = log.read_text(errors="replace") if log.is_file() else ""
    _check_run(sch, r, log_text, spice)
    return spice


def _check_run(sch: Path, r: subprocess.CompletedProcess, log_text: str, spice: Path) -> None:
    """xschem exits 0 on most failures: read its outputs instead of trusting the code."""
    where = f"xschem on {sch.name}"
    # what reads like an error (wrong PDK: 'Tcl_AppInit() error'; 'Symbol not found';
    # 'unable to open file' for a missing cell .sch) fails the run, even on exit 0
    bad = [l for l in (log_text + "\n" + r.stderr + "\n" + r.stdout).splitlines()
           if _LOG_ERROR.search(l) and not l.startswith(_LOG_BENIGN)]
    if r.returncode != 0:
        raise XschemError(f"{where}: exit {r.returncode}\n" + "\n".join(bad[:20] or [r.stderr[-2000:]]))
    if bad:
        raise XschemError(f"{where}: errors in the log:\n" + "\n".join(bad[:20]))
    if not spice.is_file() or not spice.read_text().strip():
        raise XschemError(f"{where}: no netlist written at {spice}")
    missing = [l for l in spice.read_text().splitlines() if "IS MISSING" in l]
    if missing:
        raise XschemError(f"{where}: symbols missing in the netlist:\n" + "\n".join(missing[:20]))


# ------------------------------------------------------------------ SPICE parse
@dataclass
class Element:
    name: str
    nodes: tuple[str, ...]
    model: str
    params: dict[str, str]


@dataclass
class Subckt:
    name: str
    pins: tuple[str, ...]
    elements: list[Element]


def _logical_lines(text: str) -> list[str]:
    """Join '+' continuations; drop comments and blank lines."""
    out: list[str] = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def _element(line: str) -> Element:
    """`NAME node.. MODEL key=value..`: the model is the last token before the first '='."""
    toks = line.split()
    k = next((i for i, t in enumerate(toks) if "=" in t), len(toks))
    if k < 3:
        raise XschemError(f"cannot read netlist line: {line!r}")
    params = dict(t.split("=", 1) for t in toks[k:])
    return Element(toks[0], tuple(toks[1:k - 1]), toks[k - 1], params)


def parse_spice(text: str) -> dict[str, Subckt]:
    """The .subckt blocks of a netlist (xschem's or CDL); lines outside them are ignored."""
    subs: dict[str, Subckt] = {}
    cur: Subckt | None = None
    for line in _logical_lines(text):
        low = line.lower()
        if low.startswith(".subckt"):
            toks = line.split()
            cur = Subckt(toks[1], tuple(t for t in toks[2:] if "=" not in t), [])
            subs[cur.name] = cur
        elif low.startswith(".ends"):
            cur = None
        elif cur is not None and not line.startswith("."):
            cur.elements.append(_element(line))
    return subs


_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


def spice_float(s: str) -> float:
    m = _NUM.match(s.strip())
    if not m:
        raise XschemError(f"not a SPICE number: {s!r}")
    return float(m.group(1)) * _SI.get((m.group(2) or "").lower(), 1.0)


# ---------------------------------------------------------------------- to CDL
def _cdl_device(e: Element) -> str:
    """One device line in the deck's form, from xschem's X-call of a kit subcircuit."""
    kind = e.model
    letter = KINDS[kind][2]
    name = e.name[1:] if e.name[:1].upper() == "X" else e.name  # drop spiceprefix X
    if not name.upper().startswith(letter):
        name = letter + name
    n = " ".join(e.nodes)
    p = {k.lower(): v for k, v in e.params.items()}
    if kind == "npn13G2":
        return f"{name} {n} npn13G2 le={um(NPN_LE)} we={um(NPN_WE)} Nx={int(spice_float(p['nx']))} m=1"
    size = f"w={um(spice_float(p['w']))} l={um(spice_float(p['l']))}"
    if kind == "sg13_hv_nmos":
        return f"{name} {n} {kind} {size} ng={int(spice_float(p['ng']))} m={int(spice_float(p.get('m', '1')))}"
    return f"{name} {n} {kind} {size} m={int(spice_float(p.get('m', '1')))}"


def to_cdl(spice_text: str) -> str:
    """xschem's SPICE netlist -> CDL for the KLayout SG13G2 LVS deck.

    Kit devices become element lines (Q, R, C, M) with the deck's parameters;
    calls of the cell subcircuits stay X lines."""
    subs = parse_spice(spice_text)
    if not subs:
        raise XschemError("no .subckt in the netlist (was it written with top_is_subckt 1?)")
    parts = ["* CDL converted by kobias.xschem.to_cdl from xschem's netlist\n"]
    for s in subs.values():
        lines = [f".subckt {s.name} {' '.join(s.pins)}"]
        for e in s.elements:
            if e.model in KINDS:
                lines.append(_cdl_device(e))
            elif e.model in subs:
                lines.append(f"{e.name} {' '.join(e.nodes)} {e.model}")
            else:
                raise XschemError(f"{s.name}: {e.name} calls {e.model!r}, neither a kit device nor a cell")
        lines.append(f".ends {s.name}")
        parts.append("\n".join(lines) + "\n")
    return "\n".join(parts)


# ---------------------------------------------------------------- comparison
def _norm_net(n: str) -> str:
    """xschem may write a global form (a trailing !) or another case; nets compare lowercase."""
    return n.rstrip("!").lower()


def _describe(e: Element) -> tuple:
    return (e.model, tuple(_norm_net(n) for n in e.nodes),
            tuple(sorted((k.lower(), v) for k, v in e.params.items())))


def _compare_subckt(name: str, got: Subckt, want: Subckt) -> list[str]:
    diffs: list[str] = []
    gp, wp = [_norm_net(p) for p in got.pins], [_norm_net(p) for p in want.pins]
    if gp != wp:
        diffs.append(f"{name}: pins {gp} != Cell {wp}")
    g = {e.name.upper(): e for e in got.elements}
    w = {e.name.upper(): e for e in want.elements}
    for n in sorted(w.keys() - g.keys()):
        diffs.append(f"{name}: {n} missing from the schematic")
    for n in sorted(g.keys() - w.keys()):
        diffs.append(f"{name}: {n} in the schematic but not in the Cell")
    for n in sorted(g.keys() & w.keys()):
        dg, dw = _describe(g[n]), _describe(w[n])
        if dg[0] != dw[0]:
            diffs.append(f"{name}: {n} is {dg[0]}, Cell has {dw[0]}")
        if dg[1] != dw[1]:
            diffs.append(f"{name}: {n} nets {dg[1]} != Cell {dw[1]}")
        if dg[2] != dw[2]:
            diffs.append(f"{name}: {n} params {dict(dg[2])} != Cell {dict(dw[2])}")
    return diffs


def compare_to_cell(spice_text: str, top: Cell) -> list[str]:
    """Differences between xschem's netlist and the Cell's own CDL, per subcircuit
    (devices, their nets in terminal order, sizes; pins in order). Empty = same."""
    got = parse_spice(to_cdl(spice_text))
    want = parse_spice(write_hierarchy(top, "cdl"))
    diffs: list[str] = []
    for name in want:
        if name not in got:
            diffs.append(f"{name}: no .subckt in xschem's netlist")
        else:
            diffs += _compare_subckt(name, got[name], want[name])
    diffs += [f"{name}: .subckt in xschem's netlist but not in the Cell" for name in got if name not in want]
    return diffs


# ---------------------------------------------------------------------- build
def build(units: int | str, out: str | Path) -> dict[str, Path]:
    """Schematics, xschem's netlist (simulation) and its CDL (LVS) for N units.

    N is checked before anything is written; the netlist and CDL are written only
    once xschem's netlist is the Cell. N as text is read as a user's (units_input)."""
    if isinstance(units, str):
        units = units_from_text(units)  # SizingError on a bad N, before any file exists
    top = driver(units)  # raises SizingError on a bad N, before any file exists
    out = Path(out)
    spice = out / f"{top.name}.spice"
    cdl = out / f"{top.name}.cdl"
    for old in (spice, cdl):  # a failed build must not leave the last good one behind
        old.unlink(missing_ok=True)
    xdir = out / "xschem"
    views = write_views(top, xdir, extra=[resbias_ref(sizes_for(units))])
    with tempfile.TemporaryDirectory(prefix="kobias_xschem_net_") as tmp:
        spice_tmp = netlist(xdir / f"{top.name}.sch", tmp)
        text = spice_tmp.read_text()
        shutil.copy(spice_tmp.with_suffix(".xschem.log"), xdir / f"{top.name}.xschem.log")
    diffs = compare_to_cell(text, top)
    if diffs:
        raise XschemError("xschem's netlist differs from the Cell:\n" + "\n".join(diffs))
    spice.write_text(text)
    cdl.write_text(to_cdl(text))
    return {"spice": spice, "cdl": cdl, "xschem": xdir, "views": views}


def write_cells(cells_dir: str | Path, units: int = 1) -> list[Path]:
    """The committed copies: .sch and .sym of the leaf cells."""
    paths: list[Path] = []
    for c in leaf_cells(units):
        paths += [write_schematic(c, cells_dir), write_symbol(c, cells_dir)]
    return paths


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m kobias.xschem", description=__doc__.splitlines()[0])
    ap.add_argument("--units", required=True, help=f"number of units N: {RULE}")
    ap.add_argument("--out", help="build folder, e.g. build/nN")
    ap.add_argument("--cells-dir", help="write the leaf .sch/.sym here (the committed copies)")
    a = ap.parse_args(argv)
    if not a.out and not a.cells_dir:
        ap.error("give --out and/or --cells-dir")
    try:
        units = units_from_text(a.units)  # a bad N stops here, nothing written
        if a.cells_dir:
            for p in write_cells(a.cells_dir, units):
                print(p)
        if a.out:
            r = build(units, a.out)
            print(r["spice"])
            print(r["cdl"])
    except (SizingError, XschemError) as e:
        print(f"kobias.xschem: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
