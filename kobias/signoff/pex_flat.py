"""The flat copy of the drawn GDS that Magic extracts, read without the PCell library.

A GDS read by a process where the SG13_dev library is registered gets every PCell
variant rebuilt from its stored parameters (tool-chain notes): a shape edited inside
a device cell vanishes, and Magic would extract other geometry than the kit's DRC
and LVS saw (run_drc.py / run_lvs.py read without the library). So the read and the
flattening run in a child Python process that never imports the library. There
KLayout keeps each PCell variant as a cold proxy: the stored shapes, as drawn
(qname '<defunct>SG13_dev.rppd(...)'). The child checks that SG13_dev is not
registered, before and after the read, and that no cell of the layout is a live
library or PCell proxy. The calling process may hold the library (the layout
builder loads it); it does not matter here.

What the library used to give comes from the drawn shapes of each npn13G2 device
cell (a cell with the PCell's 'npn13G2' text on TEXT 63/0):
  - the terminal marks: its C, B, E texts on 63/0;
  - Nx, le, we: its 'Ae=Nx*Ny*a*b' text, checked here against the emitter windows
    (EmWind 33/0) under its E metal, count and size;
  - the terminal contact areas: Cont under its C and B metal, EmWind under E.
The schematic is the second opinion: check_extracted (pex_check) compares every
extracted device size, Nx and le included, with it.

The flat copy is written without GDS timestamps: one layout gives the same bytes.
"""
from __future__ import annotations

import json
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .pex_geom import CONT, EMWIND, TEXT, PexError, metal_net

MODULE = "kobias.signoff.pex_flat"
GRID_NM = 5  # the kit's manufacturing grid
# the npn13G2 PCell's area label: 'Ae=Nx*Ny*we*le' (npn13G2), 'Ae=Nx*le*we' (npn13G2V)
AE_TEXT = re.compile(r"^Ae=(\d+)(?:\*(\d+))?\*(\d*\.?\d+)\*(\d*\.?\d+)$")


@dataclass
class HbtMark:
    """One npn13G2 device cell instance of the drawn GDS: its terminal marks (the
    C/B/E texts the PCell draws on its terminal metal) in top coordinates, um."""
    c: tuple[float, float]
    b: tuple[float, float]
    e: tuple[float, float]
    nx: int | None  # from the drawn 'Ae=' text, equal to its emitter window count
    box: tuple[float, float, float, float]  # the device cell's bbox, um
    # 'c', 'b', 'e' -> the terminal's contact area on Metal1, boxes in dbu of the flat
    # copy: the cell's Cont cuts under its C and B metal, its emitter windows under E
    ports: dict[str, list[tuple[int, int, int, int]]] = field(default_factory=dict)
    le_um: float | None = None  # emitter window length and width, from the 'Ae=' text
    we_um: float | None = None
    dbu: float = 0.001  # um per dbu of the flat copy (the unit of `ports`)


