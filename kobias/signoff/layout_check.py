"""The layout check of a driver block, read from its GDS: guard ring and floorplan.

  guard ring   a closed, contacted p+ ring around every device (layout.check_guard_ring)
  centroid     the units' emitters' centroid on the mirror reference's (bias_ref's
               emitters): within CENTROID_TOL in both axes for even N, within half
               the units' pitch across the row for odd N (one unit more on one side)
  slots        the units' and dummies' HBTs on one pitch on each side of the
               reference, the innermost at the same distance on both sides, and a
               dummy at each end of the row
  size         the block's bounding box: width, height, area, aspect ratio (printed)
  in/out       no metal of the input (rfin, and the units' base line) lies over or
               under metal of the output (rfout) without vss metal on a layer between
               them (IO_PAIRS): such a plate couples the output back to the input (the
               unit's Metal4 base track over its cascode's Metal3 drain plate, 14 um2 a
               unit, gave 2.1 fF a unit and |S12| -51 dB at N=8 extracted, against the
               schematic's -80 dB). Nets from the GDS's metal (Metal1..TopMetal1 and
               their vias) and the top's pin labels; the base line is the one unnamed
               net that reaches the most unit_cell instances of those that reach the
               bias_cell (its feed; the cascodes' gate line vg, unnamed too and at
               every unit, reaches the decap_cell instead).

Positions are the centres of the emitter windows (EmWind) under each instance of
unit_cell, dummy_cell and bias_ref in the top cell, in block coordinates.

Every distance is held against its limit in whole nanometres (the GDS's database
unit; the kit's grid is 5 nm and each limit here is a whole number of grid steps):
both the measured distance and the limit are rounded to whole nm (half away from
zero) before they are compared, so a limit holds as written (odd N: twice the
distance against the pitch, both in whole nm, so half an odd pitch is not rounded).
In um, floating point put a reference moved exactly 0.010 um (two grid steps,
CENTROID_TOL_UM) at -0.010000000000003784 um, past 0.010; in nm it is -10, at the
limit of 10. A distance that is no whole number of nm (a mean of positions) is
rounded likewise, by less than half a nm. The verdict reports the distances as
compared (whole nm, written in um).

python -m kobias.signoff.layout_check GDS OUT_DIR  writes OUT_DIR/layout.json (with
the sha256 of the GDS it judged); exit 0 when every check passes, 1 when one fails,
2 when the GDS cannot be read as a driver block.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from dataclasses import asdict, dataclass, field
from pathlib import Path

import klayout.db as db

from ..interface import GROUND
from ..provenance import record

GRID_NM = 5  # the kit's manufacturing grid
CENTROID_TOL_UM = 0.01  # two grid steps: what snapping the reference's position leaves
# metal stack bottom-up (GDS layer, datatype), the vias between, label datatype
IO_METALS = ((8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0))
IO_VIAS = ((19, 0), (29, 0), (49, 0), (66, 0), (125, 0))
LABEL_DT = 25
# input net, output net: their metals must not face each other unshielded. (base and
# rfin face each other by design: C2, the coupling MIM, is such a plate.)
IO_PAIRS = (("base", "rfout"), ("rfin", "rfout"))
IO_OVERLAP_MAX_UM2 = 0.0
SLOT_TOL_UM = 0.01
EMWIND = (33, 0)


def nm(x_um: float) -> int:
    """A distance in um as whole nm, rounded half away from zero (so that the rounding
    is the same on both sides of zero); ValueError for a non-finite one."""
    if not math.isfinite(x_um):
        raise ValueError(f"distance {x_um!r} um is no number")
    v = abs(x_um) * 1000.0
    return int(math.copysign(math.floor(v + 0.5), x_um)) if v else 0


# each limit a whole number of grid steps (checked here, so that an edit that breaks it fails at import)
if any(nm(t) % GRID_NM for t in (CENTROID_TOL_UM, SLOT_TOL_UM)):
    raise ImportError("kobias.signoff.layout_check: a limit off the kit's 5 nm grid")


class LayoutCheckError(ValueError):
    """A GDS that is not a driver block (no top cell, no units, no reference)."""


@dataclass
class Floor:
    """What the check reads from the GDS."""
    units: list[tuple[float, float]]    # each unit's emitter centre, um
    dummies: list[tuple[float, float]]
    reference: tuple[float, float]      # bias_ref's emitters' centroid
    bbox: tuple[float, float, float, float]


@dataclass
class Verdict:
    ok: bool
    problems: list[str] = field(default_factory=list)
    n_units: int = 0
    centroid_dx_um: float = float("nan")
    centroid_dy_um: float = float("nan")
    centroid_tol_x_um: float = float("nan")
    pitch_um: float = float("nan")
    width_um: float = 0.0
    height_um: float = 0.0
    area_um2: float = 0.0
    aspect: float = 0.0
    guard_ring: list[str] = field(default_factory=list)
    io_overlap_um2: dict[str, float] = field(default_factory=dict)  # 'base/rfout': unshielded um2


def _emitters(ly: db.Layout, cell: db.Cell) -> list[db.DPoint]:
    idx = ly.find_layer(*EMWIND)
    if idx is None:
        return []
    reg = db.Region(cell.begin_shapes_rec(idx)).merged()
    return [p.bbox().center().to_dtype(ly.dbu) for p in reg.each()]


def read_floor(gds: str | Path) -> Floor:
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except Exception as e:
        raise LayoutCheckError(f"cannot read {gds}: {e}") from None
    tops = ly.top_cells()
    if len(tops) != 1:
        raise LayoutCheckError(f"{gds}: expected one top cell, found {[c.name for c in tops]}")
    top = tops[0]
    found: dict[str, list[tuple[float, float]]] = {"unit_cell": [], "dummy_cell": [], "bias_ref": []}
    for inst in top.each_inst():
        name = inst.cell.name
        if name not in found:
            continue
        pts = [inst.dcplx_trans * p for p in _emitters(ly, inst.cell)]
        if not pts:
            raise LayoutCheckError(f"{gds}: {name} has no emitter window")
        found[name].append((sum(p.x for p in pts) / len(pts), sum(p.y for p in pts) / len(pts)))
    if not found["unit_cell"] or len(found["bias_ref"]) != 1:
        raise LayoutCheckError(f"{gds}: a driver block has units and one bias_ref; found "
                               f"{len(found['unit_cell'])} unit_cell, {len(found['bias_ref'])} bias_ref")
    b = top.dbbox()
    return Floor(found["unit_cell"], found["dummy_cell"], found["bias_ref"][0], (b.left, b.bottom, b.right, b.top))


def judge(fl: Floor) -> Verdict:
    """The floorplan checks on positions (no ring): see the module's docstring."""
    n = len(fl.units)
    rx, ry = fl.reference
    x0, y0, x1, y1 = fl.bbox
    w, h = x1 - x0, y1 - y0
    v = Verdict(ok=True, n_units=n, width_um=w, height_um=h, area_um2=w * h,
                aspect=max(w, h) / min(w, h) if min(w, h) > 0 else float("inf"))
    slots = sorted([(x, "unit") for x, _ in fl.units] + [(x, "dummy") for x, _ in fl.dummies])
    left = [s for s in slots if s[0] < rx][::-1]   # outward from the reference
    right = [s for s in slots if s[0] > rx]
    steps = [abs(b[0] - a[0]) for side in (left, right) for a, b in zip(side, side[1:])]
    if not left or not right or not steps:
        v.problems.append(f"the row needs HBTs on both sides of the reference and two on one side: "
                          f"{len(left)} left, {len(right)} right")
    else:
        pitch_nm = max(nm(s) for s in steps)  # the largest step
        v.pitch_um = pitch_nm / 1000
        bad = [s for s in steps if abs(nm(s) - pitch_nm) > nm(SLOT_TOL_UM)]
        if bad:
            v.problems.append(f"slots not on one pitch: steps {sorted(nm(s) / 1000 for s in steps)} um "
                              f"(limit {SLOT_TOL_UM} um from the largest)")
        a_l, a_r = rx - left[0][0], right[0][0] - rx
        if abs(nm(a_l - a_r)) > 2 * nm(CENTROID_TOL_UM):  # what the reference CENTROID_TOL_UM off makes
            v.problems.append(f"innermost HBTs {nm(a_l) / 1000:.3f} um left and {nm(a_r) / 1000:.3f} um right of "
                              f"the reference (limit {2 * CENTROID_TOL_UM:.3f} um apart)")
        for side, what in ((left, "left"), (right, "right")):
            if side[-1][1] != "dummy":
                v.problems.append(f"no dummy at the {what} end of the row")
        if len(fl.dummies) != 2:
            v.problems.append(f"{len(fl.dummies)} dummies, not one at each end")
    cx = sum(x for x, _ in fl.units) / n
    cy = sum(y for _, y in fl.units) / n
    dx_nm, dy_nm = nm(cx - rx), nm(cy - ry)
    v.centroid_dx_um, v.centroid_dy_um = dx_nm / 1000, dy_nm / 1000
    # odd N: half the pitch (whole nm; twice the distance against the pitch, so an odd
    # pitch in nm is not rounded either way)
    if n % 2 == 0:
        v.centroid_tol_x_um = CENTROID_TOL_UM
        inside_x = abs(dx_nm) <= nm(CENTROID_TOL_UM)
    else:
        v.centroid_tol_x_um = v.pitch_um / 2  # NaN without a pitch: fails below
        inside_x = math.isfinite(v.pitch_um) and 2 * abs(dx_nm) <= nm(v.pitch_um)
    if not inside_x:
        v.problems.append(f"units' centroid {v.centroid_dx_um:+.3f} um from the reference across the row "
                          f"(limit {v.centroid_tol_x_um:.4g} um for N={n})")
    if not abs(dy_nm) <= nm(CENTROID_TOL_UM):
        v.problems.append(f"units' centroid {v.centroid_dy_um:+.3f} um from the reference along the row's "
                          f"height (limit {CENTROID_TOL_UM} um)")
    v.ok = not v.problems
    return v


