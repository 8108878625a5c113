"""The bounding box of a GDSII file's top cell, read from the stream by this module alone.

This is the second measure of the block's area (kobias.figures, area_um2): it shares
no code with the layout check (kobias/signoff/layout_check.py), which reads the GDS
through klayout.db. The stream is walked record by record (GDSII stream format,
release 6): BOUNDARY, BOX, PATH (PATHTYPE 0/1/2/4, BGNEXTN/ENDEXTN), TEXT (its point),
SREF and AREF with STRANS (reflection about x before rotation), MAG and ANGLE. A
cell's box is the union of its shapes' boxes and of its references' boxes, each the
box around the child's four corners after the reference's transformation (what a
layout tool does too).

python -m kobias.signoff.gds_bbox FILE  prints left bottom right top (um) and the area.
"""
from __future__ import annotations

import math
import struct
import sys
from dataclasses import dataclass, field
from pathlib import Path

# Record types (GDSII stream format), only those this reader acts on.
HEADER, BGNLIB, UNITS, ENDLIB = 0x00, 0x01, 0x03, 0x04
BGNSTR, STRNAME, ENDSTR = 0x05, 0x06, 0x07
BOUNDARY, PATH, SREF, AREF, TEXT = 0x08, 0x09, 0x0A, 0x0B, 0x0C
WIDTH, XY, ENDEL, SNAME, COLROW, NODE = 0x0F, 0x10, 0x11, 0x12, 0x13, 0x15
STRANS, MAG, ANGLE, PATHTYPE, BOX = 0x1A, 0x1B, 0x1C, 0x21, 0x2D
BGNEXTN, ENDEXTN = 0x30, 0x31
ELEMENTS = (BOUNDARY, PATH, SREF, AREF, TEXT, NODE, BOX)
REFLECT_X = 0x8000  # STRANS bit 0: mirror about the x axis before the rotation


class GdsReadError(ValueError):
    """The file is not a GDSII stream this reader can walk."""


Box = tuple[float, float, float, float]  # left, bottom, right, top in database units


def real8(b: bytes) -> float:
    """GDSII 8-byte real: sign bit, excess-64 base-16 exponent, 56-bit fraction."""
    sign = -1.0 if b[0] & 0x80 else 1.0
    exponent = (b[0] & 0x7F) - 64
    mantissa = int.from_bytes(b[1:8], "big")
    return sign * mantissa / (1 << 56) * 16.0 ** exponent


def records(data: bytes):
    """(record type, payload) of each record of the stream, up to ENDLIB."""
    pos = 0
    while pos + 4 <= len(data):
        length, rtype = struct.unpack(">HB", data[pos:pos + 3])
        if length < 4 or pos + length > len(data):
            raise GdsReadError(f"record at byte {pos}: length {length} does not fit the file")
        yield rtype, data[pos + 4:pos + length]
        pos += length
        if rtype == ENDLIB:
            return
    raise GdsReadError("the stream ends without ENDLIB")


def _ints(payload: bytes, size: int = 4) -> list[int]:
    fmt = ">" + ("i" if size == 4 else "h") * (len(payload) // size)
    return list(struct.unpack(fmt, payload))


def _points(payload: bytes) -> list[tuple[int, int]]:
    v = _ints(payload)
    return list(zip(v[0::2], v[1::2]))


def _union(a: Box | None, b: Box | None) -> Box | None:
    if a is None:
        return b
    if b is None:
        return a
    return (min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))


def _box_of(pts) -> Box:
    xs = [p[0] for p in pts]
    ys = [p[1] for p in pts]
    return (min(xs), min(ys), max(xs), max(ys))