# ------------------------------------------------------------------ parent side
def _child(args: list[str], what: str) -> None:
    """Run this module's CLI in a fresh interpreter (no SG13_dev in it)."""
    env = dict(os.environ)
    env.pop("KLAYOUT_PATH", None)  # the child has no business with the kit's KLayout folder
    root = str(Path(__file__).resolve().parents[2])  # kobias importable wherever it runs from
    env["PYTHONPATH"] = root + (os.pathsep + env["PYTHONPATH"] if env.get("PYTHONPATH") else "")
    p = subprocess.run([sys.executable, "-m", MODULE, *args], env=env, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    if p.returncode != 0:
        lines = [ln for ln in (p.stderr + p.stdout).splitlines() if ln.strip()]
        raise PexError(f"{what} failed (exit {p.returncode}): {lines[-1] if lines else 'no message'}")


def flatten_gds(gds: Path, top: str, out: Path) -> list[HbtMark]:
    """Write `top` of `gds`, as drawn, flattened (one cell, same name) to `out`;
    return the npn13G2 device cells' terminal marks, Nx and contact areas."""
    out = Path(out)
    marks_json = out.with_name(out.name + ".marks.json")
    for old in (out, marks_json):
        if old.exists():
            old.unlink()  # never read an earlier run's copy as this one's
    _child(["flatten", str(gds), top, str(out), str(marks_json)], f"flat copy of {Path(gds).name}")
    marks = []
    for m in json.loads(marks_json.read_text()):
        m["ports"] = {t: [tuple(b) for b in boxes] for t, boxes in m["ports"].items()}
        marks.append(HbtMark(**{k: tuple(v) if isinstance(v, list) else v for k, v in m.items()}))
    return marks


def translate_gds(src: Path, dst: Path, top: str, dx_um: float, dy_um: float) -> None:
    """Copy `src` to `dst` with `top`'s shapes and instances moved by (dx, dy) um (on
    the 5 nm grid); device cells stay as drawn (read without the library)."""
    _child(["translate", str(src), str(dst), top, repr(dx_um), repr(dy_um)], f"translated copy of {Path(src).name}")


# ------------------------------------------------------------------ child side
def _no_library(ly=None) -> None:
    import klayout.db as kdb

    if kdb.Library.library_by_name("SG13_dev") is not None:
        raise PexError("SG13_dev is registered in the process reading the GDS: its PCells would be rebuilt")
    if ly is not None:
        live = [c.name for c in ly.each_cell() if c.is_library_cell() or c.is_pcell_variant()]
        if live:
            raise PexError(f"cells {live[:5]} are bound to a library: they would not be read as drawn")


def _read(gds: str):
    import klayout.db as kdb

    _no_library()
    ly = kdb.Layout()
    ly.read(gds)
    _no_library(ly)
    return ly


def _write(ly, path: str, cell=None) -> None:
    import klayout.db as kdb

    opt = kdb.SaveLayoutOptions()
    opt.gds2_write_timestamps = False  # the same layout gives the same bytes
    if cell is not None:
        opt.select_cell(cell.cell_index())
    ly.write(path, opt)


def _ae(texts: list[str], where: str) -> tuple[int, float, float]:
    """(Nx * Ny, we, le) from the device cell's 'Ae=' label."""
    found = [m for m in (AE_TEXT.match(t) for t in texts) if m]
    if len(found) != 1:
        raise PexError(f"npn13G2 device cell {where}: {len(found)} 'Ae=Nx*Ny*we*le' labels on {TEXT}, expected 1")
    m = found[0]
    a, b = sorted((float(m.group(3)), float(m.group(4))))
    return int(m.group(1)) * int(m.group(2) or 1), a, b


def _npn_contacts(ly, pcell, trans, local: dict) -> dict[str, list[tuple[int, int, int, int]]]:
    """The terminal contact areas of one npn13G2 device cell instance, in top
    coordinates: the cell's own Metal1 shape under each terminal mark (C, B, E), then
    the Cont cuts under it (C, B) or the emitter windows under it (E). Read from the
    device cell itself, before flattening merges its metal with the routing."""
    import klayout.db as kdb

    def layer(ld):
        li = ly.find_layer(*ld)
        return kdb.Region(pcell.begin_shapes_rec(li)) if li is not None else kdb.Region()

    out = {}
    for t, pos in local.items():
        # the mark is on Metal1, or on Metal2 (the emitter of Nx>1: Via1 down to one Metal1 per emitter)
        metal = metal_net(pcell, ly, pos.x * ly.dbu, pos.y * ly.dbu, start=(0, 2))[0]
        areas = (layer(EMWIND) if t == "e" else layer(CONT)).merged().interacting(metal)
        if metal.is_empty() or areas.is_empty():
            raise PexError(f"npn13G2 cell {pcell.name}: no Metal1 with {'emitter windows' if t == 'e' else 'Cont'} "
                           f"under its {t.upper()} mark at {pos}")
        out[t] = sorted((b.left, b.bottom, b.right, b.top) for b in (p.transformed(trans).bbox() for p in areas.each()))
    return out


def _npn_marks(ly, cell) -> list[dict]:
    li = ly.find_layer(*TEXT)
    if li is None:
        return []
    dbu = ly.dbu
    labels: dict[int, list[str]] = {}  # npn13G2 device cells -> their own texts on TEXT
    for c in ly.each_cell():
        texts = [s.text_string for s in c.shapes(li).each() if s.is_text()]
        if "npn13G2" in texts:
            labels[c.cell_index()] = texts
    found: dict[tuple, dict] = {}
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        sh, c = it.shape(), it.cell()
        if sh.is_text() and sh.text_string in ("C", "B", "E") and c.cell_index() in labels:
            t = it.trans()
            m = found.setdefault((c.cell_index(), str(t)), {"box": t * c.bbox(), "cell": c, "trans": t, "local": {}})
            p = t * sh.text.position()  # Shape.text_pos is a vector: no displacement
            m[sh.text_string.lower()] = (p.x * dbu, p.y * dbu)
            m["local"][sh.text_string.lower()] = sh.text.position()
        it.next()
    marks = []
    for m in found.values():
        b = m["box"]
        if not {"c", "b", "e"} <= set(m):
            raise PexError(f"an npn13G2 device cell at {b} lacks a C, B or E terminal mark on {TEXT}")
        nx, we, le = _ae(labels[m["cell"].cell_index()], m["cell"].name)
        ports = _npn_contacts(ly, m["cell"], m["trans"], m["local"])
        wins = {(min(x1 - x0, y1 - y0) * dbu, max(x1 - x0, y1 - y0) * dbu) for x0, y0, x1, y1 in ports["e"]}
        # the label prints we and le to 2 decimals
        if len(ports["e"]) != nx or any(abs(w - we) > 0.005 or abs(l_ - le) > 0.005 for w, l_ in wins):
            raise PexError(f"npn13G2 cell {m['cell'].name} at {b}: label says Nx={nx} we={we} le={le}, its E metal "
                           f"has {len(ports['e'])} emitter window(s) of {sorted(wins)} um")
        marks.append({"c": m["c"], "b": m["b"], "e": m["e"], "nx": nx,
                      "box": (b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu),
                      "ports": ports, "le_um": le, "we_um": we, "dbu": dbu})
    return marks


def _flatten_here(gds: str, top: str, out: str, marks_json: str) -> None:
    ly = _read(gds)
    cell = ly.cell(top)
    if cell is None:
        raise PexError(f"no cell {top} in {Path(gds).name}")
    marks = _npn_marks(ly, cell)
    cell.flatten(-1, True)
    _write(ly, out, cell)
    Path(marks_json).write_text(json.dumps(marks))


def _translate_here(src: str, dst: str, top: str, dx_um: float, dy_um: float) -> None:
    import klayout.db as kdb

    ly = _read(src)
    cell = ly.cell(top)
    if cell is None:
        raise PexError(f"no cell {top} in {Path(src).name}")
    step = GRID_NM * 1e-3 / ly.dbu
    d = [v / ly.dbu for v in (dx_um, dy_um)]
    if any(abs(v / step - round(v / step)) > 1e-6 for v in d):
        raise PexError(f"offset ({dx_um}, {dy_um}) um is not on the {GRID_NM} nm grid")
    cell.transform(kdb.Trans(round(d[0]), round(d[1])))
    _write(ly, dst)


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    try:
        if args[:1] == ["flatten"] and len(args) == 5:
            _flatten_here(*args[1:])
        elif args[:1] == ["translate"] and len(args) == 6:
            _translate_here(*args[1:4], float(args[4]), float(args[5]))
        else:
            print("usage: python -m kobias.signoff.pex_flat flatten GDS TOP OUT MARKS_JSON | "
                  "translate SRC DST TOP DX_UM DY_UM", file=sys.stderr)
            return 2
    except Exception as exc:  # one line for the parent's error message
        print(f"{type(exc).__name__}: {exc}".replace("\n", " "), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
