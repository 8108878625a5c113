"""Planted width and spacing cases for each metal layer, for the DRC tests (tests/test_drc_layers.py).

For Metal1..Metal5, TopMetal1 and TopMetal2 the kit's deck has a minimum width rule
(M1.a, Mn.a, TM1.a, TM2.a) and a minimum space-or-notch rule (M1.b, Mn.b, TM1.b,
TM2.b). Nothing here is retyped from the kit:
- the rule values are the deck's own, from its default rule file
  (kobias.signoff.drc.deck_rule_values: rule_decks/sg13g2_tech_default.json, which
  wins over the PCell library's in the deck's get_drc_values);
- the GDS layers are read from the deck's layer definitions
  (rule_decks/layers_def.drc, 'metal1_drw = get_polygons(8, 0)').
The names of the values follow the deck (beol/5_16_metal1.drc reads M1_a/M1_b,
5_17_metaln.drc reads Mn_a/Mn_b for Metal2..5 and names its markers M2.a..M5.b,
5_22_topmetal1.drc TM1_a/TM1_b, 5_25_topmetal2.drc TM2_a/TM2_b).

One cell ('metal_rules') holds all 14 cases, each in its own 60 um square, far
from the others; each case is drawn either one 5 nm grid step past the rule
(width - 5 nm, space - 5 nm: exactly one marker of that rule) or at the rule's own
value (no marker). The sizes across the tested dimension keep every other rule
quiet; why each holds is beside it and checked against the deck's values
(check_quiet), so a kit update that moves those rules shows up as an error here
rather than as a stray marker.
"""
from __future__ import annotations

import re
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from pathlib import Path

from kobias.signoff import kit

GRID_NM = 5  # the kit's drawing grid (geometry/3_1_offgrid.drc: 0.005 um)
PITCH_NM = 60_000  # one case per 60 um square: > 10x the largest spacing rule involved (TM2.bR 5 um)

# (layer name, its variable in layers_def.drc, marker prefix, key prefix in the rule file)
METALS = (
    ("Metal1", "metal1_drw", "M1", "M1_"),
    ("Metal2", "metal2_drw", "M2", "Mn_"),
    ("Metal3", "metal3_drw", "M3", "Mn_"),
    ("Metal4", "metal4_drw", "M4", "Mn_"),
    ("Metal5", "metal5_drw", "M5", "Mn_"),
    ("TopMetal1", "topmetal1_drw", "TM1", "TM1_"),
    ("TopMetal2", "topmetal2_drw", "TM2", "TM2_"),
)

# Sizes across the tested dimension, in nm (the tested dimension is the deck's value).
# Metal1..5: the width case is a line 2 um long: its area (>= 0.155 x 2 = 0.31 um2)
# is over the min-area rules M1.d (0.09) and Mn.d (0.144). The space case is two
# 0.6 um squares: area 0.36 um2, and their parallel run of 0.6 um is under the
# wide-line rules' run limit (M1.e/Mn.e: run more than 1.0 um; M*.f: 10 um).
# TopMetal1/2 (no area or wide-line rule but TM2.bR: lines wider than 5 um over a
# run of more than 50 um): a 20 um line and two 4 um squares.
THIN_LENGTH_NM, THIN_BLOCK_NM = 2_000, 600
TOP_LENGTH_NM, TOP_BLOCK_NM = 20_000, 4_000


@dataclass(frozen=True)
class MetalRules:
    """One layer's minimum width and space, as the kit's deck checks them."""

    layer: str  # Metal1 ... TopMetal2
    gds: tuple[int, int]  # (layer, datatype) the deck reads
    width_rule: str  # marker name, e.g. 'M1.a'
    width_nm: int
    space_rule: str  # e.g. 'M1.b'
    space_nm: int
    length_nm: int  # width case: the line's length
    block_nm: int  # space case: side of each of the two squares


def _nm(value_um: float, what: str) -> int:
    nm = round(value_um * 1000)
    if abs(nm - value_um * 1000) > 1e-6 or nm % GRID_NM:
        raise ValueError(f"{what} = {value_um} um is not on the {GRID_NM} nm grid")
    return nm


def deck_layers() -> dict[str, tuple[int, int]]:
    """'metal1_drw' -> (8, 0): the drawing layers as the kit's deck defines them."""
    path = kit.klayout_tech() / "tech" / "drc" / "rule_decks" / "layers_def.drc"
    try:
        text = path.read_text()
    except OSError as exc:
        raise kit.KitMissing(f"nokit: deck layer definitions {path} not readable: {exc}") from exc
    return {m[1]: (int(m[2]), int(m[3]))
            for m in re.finditer(r"^(\w+)\s*=\s*get_polygons\((\d+),\s*(\d+)\)", text, re.M)}


def metal_rules(values: dict[str, float] | None = None) -> list[MetalRules]:
    """The seven layers' width and space rules with the deck's values and layers."""
    if values is None:
        from kobias.signoff.drc import deck_rule_values

        values = deck_rule_values()
    layers = deck_layers()
    rules = []
    for layer, var, prefix, key in METALS:
        top = prefix.startswith("TM")
        rules.append(MetalRules(
            layer=layer, gds=layers[var],
            width_rule=f"{prefix}.a", width_nm=_nm(values[f"{key}a"], f"{key}a"),
            space_rule=f"{prefix}.b", space_nm=_nm(values[f"{key}b"], f"{key}b"),
            length_nm=TOP_LENGTH_NM if top else THIN_LENGTH_NM,
            block_nm=TOP_BLOCK_NM if top else THIN_BLOCK_NM))
    check_quiet(rules, values)
    return rules