@dataclass
class Ref:
    """An SREF (cols = rows = 1) or AREF."""
    name: str
    origin: tuple[int, int]
    reflect: bool = False
    mag: float = 1.0
    angle_deg: float = 0.0
    cols: int = 1
    rows: int = 1
    col_step: tuple[float, float] = (0.0, 0.0)
    row_step: tuple[float, float] = (0.0, 0.0)

    def transform(self, x: float, y: float) -> tuple[float, float]:
        """Child point -> parent point of the first placement: mirror, magnify, rotate."""
        if self.reflect:
            y = -y
        a = math.radians(self.angle_deg)
        c, s = math.cos(a), math.sin(a)
        # exact quarter turns: cos/sin of 90, 180, 270 degrees without round-off
        if self.angle_deg % 90 == 0:
            c, s = [(1, 0), (0, 1), (-1, 0), (0, -1)][int(self.angle_deg // 90) % 4]
        x, y = x * self.mag, y * self.mag
        return (x * c - y * s + self.origin[0], x * s + y * c + self.origin[1])


@dataclass
class Cell:
    name: str
    shapes: Box | None = None
    refs: list[Ref] = field(default_factory=list)


def _cross(a: tuple[float, float], b: tuple[float, float]) -> float:
    return a[0] * b[1] - a[1] * b[0]


def path_outline(pts: list[tuple[int, int]], width: int, pathtype: int, bgn: int,
                 end: int) -> list[tuple[float, float]]:
    """The corner points of a path's outline: each segment widened by width/2 on both
    sides; the ends extended by nothing (pathtype 0), half the width (1 and 2: a round
    end's box is a square one's) or BGNEXTN/ENDEXTN (4). At a joint the two offset
    edges meet in a mitre, cut off where the mitre reaches more than half the width
    past the vertex along either segment (the usual convention for a path's corners)."""
    hw = abs(width) / 2
    ext = {0: (0.0, 0.0), 1: (hw, hw), 2: (hw, hw), 4: (float(bgn), float(end))}.get(pathtype)
    if ext is None:
        raise GdsReadError(f"PATHTYPE {pathtype} is not a GDSII path type")
    # consecutive equal points carry no direction
    p = [pts[0]] + [q for a, q in zip(pts, pts[1:]) if q != a]
    if len(p) == 1:  # a point: a segment of no length along x
        x, y = p[0]
        return [(x - ext[0], y - hw), (x + ext[1], y + hw)]
    dirs, lengths = [], []
    for (x0, y0), (x1, y1) in zip(p, p[1:]):
        d = math.hypot(x1 - x0, y1 - y0)
        dirs.append(((x1 - x0) / d, (y1 - y0) / d))
        lengths.append(d)
    out = []
    # the two ends, pulled out along the first and the last segment
    for (cx, cy), (dx, dy), e in ((p[0], dirs[0], -ext[0]), (p[-1], dirs[-1], ext[1])):
        cx, cy = cx + dx * e, cy + dy * e
        out += [(cx - dy * hw, cy + dx * hw), (cx + dy * hw, cy - dx * hw)]
    for k in range(1, len(p) - 1):
        a, b = dirs[k - 1], dirs[k]
        x, y = p[k]
        for side in (1.0, -1.0):  # left, then right of the direction of travel
            na = (-a[1] * hw * side, a[0] * hw * side)
            nb = (-b[1] * hw * side, b[0] * hw * side)
            dv = _cross(a, b)
            if abs(dv) < 1e-12:
                if a[0] * b[0] + a[1] * b[1] < 0:  # the path turns back: its widened ends
                    out += [(x + na[0] + a[0] * hw, y + na[1] + a[1] * hw),
                            (x + nb[0] - b[0] * hw, y + nb[1] - b[1] * hw)]
                continue
            d = (nb[0] - na[0], nb[1] - na[1])
            l1 = _cross(d, b) / dv  # along a, past the vertex, to the offset edges' crossing
            l2 = -_cross(d, a) / dv  # along b, before the vertex
            if (l1 < 0) != (l2 < 0):  # the offset edges part: join them directly
                out += [(x + na[0], y + na[1]), (x + nb[0], y + nb[1])]
            elif l1 < -lengths[k - 1] - hw or l2 < -lengths[k] - hw:
                # segments too short to meet: the offset ends and the vertex
                out += [(x + na[0], y + na[1]), (x, y), (x + nb[0], y + nb[1])]
            elif l1 <= hw and l2 <= hw:  # a mitre within half the width
                out.append((x + na[0] + a[0] * l1, y + na[1] + a[1] * l1))
            else:  # a sharp corner, cut off half the width past the vertex
                m1, m2 = min(hw, l1), min(hw, l2)
                out += [(x + na[0] + a[0] * m1, y + na[1] + a[1] * m1),
                        (x + nb[0] - b[0] * m2, y + nb[1] - b[1] * m2)]
    return out


def read_cells(data: bytes) -> tuple[dict[str, Cell], float]:
    """Every cell of the stream with its own shapes' box and its references; and the
    size of a database unit in um."""
    cells: dict[str, Cell] = {}
    cur: Cell | None = None
    el: dict | None = None
    dbu_um = None
    for rtype, pl in records(data):
        if rtype == UNITS:
            dbu_um = real8(pl[8:16]) * 1e6  # metres per database unit -> um
        elif rtype == BGNSTR:
            cur = None
        elif rtype == STRNAME:
            name = pl.rstrip(b"\0").decode("ascii", "replace")
            cur = cells.setdefault(name, Cell(name))
        elif rtype == ENDSTR:
            cur = None
        elif rtype in ELEMENTS:
            el = {"type": rtype, "width": 0, "pathtype": 0, "bgn": 0, "end": 0, "strans": 0,
                  "mag": 1.0, "angle": 0.0}
        elif el is not None and rtype == XY:
            el["xy"] = _points(pl)
        elif el is not None and rtype == WIDTH:
            el["width"] = _ints(pl)[0]
        elif el is not None and rtype == PATHTYPE:
            el["pathtype"] = _ints(pl, 2)[0]
        elif el is not None and rtype == BGNEXTN:
            el["bgn"] = _ints(pl)[0]
        elif el is not None and rtype == ENDEXTN:
            el["end"] = _ints(pl)[0]
        elif el is not None and rtype == SNAME:
            el["sname"] = pl.rstrip(b"\0").decode("ascii", "replace")
        elif el is not None and rtype == STRANS:
            el["strans"] = _ints(pl, 2)[0] & 0xFFFF
        elif el is not None and rtype == MAG:
            el["mag"] = real8(pl)
        elif el is not None and rtype == ANGLE:
            el["angle"] = real8(pl)
        elif el is not None and rtype == COLROW:
            el["cols"], el["rows"] = _ints(pl, 2)
        elif el is not None and rtype == ENDEL:
            if cur is None:
                raise GdsReadError("an element outside a structure")
            _add(cur, el)
            el = None
    if dbu_um is None:
        raise GdsReadError("no UNITS record")
    return cells, dbu_um


def _add(cell: Cell, el: dict) -> None:
    t, xy = el["type"], el.get("xy")
    if not xy:
        raise GdsReadError(f"{cell.name}: an element of record type {t:#04x} without XY")
    if t in (BOUNDARY, BOX, NODE):
        cell.shapes = _union(cell.shapes, _box_of(xy))
    elif t == TEXT:
        cell.shapes = _union(cell.shapes, _box_of(xy[:1]))  # a label is its point
    elif t == PATH:
        # the outline lives on the integer grid of database units, as in any layout database
        outline = [(round(x), round(y)) for x, y in path_outline(xy, el["width"], el["pathtype"], el["bgn"], el["end"])]
        cell.shapes = _union(cell.shapes, _box_of(outline))
    else:
        ref = Ref(name=el["sname"], origin=xy[0], reflect=bool(el["strans"] & REFLECT_X),
                  mag=el["mag"], angle_deg=el["angle"])
        if t == AREF:
            if len(xy) != 3:
                raise GdsReadError(f"{cell.name}: AREF of {el['sname']} with {len(xy)} points, not 3")
            ref.cols, ref.rows = el["cols"], el["rows"]
            (x0, y0), (xc, yc), (xr, yr) = xy
            ref.col_step = ((xc - x0) / ref.cols, (yc - y0) / ref.cols)
            ref.row_step = ((xr - x0) / ref.rows, (yr - y0) / ref.rows)
        cell.refs.append(ref)


def cell_box(cells: dict[str, Cell], name: str, _memo: dict | None = None, _path: tuple = ()) -> Box | None:
    """The box of a cell with everything it references (database units)."""
    memo = {} if _memo is None else _memo
    if name in memo:
        return memo[name]
    if name in _path:
        raise GdsReadError(f"cell {name} references itself ({' -> '.join(_path + (name,))})")
    if name not in cells:
        raise GdsReadError(f"a reference to cell {name}, which the stream does not define")
    cell = cells[name]
    box = cell.shapes
    for r in cell.refs:
        child = cell_box(cells, r.name, memo, _path + (name,))
        if child is None:
            continue
        corners = [r.transform(x, y) for x in (child[0], child[2]) for y in (child[1], child[3])]
        placed = _box_of(corners)
        # an array spans from its first to its last placement along both steps
        far_c = ((r.cols - 1) * r.col_step[0], (r.cols - 1) * r.col_step[1])
        far_r = ((r.rows - 1) * r.row_step[0], (r.rows - 1) * r.row_step[1])
        for dx, dy in ((0, 0), far_c, far_r, (far_c[0] + far_r[0], far_c[1] + far_r[1])):
            box = _union(box, (placed[0] + dx, placed[1] + dy, placed[2] + dx, placed[3] + dy))
    if box is not None:  # a cell's box is in whole database units (a turned child's corners rounded)
        box = tuple(round(v) for v in box)
    memo[name] = box
    return box


# KLayout writes the context of its library and PCell cells as a structure of this
# name (references with properties, no geometry) and hides it again on reading: it
# is not a cell of the design.
KLAYOUT_CONTEXT = "$$$CONTEXT_INFO$$$"


def top_cells(cells: dict[str, Cell]) -> list[str]:
    """Cells no design cell references."""
    used = {r.name for c in cells.values() if c.name != KLAYOUT_CONTEXT for r in c.refs}
    return sorted(n for n in cells if n not in used and n != KLAYOUT_CONTEXT)


def gds_bbox_um(path: str | Path) -> Box:
    """(left, bottom, right, top) in um of the one top cell of a GDSII file."""
    cells, dbu_um = read_cells(Path(path).read_bytes())
    tops = top_cells(cells)
    if len(tops) != 1:
        raise GdsReadError(f"{path}: expected one top cell, found {tops}")
    box = cell_box(cells, tops[0])
    if box is None:
        raise GdsReadError(f"{path}: top cell {tops[0]} is empty")
    # database units are integers: round the transformed corners back onto them
    return tuple(round(v) * dbu_um for v in box)


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python -m kobias.signoff.gds_bbox FILE.gds", file=sys.stderr)
        return 2
    try:
        x0, y0, x1, y1 = gds_bbox_um(args[0])
    except (OSError, GdsReadError) as e:
        print(f"kobias.signoff.gds_bbox: {e}", file=sys.stderr)
        return 2
    print(f"{x0:.4f} {y0:.4f} {x1:.4f} {y1:.4f} um, {x1 - x0:.4f} x {y1 - y0:.4f} = {(x1 - x0) * (y1 - y0):.2f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