def io_nets(gds: str | Path) -> tuple[dict[str, list[db.Region]], float, list[str]]:
    """The block's top nets by name from its metal (a Region per IO_METALS layer, in
    database units), the dbu, and what could not be told. Named by the top's labels;
    'base' is the one unnamed net reaching the most unit_cell instances of those that
    reach the bias_cell instance (the base line's feed)."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    units = [inst.bbox() for inst in top.each_inst() if inst.cell.name == "unit_cell"]
    feeds = [inst.bbox() for inst in top.each_inst() if inst.cell.name == "bias_cell"]
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    ms = [l2n.make_polygon_layer(ly.layer(*m), f"m{i}") for i, m in enumerate(IO_METALS)]
    vs = [l2n.make_polygon_layer(ly.layer(*v), f"v{i}") for i, v in enumerate(IO_VIAS)]
    for i, m in enumerate(ms):
        l2n.connect(m)
        l2n.connect(m, l2n.make_text_layer(ly.layer(IO_METALS[i][0], LABEL_DT), f"t{i}"))
    for i, v in enumerate(vs):
        l2n.connect(v)
        l2n.connect(ms[i], v)
        l2n.connect(v, ms[i + 1])
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    nets: dict[str, list[db.Region]] = {}
    unnamed: list[tuple[int, list[db.Region]]] = []
    for n in circuit.each_net():
        rs = [l2n.shapes_of_net(n, m, True).merged() for m in ms]
        if n.name:
            nets.setdefault(n.name, [db.Region() for _ in ms])
            for k, r in enumerate(rs):
                nets[n.name][k] += r
            continue
        every = db.Region()
        for r in rs:
            every += r
        if any(not (every & db.Region(b)).is_empty() for b in feeds):
            unnamed.append((sum(not (every & db.Region(u)).is_empty() for u in units), rs))
    problems = []
    reach = sorted((k for k, _ in unnamed), reverse=True)
    if not reach or reach[0] == 0 or (len(reach) > 1 and reach[1] == reach[0]):
        problems.append(f"no one unnamed net of the bias_cell reaches the most units (the base line): "
                        f"reaches {reach[:3]}")
    else:
        nets["base"] = max(unnamed, key=lambda t: t[0])[1]
    return nets, ly.dbu, problems


def io_overlaps(nets: dict[str, list[db.Region]], pairs=IO_PAIRS) -> dict[str, db.Region]:
    """'a/b' -> where a metal of net a lies over or under one of net b (plan view) with
    no vss metal on a layer between them."""
    out = {}
    for a, b in pairs:
        g = nets.get(GROUND, [db.Region() for _ in IO_METALS])
        bad = db.Region()
        for i, ra in enumerate(nets[a]):
            for j, rb in enumerate(nets[b]):
                if i == j:
                    continue
                ov = ra & rb
                for k in range(min(i, j) + 1, max(i, j)):
                    ov -= g[k]
                bad += ov
        out[f"{a}/{b}"] = bad.merged()
    return out


def check_io(gds: str | Path) -> tuple[dict[str, float], list[str]]:
    """The unshielded overlap (um2) of each IO_PAIRS pair and the problems."""
    nets, dbu, problems = io_nets(gds)
    missing = sorted({n for p in IO_PAIRS for n in p} - set(nets))
    if missing:
        return {}, problems + [f"in/out: no net {', '.join(missing)} in the metal"]
    areas = {}
    for pair, reg in io_overlaps(nets).items():
        areas[pair] = reg.area() * dbu * dbu
        if areas[pair] > IO_OVERLAP_MAX_UM2:
            where = "; ".join(f"({b.left * dbu:.2f}, {b.bottom * dbu:.2f}; {b.right * dbu:.2f}, {b.top * dbu:.2f})"
                              for b in [p.bbox() for p in reg.each()][:4])
            problems.append(f"in/out: {pair} metals face each other unshielded over {areas[pair]:.3f} um2 "
                            f"(limit {IO_OVERLAP_MAX_UM2} um2) at {where} um")
    return areas, problems


def check_layout(gds: str | Path) -> Verdict:
    """Guard ring, floorplan and input/output separation of a driver block's GDS."""
    from ..layout.guard import check_guard_ring

    v = judge(read_floor(gds))
    v.guard_ring = check_guard_ring(str(gds))
    v.problems += [f"guard ring: {p}" for p in v.guard_ring]
    v.io_overlap_um2, io_problems = check_io(gds)
    v.problems += io_problems
    v.ok = not v.problems
    return v


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m kobias.signoff.layout_check", description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("out_dir")
    a = ap.parse_args(argv)
    out = Path(a.out_dir)
    out.mkdir(parents=True, exist_ok=True)
    verdict = out / "layout.json"
    if verdict.exists():
        verdict.unlink()  # a failed run leaves no verdict of an earlier one
    inputs = record(gds=Path(a.gds))
    try:
        v = check_layout(a.gds)
    except LayoutCheckError as e:
        print(f"kobias.signoff.layout_check: {e}", file=sys.stderr)
        return 2
    if record(gds=Path(a.gds)) != inputs:
        print(f"kobias.signoff.layout_check: {a.gds} changed during the check", file=sys.stderr)
        return 2
    body = {**asdict(v), "gds": str(a.gds), "inputs": inputs}
    tmp = out / "layout.json.tmp"
    tmp.write_text(json.dumps(body, indent=1) + "\n")
    tmp.replace(verdict)
    word = "PASS" if v.ok else "FAIL"
    io = ", ".join(f"{k} {a:.3f}" for k, a in v.io_overlap_um2.items())
    print(f"LAYOUT CHECK {word}: N={v.n_units}, units' centroid {v.centroid_dx_um:+.4f} / {v.centroid_dy_um:+.4f} um "
          f"from the reference (limit {v.centroid_tol_x_um:.3f} um across), pitch {v.pitch_um:.2f} um, "
          f"{v.width_um:.1f} x {v.height_um:.1f} um = {v.area_um2:.0f} um2, aspect {v.aspect:.2f}; "
          f"unshielded in/out metal (um2): {io or '-'}")
    for p in v.problems:
        print(f"  {p}")
    return 0 if v.ok else 1


if __name__ == "__main__":
    sys.exit(main())