def check_quiet(rules: list[MetalRules], values: dict[str, float]) -> None:
    """Refuse sizes at which a rule other than the targeted one could fire."""
    for r in rules:
        problems = []
        if r.length_nm <= 2 * r.width_nm or r.block_nm <= r.width_nm:
            problems.append("a case is not longer than its width rule")
        if r.width_rule.startswith("M"):
            area = "M1_d" if r.width_rule == "M1.a" else "Mn_d"
            key = "M1_" if r.width_rule == "M1.a" else "Mn_"
            if (r.width_nm - GRID_NM) * r.length_nm / 1e6 <= values[area]:
                problems.append(f"width line under min area {area}")
            if r.block_nm ** 2 / 1e6 <= values[area]:
                problems.append(f"space squares under min area {area}")
            if r.block_nm / 1000 >= values[f"{key}e_cr"]:
                problems.append(f"space squares' run reaches the wide-line run {key}e_cr")
        if r.width_rule == "TM2.a" and (r.block_nm / 1000 >= values["TM2_bR_w"]
                                        and r.length_nm / 1000 >= values["TM2_bR_cr"]):
            problems.append("TopMetal2 case reaches TM2.bR")
        if max(r.length_nm, 2 * r.block_nm + r.space_nm) * 2 > PITCH_NM:
            problems.append("a case does not fit in half its square")
        if problems:
            raise ValueError(f"{r.layer}: {'; '.join(problems)}")


def case_origin(row: int, col: int) -> tuple[int, int]:
    """Lower-left corner (nm) of case (row = layer, col 0 width, 1 space)."""
    return col * PITCH_NM, row * PITCH_NM


def draw(path: str | Path, past: set[str], rules: list[MetalRules] | None = None
         ) -> tuple[Path, dict[str, tuple[float, float, float, float]]]:
    """Write a GDS (cell 'metal_rules') with every layer's width and space case:
    those named in `past` one grid step past the rule, the rest at the rule's value.
    Returns the GDS and, per rule, the bounding box (um) of its case's shapes."""
    import klayout.db as kdb

    rules = metal_rules() if rules is None else rules
    unknown = past - {n for r in rules for n in (r.width_rule, r.space_rule)}
    if unknown:
        raise ValueError(f"no case for rule(s) {sorted(unknown)}")
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("metal_rules")
    boxes: dict[str, tuple[float, float, float, float]] = {}
    for row, r in enumerate(rules):
        shapes = top.shapes(ly.layer(*r.gds))
        # width case: one line, r.length_nm long (x), width_nm (- 5 nm) wide (y)
        x0, y0 = case_origin(row, 0)
        w = r.width_nm - (GRID_NM if r.width_rule in past else 0)
        line = kdb.Box(x0, y0, x0 + r.length_nm, y0 + w)
        shapes.insert(line)
        boxes[r.width_rule] = (line.left / 1e3, line.bottom / 1e3, line.right / 1e3, line.top / 1e3)
        # space case: two squares side by side, space_nm (- 5 nm) apart
        x0, y0 = case_origin(row, 1)
        g = r.space_nm - (GRID_NM if r.space_rule in past else 0)
        b = r.block_nm
        shapes.insert(kdb.Box(x0, y0, x0 + b, y0 + b))
        shapes.insert(kdb.Box(x0 + b + g, y0, x0 + 2 * b + g, y0 + b))
        boxes[r.space_rule] = (x0 / 1e3, y0 / 1e3, (x0 + 2 * b + g) / 1e3, (y0 + b) / 1e3)
    opt = kdb.SaveLayoutOptions()
    opt.gds2_write_timestamps = False  # one layout, one set of bytes
    ly.write(str(path), opt)
    return Path(path), boxes


@dataclass(frozen=True)
class Marker:
    rule: str
    edges: tuple[tuple[float, float, float, float], ...]  # (x1, y1, x2, y2) um


_EDGE = re.compile(r"\(([-\d.e]+),([-\d.e]+);([-\d.e]+),([-\d.e]+)\)")


def markers(lyrdb: Path) -> list[Marker]:
    """Every item of a KLayout report database with the edges of its marker (um)."""
    root = ET.parse(lyrdb).getroot()
    found = []
    for item in root.iter("item"):
        rule = item.findtext("category", default="?").strip().replace("'", "")
        edges = []
        for value in item.iter("value"):
            edges += [tuple(float(v) for v in m.groups()) for m in _EDGE.finditer(value.text or "")]
        found.append(Marker(rule, tuple(edges)))
    return found


def marker_gap(marker: Marker) -> float:
    """The distance (um) between the two parallel edges of an edge-pair marker of a
    width or space check on axis-parallel boxes."""
    if len(marker.edges) != 2:
        raise ValueError(f"{marker.rule}: marker is not an edge pair: {marker.edges}")
    (ax1, ay1, ax2, ay2), (bx1, by1, bx2, by2) = marker.edges
    if ay1 == ay2 and by1 == by2:
        return abs(ay1 - by1)
    if ax1 == ax2 and bx1 == bx2:
        return abs(ax1 - bx1)
    raise ValueError(f"{marker.rule}: edges are not axis-parallel: {marker.edges}")
