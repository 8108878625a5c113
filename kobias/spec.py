"""The specification as data: load spec/driver.yaml, hold measured figures against it.

Spec file: spec/driver.yaml; its header documents every row field. `load_spec(path)`
returns a `Spec` or raises `SpecError` with the file, the row and what is wrong.

Row kinds: binding (a row of the brief's binding list; gates), spine (the project's
own N=1 and N=8 rows; gate like binding rows), stretch (the brief's stretch rows:
printed, gate nothing) and info (a figure printed beside the rows: no brief figure,
no limit, not from the brief, gates nothing; `sense` only picks which end of its
measurements is printed, strict is false).

Limits never move. The first milestone fixed them; there is no revision field and no
revision step. A binding row's limit is the figure of its brief words; a stretch or
spine row's limit, sense, strictness, unit, measure and N are those of the frozen
table in kobias/limits.py, which the loader reads itself: a spec that differs, lacks
a row of the table or adds a binding, stretch or spine row the table does not name is
refused.

The package sweep (issue 24): the spec's top-level `package` section names the lead
inductances the rows measuring pkg_kmin and pkg_mu_min (PACKAGE_MEASURES) are swept over
(PackageSweep; kobias.package.sweep_points builds the points): exactly {pins, pin_nh,
ground_nh}, pins every port of kobias.interface but the ground, each once, pin_nh and
ground_nh non-empty lists of distinct positive inductances in nH. A spec with such rows
and no section, or with a malformed one, is refused in one line.

The brief's own words: each binding row quotes its line of the brief's list 'Binding
rows for N=8, at 900 MHz' in `brief_row` (e.g. "NF <= 6 dB"; only binding rows have
it). `parse_brief_row` reads it as  NAME RELATION NUMBER [UNIT] [from A to B FUNIT]:
  RELATION  >= -> sense min, strict false;  > -> min, strict;
            <= -> max, strict false;        < -> max, strict
  NUMBER    the brief's figure ("+6" = 6), which must equal the row's `brief`
  UNIT      written right after the number (with or without a space): one of UNITS
            but '1' ("25%", "15 dB", "6 dBm", "12 mA"); none -> '1' (dimensionless)
  band      "from 0.1 to 5 GHz" (Hz/kHz/MHz/GHz) -> frequency_hz [1e8, 5e9]; no band
            in the words -> frequency_hz must not be a band
The loader refuses a binding row whose sense, strict, brief, limit, unit or band
differs from its words (limit and brief must equal the words' figure), so a flipped
sense (NF with sense min) or a moved limit (gain 14.99 dB) cannot load, and words
other than those kobias/limits.py holds for the row. tests/test_spec.py holds those
words against the brief file itself.

Figures file (build/nN/figures.json), written by kobias/figures.py for one build of
N units: a JSON object, measure name -> one measurement or a list of measurements.

    {
      "icq_ma": [
        {"value": 1.21, "unit": "mA",
         "conditions": {"units": 1, "corner": "typ", "temp_c": 27, "view": "schematic"}},
        {"value": 1.25, "unit": "mA",
         "conditions": {"units": 1, "corner": "typ", "temp_c": 27, "view": "extracted"}}
      ],
      "pex_icq_delta_pct": {"value": 3.2, "unit": "%",
                            "conditions": {"units": 1, "corner": "typ", "temp_c": 27}}
    }

- Keys that begin with '_' are reserved for what the benches record beside the
  figures (e.g. "_inputs": the sha256 of the netlists the figures came from); the
  checker skips them: they are neither measurements nor UNUSED, and not checked.
- Keys are the rows' `measure` names (equal to the row id for the brief's rows; the
  N=1 spine rows reuse them: row n1_icq_ma measures icq_ma). A key that names no row
  for this N is listed as UNUSED in the printout.
- "value": a finite number in the row's unit, as the bench measured it: for a band row
  (kmin) the band's worst, for agreement rows the absolute difference.
- "unit": required, non-empty text; it must equal the row's unit ("1" = dimensionless);
  a figure without its unit (no "unit", null or "") is refused (one line, exit 2), and
  a mismatch is an error, not a conversion.
- "conditions": must hold "units" (= N of the build, so a file of another build is
  refused) and the row's coverage axes: "corner" (a name from the spec's `corners`),
  "temp_c" (number, C), "view" ("schematic" or "extracted"; the spec's `extraction`).
  Other keys (e.g. "f_min_hz" of K's minimum) are printed, not checked.

`check(spec, figures, units)` applies the rows whose `units` hold N. A gating row
(binding or spine) is PASS only when every combination of its axes was measured and
the worst measurement (lowest for sense min, highest for sense max) is inside the
limit: >= / > for min, <= / < for max (strict rows exclude the limit itself). Anything
else - no figure, a combination not measured - is NOT-YET-MET. Stretch and info rows
print MEASURED / NOT-MEASURED, gate nothing and never stand in the NOT-YET-MET list.

The brief's deliverables (spec/deliverables.yaml, kobias/deliverables.py): views per
N, leaf cells, benches, figures, sign-off, datasheet, planted faults, hand analysis and
the next release's items, each with the evidence that shows it built (a file of the
build, a figure in figures.json, a test that PASSED in the latest test record
BUILD/tests/junit.xml that `make test` writes, or every gating row of an N met).

CLI:
    python -m kobias.spec --figures build/n1/figures.json --units 1 [--spec FILE]
        one build: one line per row of that N, then the NOT-YET-MET list of its rows.
    python -m kobias.spec --build-dir build [--spec FILE] [--deliverables FILE]
        [--tests-record FILE]
        every N the spec names: one line per row, then one line per deliverable item
        (BUILT / NOT-BUILT and what is missing), then ONE NOT-YET-MET list holding the
        rows not met and the items not built; it reads "NOT-YET-MET: none" only when
        every row is met and every item built.
  Exit 0, or 1 when --release is given (or the spec says released: true) and the list
  is not empty; 2 on bad input (spec, deliverables file or figures).
"""
from __future__ import annotations

import argparse
import itertools
import json
import math
import re
import sys
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path
from typing import Any

import yaml

from . import limits
from .interface import GROUND, PORTS
from .limits import FrozenLimit
from .sizing import N_MAX, N_MIN, units_arg

SPEC_SCHEMA = "kobias-spec/1"
DEFAULT_SPEC = Path(__file__).resolve().parent.parent / "spec" / "driver.yaml"

KINDS = ("binding", "stretch", "spine", "info")
GATING = ("binding", "spine")
SENSES = ("min", "max")
UNITS = ("dB", "dBm", "mA", "uA", "V", "mV", "mW", "1", "%", "deg", "um2")
EXTRACTIONS = ("schematic", "extracted")
CORNER_LIBS = {  # kit corner library -> its sections that are plain corners
    "hbt": ("hbt_typ", "hbt_bcs", "hbt_wcs"),
    "mos": ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs"),
    "res": ("res_typ", "res_bcs", "res_wcs"),
    "cap": ("cap_typ", "cap_bcs", "cap_wcs"),
}
TYPICAL = "typ"
# conditions key in the spec -> key in a measurement's conditions
AXES = {"corners": "corner", "temperatures_c": "temp_c", "extraction": "view"}

ROW_FIELDS = ("id", "kind", "units", "measure", "quantity", "brief", "limit",
              "sense", "strict", "unit", "frequency_hz", "conditions")
OPTIONAL_ROW_FIELDS = ("basis", "brief_row", "milestone")
# The first milestone's decision on each binding and stretch row, kept as history:
# confirmed (a binding row at the brief's figure) or first-limit (a stretch row, which
# the brief gives no figure: the milestone set its limit, now in kobias/limits.py).
DECISIONS = ("confirmed", "first-limit")
SNAKE = re.compile(r"^[a-z][a-z0-9_]*$")
RESERVED_PREFIX = "_"  # figures.json keys beginning with it are not measures
# The package sweep (issue 24): the measures its rows name, read from the spec's top-level
# `package` section (PackageSweep), whose keys are exactly these.
PACKAGE_MEASURES = ("pkg_kmin", "pkg_mu_min")
PACKAGE_KEYS = ("pins", "pin_nh", "ground_nh")

# The brief's words for one row (see the module docstring). Units are tried longest
# first so that "dBm" is not read as "dB" plus "m"; the name may not end in < > = !
# so that "=>" or "=<" is not read as a relation.
RELATIONS = {">=": ("min", False), ">": ("min", True), "<=": ("max", False), "<": ("max", True)}
FREQ_UNITS = {"Hz": 1, "kHz": 10**3, "MHz": 10**6, "GHz": 10**9}
_NUM = r"[+-]?\d+(?:\.\d+)?"
_WORD_UNITS = "|".join(re.escape(u) for u in sorted(set(UNITS) - {"1"}, key=len, reverse=True))
_FUNITS = "|".join(sorted(FREQ_UNITS, key=len, reverse=True))
BRIEF_ROW = re.compile(
    rf"^(?P<name>\S.*?)(?<![<>=!])\s*(?P<rel>>=|<=|>|<)\s*(?P<num>{_NUM})"
    rf"(?:\s*(?P<unit>{_WORD_UNITS}))?"
    rf"(?:\s+from\s+(?P<f0>{_NUM})\s*(?P<u0>{_FUNITS})?\s+to\s+(?P<f1>{_NUM})\s*(?P<u1>{_FUNITS}))?"
    r"\s*$")


class SpecError(ValueError):
    """A spec file that is malformed or incomplete."""


class FiguresError(ValueError):
    """A figures file that does not follow the format above."""


# ---------------------------------------------------------------- data model


@dataclass(frozen=True)
class Decision:
    """The first milestone's word on one row: what was decided, the hand estimate it
    rests on (in the row's unit) and why."""
    decision: str
    estimate: float
    reason: str


@dataclass(frozen=True)
class Milestone:
    """The first milestone (brief): done once; after it the limits are fixed."""
    done: bool
    date: str
    report: str


@dataclass(frozen=True)
class BriefWords:
    """One line of the brief's binding list, read (parse_brief_row)."""
    text: str
    name: str
    sense: str
    strict: bool
    figure: float
    unit: str
    band_hz: tuple[float, float] | None

    @property
    def relation(self) -> str:
        return next(k for k, v in RELATIONS.items() if v == (self.sense, self.strict))


@dataclass(frozen=True)
class Row:
    id: str
    kind: str
    units: tuple[int, ...]
    measure: str
    quantity: str
    brief: float | None
    limit: float | None
    sense: str
    strict: bool
    unit: str
    frequency_hz: float | tuple[float, float] | None
    conditions: dict[str, Any]
    basis: str | None = None
    brief_row: str | None = None  # binding rows: the brief's own words for the row
    brief_words: BriefWords | None = None  # brief_row, read
    milestone: Decision | None = None  # the first milestone's decision (binding, stretch)

    @property
    def gates(self) -> bool:
        return self.kind in GATING

    @property
    def relation(self) -> str:
        if self.sense == "min":
            return ">" if self.strict else ">="
        return "<" if self.strict else "<="

    def inside(self, value: float) -> bool:
        """The exact comparison the brief's row states; no tolerance."""
        if self.limit is None:
            raise ValueError(f"{self.id}: no limit in force")
        if self.sense == "min":
            return value > self.limit if self.strict else value >= self.limit
        return value < self.limit if self.strict else value <= self.limit

    def margin(self, value: float) -> float:
        """Distance to the limit in the row's unit, positive = inside."""
        if self.limit is None:
            raise ValueError(f"{self.id}: no limit in force")
        return value - self.limit if self.sense == "min" else self.limit - value

    def worse(self, a: float, b: float) -> bool:
        """True if a is worse than b for this row's sense."""
        return a < b if self.sense == "min" else a > b

    def axes(self) -> dict[str, tuple]:
        """Coverage axes: measurement-conditions key -> values to be measured."""
        return {key: tuple(self.conditions[name]) for name, key in AXES.items()
                if self.conditions.get(name)}


@dataclass(frozen=True)
class PackageSweep:
    """The package sweep's values (spec/driver.yaml `package`): the pins with a lead of
    their own (every port of kobias.interface but the ground, each once), the lead
    inductances each pin is swept over and those of the ground's lead, in nH.
    kobias.package.sweep_points builds the sweep's points from them."""
    pins: tuple[str, ...]
    pin_nh: tuple[float, ...]
    ground_nh: tuple[float, ...]
    ground: str = GROUND

    def as_dict(self) -> dict:
        return {"pins": list(self.pins), "pin_nh": list(self.pin_nh), "ground_nh": list(self.ground_nh),
                "ground": self.ground}


@dataclass(frozen=True)
class Spec:
    path: str
    brief: str
    released: bool
    corners: dict[str, dict[str, str]]
    rows: tuple[Row, ...]
    milestone: Milestone | None = None
    package: PackageSweep | None = None

    def row(self, row_id: str) -> Row:
        for r in self.rows:
            if r.id == row_id:
                return r
        raise KeyError(f"no row {row_id!r} in {self.path}")

    def rows_for(self, units: int) -> tuple[Row, ...]:
        return tuple(r for r in self.rows if units in r.units)

    def unit_counts(self) -> tuple[int, ...]:
        return tuple(sorted({n for r in self.rows for n in r.units}))


# ---------------------------------------------------------------- loading


def read_yaml(path: Path, error: type[ValueError], what: str) -> Any:
    """The YAML data of a file the project reads (the spec, the deliverables); `error`
    names the file and what is wrong with it."""
    try:
        text = path.read_text()
    except OSError as e:
        raise error(f"{path}: cannot read {what}: {e.strerror}") from None
    try:
        return yaml.safe_load(text)
    except yaml.YAMLError as e:
        raise error(f"{path}: bad YAML: {e}") from None


def load_spec(path: str | Path = DEFAULT_SPEC) -> Spec:
    """Read and validate a spec file; SpecError says what is wrong and where."""
    path = Path(path)
    return parse_spec(read_yaml(path, SpecError, "spec"), str(path))


def parse_spec(data: Any, where: str = "<spec>") -> Spec:
    if not isinstance(data, dict):
        raise SpecError(f"{where}: the spec must be a mapping with schema, corners and rows")
    for key in ("schema", "brief", "released", "corners", "rows"):
        if key not in data:
            raise SpecError(f"{where}: missing top-level field '{key}'")
    if data["schema"] != SPEC_SCHEMA:
        raise SpecError(f"{where}: schema must be {SPEC_SCHEMA!r}, got {data['schema']!r}")
    if not isinstance(data["released"], bool):
        raise SpecError(f"{where}: 'released' must be true or false")
    corners = _parse_corners(data["corners"], where)
    raw_rows = data["rows"]
    if not isinstance(raw_rows, list) or not raw_rows:
        raise SpecError(f"{where}: 'rows' must be a non-empty list")
    rows = tuple(_parse_row(r, i, corners, where) for i, r in enumerate(raw_rows))
    _check_unique(rows, where)
    milestone = _milestone(data.get("milestone"), where)
    _check_decisions(rows, milestone, where)
    _check_frozen(rows, where)
    package = _package(data.get("package"), where) if "package" in data else None
    swept = [r.id for r in rows if r.measure in PACKAGE_MEASURES]
    if swept and package is None:
        raise SpecError(f"{where}: row(s) {', '.join(swept)} measure the package sweep, and the spec has "
                        f"no top-level 'package' section ({', '.join(PACKAGE_KEYS)})")
    return Spec(path=where, brief=str(data["brief"]), released=data["released"],
                corners=corners, rows=rows, milestone=milestone, package=package)


def _package(raw: Any, where: str) -> PackageSweep:
    """The `package` section: exactly {pins, pin_nh, ground_nh}; pins every port of the
    interface but the ground, each once; pin_nh and ground_nh non-empty lists of distinct
    positive inductances in nH (the ideal point, every lead at 0, is always swept)."""
    at = f"{where}: package"
    if not isinstance(raw, dict):
        raise SpecError(f"{at}: must be a mapping of {', '.join(PACKAGE_KEYS)}, got {raw!r}")
    missing = [k for k in PACKAGE_KEYS if k not in raw]
    if missing:
        raise SpecError(f"{at}: missing key(s) {', '.join(missing)} (it holds exactly {', '.join(PACKAGE_KEYS)})")
    unknown = sorted(str(k) for k in set(raw) - set(PACKAGE_KEYS))
    if unknown:
        raise SpecError(f"{at}: unknown key(s) {', '.join(unknown)} (it holds exactly {', '.join(PACKAGE_KEYS)})")
    pins = raw["pins"]
    want = [p for p in PORTS if p != GROUND]
    if not isinstance(pins, list) or not all(isinstance(p, str) for p in pins):
        raise SpecError(f"{at}: pins must be a list of the interface's port names ({' '.join(want)}), got {pins!r}")
    if GROUND in pins:
        raise SpecError(f"{at}: pins list the ground '{GROUND}'; the ground's lead is swept by ground_nh, "
                        f"pins are the other ports ({' '.join(want)})")
    strange = [p for p in pins if p not in PORTS]
    if strange:
        raise SpecError(f"{at}: pins {' '.join(strange)} are not ports of the interface ({' '.join(PORTS)})")
    dup = sorted({p for p in pins if pins.count(p) > 1})
    if dup:
        raise SpecError(f"{at}: pins {' '.join(dup)} listed more than once")
    lacking = [p for p in want if p not in pins]
    if lacking:
        raise SpecError(f"{at}: pins lack {' '.join(lacking)}: every port of the interface but the ground "
                        f"has a lead ({' '.join(want)})")
    return PackageSweep(pins=tuple(pins), pin_nh=_inductances(raw["pin_nh"], "pin_nh", at),
                        ground_nh=_inductances(raw["ground_nh"], "ground_nh", at))


def _inductances(value: Any, name: str, at: str) -> tuple[float, ...]:
    if not isinstance(value, list) or not value:
        raise SpecError(f"{at}: {name} must be a non-empty list of lead inductances in nH, got {value!r}")
    out = []
    for v in value:
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise SpecError(f"{at}: {name} holds {v!r}, not a finite number of nH")
        if v <= 0:
            raise SpecError(f"{at}: {name} holds {v!r}: a lead inductance is positive (the ideal point, "
                            f"every lead at 0 nH, is always swept)")
        out.append(float(v))
    if len(set(out)) != len(out):
        raise SpecError(f"{at}: {name} lists a value more than once: {value!r}")
    return tuple(out)


def _milestone(raw: Any, where: str) -> Milestone | None:
    if raw is None:
        return None
    at = f"{where}: milestone"
    if not isinstance(raw, dict) or set(raw) != {"done", "date", "report"}:
        raise SpecError(f"{at}: must be exactly {{done, date, report}}, got {raw!r}")
    return Milestone(done=_bool(raw["done"], "done", at), date=_text(str(raw["date"]), "date", at),
                     report=_text(raw["report"], "report", at))


def _decision(raw: Any, at: str) -> Decision:
    if not isinstance(raw, dict) or set(raw) != {"decision", "estimate", "reason"}:
        raise SpecError(f"{at}: milestone must be exactly {{decision, estimate, reason}}, got {raw!r}")
    return Decision(decision=_choice(raw["decision"], DECISIONS, "milestone decision", at),
                    estimate=_number(raw["estimate"], "milestone estimate", at),
                    reason=_text(raw["reason"], "milestone reason", at))


def _check_decisions(rows: tuple[Row, ...], milestone: Milestone | None, where: str) -> None:
    """Once the milestone is done every binding and stretch row carries its decision,
    and the decision agrees with the row: confirmed (binding, at the brief's figure)
    or first-limit (stretch)."""
    done = milestone is not None and milestone.done
    for r in rows:
        at = f"{where}: row '{r.id}'"
        if r.kind not in ("binding", "stretch"):
            if r.milestone is not None:
                raise SpecError(f"{at}: only binding and stretch rows carry a milestone decision")
            continue
        if r.milestone is None:
            if done:
                raise SpecError(f"{at}: the milestone is done, so the row needs its decision "
                                f"(milestone: {{decision, estimate, reason}})")
            continue
        want = "confirmed" if r.kind == "binding" else "first-limit"
        if r.milestone.decision != want:
            raise SpecError(f"{at}: milestone decision '{r.milestone.decision}' does not agree "
                            f"with the row (a {r.kind} row): it is '{want}'")


def _parse_corners(raw: Any, where: str) -> dict[str, dict[str, str]]:
    if not isinstance(raw, dict) or TYPICAL not in raw:
        raise SpecError(f"{where}: 'corners' must be a mapping that names '{TYPICAL}'")
    out = {}
    for name, sections in raw.items():
        if not isinstance(sections, dict) or set(sections) != set(CORNER_LIBS):
            raise SpecError(f"{where}: corner {name!r} must give exactly {sorted(CORNER_LIBS)}")
        for lib, section in sections.items():
            if section not in CORNER_LIBS[lib]:
                raise SpecError(f"{where}: corner {name!r}: {lib} section {section!r} "
                                f"is not one of {CORNER_LIBS[lib]}")
        out[str(name)] = dict(sections)
    typ = out[TYPICAL]
    if any(not typ[lib].endswith(("_typ", "_tt")) for lib in typ):
        raise SpecError(f"{where}: corner '{TYPICAL}' must use the typical sections, got {typ}")
    return out


def _parse_row(raw: Any, index: int, corners: dict, where: str) -> Row:
    at = f"{where}: row {index + 1}"
    if not isinstance(raw, dict):
        raise SpecError(f"{at}: a row must be a mapping")
    if isinstance(raw.get("id"), str):
        at = f"{where}: row '{raw['id']}'"
    missing = [f for f in ROW_FIELDS if f not in raw]
    if missing:
        raise SpecError(f"{at}: missing field(s) {', '.join(missing)}")
    if "revision" in raw:
        raise SpecError(f"{at}: field 'revision': a limit never changes (the first milestone "
                        f"fixed them, kobias/limits.py); remove the field")
    unknown = sorted(set(raw) - set(ROW_FIELDS) - set(OPTIONAL_ROW_FIELDS))
    if unknown:
        raise SpecError(f"{at}: unknown field(s) {', '.join(unknown)}")
    kind = _choice(raw["kind"], KINDS, "kind", at)
    unit = _choice(raw["unit"], UNITS, "unit", at)
    brief_row = _text(raw["brief_row"], "brief_row", at) if "brief_row" in raw else None
    row = Row(
        id=_snake(raw["id"], "id", at),
        kind=kind,
        units=_units(raw["units"], at),
        measure=_snake(raw["measure"], "measure", at),
        quantity=_text(raw["quantity"], "quantity", at),
        brief=_number_or_none(raw["brief"], "brief", at),
        limit=_number_or_none(raw["limit"], "limit", at),
        sense=_choice(raw["sense"], SENSES, "sense", at),
        strict=_bool(raw["strict"], "strict", at),
        unit=unit,
        frequency_hz=_frequency(raw["frequency_hz"], at),
        conditions=_conditions(raw["conditions"], kind, corners, at),
        basis=_text(raw["basis"], "basis", at) if "basis" in raw else None,
        brief_row=brief_row,
        brief_words=parse_brief_row(brief_row, at) if brief_row is not None else None,
        milestone=_decision(raw["milestone"], at) if "milestone" in raw else None,
    )
    _check_figures(row, at)
    _check_brief_words(row, at)
    return row


def parse_brief_row(text: str, at: str = "brief_row") -> BriefWords:
    """Read one line of the brief's binding list: NAME REL NUMBER [UNIT] [from A to B FUNIT]."""
    m = BRIEF_ROW.match(text.strip()) if isinstance(text, str) else None
    if not m:
        raise SpecError(f"{at}: cannot read brief_row {text!r}: expected the brief's words "
                        f"'NAME RELATION NUMBER [UNIT] [from A to B GHz]', e.g. 'NF <= 6 dB'")
    sense, strict = RELATIONS[m["rel"]]
    band = None
    if m["f0"] is not None:
        # Decimal: 0.1 GHz is exactly 1e8 Hz, as the spec writes it
        lo = float(Decimal(m["f0"]) * FREQ_UNITS[m["u0"] or m["u1"]])
        hi = float(Decimal(m["f1"]) * FREQ_UNITS[m["u1"]])
        band = (lo, hi)
    return BriefWords(text=text.strip(), name=m["name"], sense=sense, strict=strict,
                      figure=float(m["num"]), unit=m["unit"] or "1", band_hz=band)


def _check_brief_words(row: Row, at: str) -> None:
    """A binding row must say what its line of the brief says: sense, strict, unit,
    band, and the figure, which is both its brief figure and its limit (a limit never
    moves from the brief's figure)."""
    if row.kind != "binding":
        if row.brief_row is not None:
            raise SpecError(f"{at}: brief_row belongs to binding rows only; a {row.kind} row "
                            f"is not a line of the brief's binding list")
        return
    w = row.brief_words
    if w is None:
        raise SpecError(f"{at}: a binding row must quote its line of the brief's binding "
                        f"list in 'brief_row' (e.g. \"NF <= 6 dB\")")
    bad = []
    if row.sense != w.sense:
        bad.append(f"sense {row.sense}, but '{w.relation}' means sense {w.sense}")
    if row.strict != w.strict:
        bad.append(f"strict {str(row.strict).lower()}, but '{w.relation}' means "
                   f"strict {str(w.strict).lower()}")
    if row.brief != w.figure:
        bad.append(f"brief {row.brief!r}, but the brief's figure is {w.figure!r}")
    if row.limit != w.figure:
        bad.append(f"limit {row.limit!r} must equal the brief's figure {w.figure!r}")
    if row.unit != w.unit:
        bad.append(f"unit {row.unit!r}, but the brief's unit is {w.unit!r}")
    band = row.frequency_hz if isinstance(row.frequency_hz, tuple) else None
    if band != w.band_hz:
        bad.append(f"frequency_hz band {band}, but the brief's band is {w.band_hz}")
    if bad:
        raise SpecError(f"{at}: differs from the brief's words {w.text!r}: " + "; ".join(bad))


def _choice(value: Any, allowed: tuple[str, ...], name: str, at: str) -> str:
    if value not in allowed:
        raise SpecError(f"{at}: unknown {name} {value!r}; use one of {', '.join(allowed)}")
    return value


def _snake(value: Any, name: str, at: str) -> str:
    if not isinstance(value, str) or not SNAKE.match(value):
        raise SpecError(f"{at}: {name} must be a snake_case name, got {value!r}")
    return value


def _text(value: Any, name: str, at: str) -> str:
    if not isinstance(value, str) or not value.strip():
        raise SpecError(f"{at}: {name} must be non-empty text")
    return value.strip()


def _bool(value: Any, name: str, at: str) -> bool:
    if not isinstance(value, bool):
        raise SpecError(f"{at}: {name} must be true or false, got {value!r}")
    return value


def _number(value: Any, name: str, at: str) -> float:
    # bool is an int in Python; 'yes' must not become 1.0
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{at}: {name} must be a finite number, got {value!r}")
    return float(value)


def _number_or_none(value: Any, name: str, at: str) -> float | None:
    return None if value is None else _number(value, name, at)


def _units(value: Any, at: str) -> tuple[int, ...]:
    ok = (isinstance(value, list) and value
          and all(isinstance(n, int) and not isinstance(n, bool) and N_MIN <= n <= N_MAX
                  for n in value)
          and len(set(value)) == len(value))
    if not ok:
        raise SpecError(f"{at}: units must be a non-empty list of distinct N in "
                        f"{N_MIN}..{N_MAX}, got {value!r}")
    return tuple(value)


def _frequency(value: Any, at: str) -> float | tuple[float, float] | None:
    if value is None:
        return None
    if isinstance(value, list):
        if len(value) != 2:
            raise SpecError(f"{at}: a frequency band must be [from, to], got {value!r}")
        lo, hi = (_number(v, "frequency_hz", at) for v in value)
        if not 0 < lo < hi:
            raise SpecError(f"{at}: frequency band must rise from a positive start, got {value!r}")
        return (lo, hi)
    f = _number(value, "frequency_hz", at)
    if f <= 0:
        raise SpecError(f"{at}: frequency_hz must be positive, got {value!r}")
    return f


def _conditions(value: Any, kind: str, corners: dict, at: str) -> dict[str, Any]:
    if not isinstance(value, dict):
        raise SpecError(f"{at}: conditions must be a mapping")
    cond = dict(value)
    names = cond.get("corners", [])
    if not isinstance(names, list) or any(n not in corners for n in names):
        raise SpecError(f"{at}: conditions.corners must list names from 'corners' "
                        f"({', '.join(corners)}), got {names!r}")
    temps = cond.get("temperatures_c", [])
    if not isinstance(temps, list):
        raise SpecError(f"{at}: conditions.temperatures_c must be a list")
    cond["temperatures_c"] = [_number(t, "temperature", at) for t in temps]
    ext = cond.get("extraction", [])
    if not isinstance(ext, list) or any(e not in EXTRACTIONS for e in ext):
        raise SpecError(f"{at}: conditions.extraction must list {EXTRACTIONS}, got {ext!r}")
    if kind in GATING:
        _gating_conditions(cond, kind, at)
    return cond


def _gating_conditions(cond: dict, kind: str, at: str) -> None:
    """The brief: each figure at typical and at least two extreme corners."""
    names = cond.get("corners", [])
    if TYPICAL not in names or len(set(names) - {TYPICAL}) < 2:
        raise SpecError(f"{at}: a {kind} row needs corners '{TYPICAL}' and at least two "
                        f"extremes, got {names!r}")
    if "vcc_v" not in cond:
        raise SpecError(f"{at}: a {kind} row must state conditions.vcc_v")
    _number(cond["vcc_v"], "conditions.vcc_v", at)
    if not cond.get("temperatures_c"):
        raise SpecError(f"{at}: a {kind} row must list conditions.temperatures_c")
    if kind == "binding" and "extracted" not in cond.get("extraction", []):
        raise SpecError(f"{at}: a binding row must be met after extraction "
                        f"(conditions.extraction must hold 'extracted')")


def _check_figures(row: Row, at: str) -> None:
    """Which figures each kind carries. The values themselves are held against the
    brief's words (_check_brief_words) and the frozen table (_check_frozen)."""
    if row.kind == "info":
        # printed only: a limit here would look like a gate that is not one
        if (row.brief, row.limit, row.strict) != (None, None, False):
            raise SpecError(f"{at}: an info row has no limit: brief and limit null, "
                            f"strict false")
        return
    if row.kind == "binding" and row.brief is None:
        raise SpecError(f"{at}: a binding row must keep the brief's figure ('brief')")
    if row.kind == "spine" and (row.brief is not None or row.basis is None):
        raise SpecError(f"{at}: a spine row has brief: null and states its 'basis'")
    if row.kind == "stretch" and row.brief is not None:
        raise SpecError(f"{at}: the brief gives a stretch row no figure: brief must be null")
    if row.limit is None:
        raise SpecError(f"{at}: a {row.kind} row needs a limit")


def _check_frozen(rows: tuple[Row, ...], where: str) -> None:
    """Limits that cannot move: every binding row quotes the words kobias/limits.py holds
    for it (its figures are read from them, _check_brief_words), every stretch and
    spine row is its line of the frozen table, and no row of either is missing."""
    for r in rows:
        at = f"{where}: row '{r.id}'"
        if r.kind == "binding":
            words = limits.BRIEF_WORDS.get(r.id)
            if words is None:
                raise SpecError(f"{at}: not a row of the brief's binding list "
                                f"({', '.join(limits.BRIEF_WORDS)}; kobias/limits.py)")
            if r.brief_row != words:
                raise SpecError(f"{at}: brief_row {r.brief_row!r} is not the brief's words "
                                f"{words!r} (kobias/limits.py): a limit never changes")
            if r.units != limits.BINDING_UNITS:
                raise SpecError(f"{at}: units {list(r.units)}, but the brief's binding rows "
                                f"are for N={', '.join(map(str, limits.BINDING_UNITS))}")
        elif r.kind in ("stretch", "spine"):
            frozen = limits.FROZEN.get(r.id)
            if frozen is None:
                raise SpecError(f"{at}: a {r.kind} row not in the frozen table "
                                f"(kobias/limits.py): its limit would be new")
            now = FrozenLimit(r.kind, r.units, r.measure, r.limit, r.sense, r.strict, r.unit)
            bad = [f"{name} {getattr(now, name)!r}, frozen {getattr(frozen, name)!r}"
                   for name in FrozenLimit.__dataclass_fields__
                   if getattr(now, name) != getattr(frozen, name)]
            if bad:
                raise SpecError(f"{at}: differs from the frozen table (kobias/limits.py): "
                                f"{'; '.join(bad)}. A limit never changes")
    ids = {r.id for r in rows}
    missing = [i for i in (*limits.BRIEF_WORDS, *limits.FROZEN) if i not in ids]
    if missing:
        raise SpecError(f"{where}: row(s) {', '.join(missing)} of the frozen table "
                        f"(kobias/limits.py) missing: every row stays")


def _check_unique(rows: tuple[Row, ...], where: str) -> None:
    seen: set[str] = set()
    for r in rows:
        if r.id in seen:
            raise SpecError(f"{where}: duplicate row id '{r.id}'")
        seen.add(r.id)
    # one measure may carry a window for one N (a min row and a max row), no more
    for n in sorted({n for r in rows for n in r.units}):
        keys = [(r.measure, r.sense) for r in rows if n in r.units]
        dup = sorted({m for m, s in keys if keys.count((m, s)) > 1})
        if dup:
            raise SpecError(f"{where}: measure(s) {', '.join(dup)} used by two rows of the "
                            f"same sense for N={n}")


# ---------------------------------------------------------------- figures


@dataclass(frozen=True)
class Measurement:
    value: float
    conditions: dict[str, Any]
    unit: str  # required (parse_figures refuses a figure without it)


def load_figures(path: str | Path, units: int) -> dict[str, list[Measurement]]:
    """Read build/nN/figures.json; a missing file means nothing is measured yet."""
    path = Path(path)
    if not path.exists():
        return {}
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as e:
        raise FiguresError(f"{path}: cannot read figures: {e}") from None
    return parse_figures(data, units, str(path))


def parse_figures(raw: Any, units: int, where: str = "<figures>") -> dict[str, list[Measurement]]:
    """Validate measure -> measurement(s); every measurement must be of N=units."""
    if not isinstance(raw, dict):
        raise FiguresError(f"{where}: figures must be an object of measure name -> measurement(s)")
    out = {str(k): [_measurement(m, f"{where}: {k}") for m in _as_list(v)]
           for k, v in raw.items() if not str(k).startswith(RESERVED_PREFIX)}
    for k, ms in out.items():
        for m in ms:
            if m.conditions.get("units") != units:
                raise FiguresError(f"{where}: {k}: measured for units="
                                   f"{m.conditions.get('units')!r}, checking units={units}")
    return out


def _as_list(v: Any) -> list:
    return v if isinstance(v, list) else [v]


def _measurement(m: Any, at: str) -> Measurement:
    if isinstance(m, Measurement):
        if not isinstance(m.unit, str) or not m.unit.strip():
            raise FiguresError(f"{at}: value {m.value!r} has no unit")
        return m
    if not isinstance(m, dict) or "value" not in m:
        raise FiguresError(f"{at}: a measurement is {{\"value\": number, \"unit\": text, "
                           f"\"conditions\": {{...}}}}")
    v = m["value"]
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise FiguresError(f"{at}: value must be a finite number, got {v!r}")
    cond = m.get("conditions")
    if not isinstance(cond, dict):
        raise FiguresError(f"{at}: a measurement needs a \"conditions\" object")
    if "unit" not in m or m["unit"] is None or (isinstance(m["unit"], str) and not m["unit"].strip()):
        raise FiguresError(f"{at}: value {v!r} has no unit (a measurement names its unit: \"unit\": \"dB\", "
                           f"\"mA\", \"1\" ...)")
    unit = m["unit"]
    if not isinstance(unit, str):
        raise FiguresError(f"{at}: unit must be text, got {unit!r}")
    return Measurement(float(v), dict(cond), unit)


# ---------------------------------------------------------------- checking


PASS, NOT_MET, MEASURED, NOT_MEASURED = "PASS", "NOT-YET-MET", "MEASURED", "NOT-MEASURED"


@dataclass(frozen=True)
class RowResult:
    row: Row
    units: int
    value: float | None  # the worst measurement for the row's sense
    worst: dict[str, Any] | None  # its conditions
    missing: tuple[str, ...]  # combinations of the row's axes not measured

    @property
    def complete(self) -> bool:
        return self.value is not None and not self.missing

    @property
    def margin(self) -> float | None:
        if self.value is None or self.row.limit is None:
            return None
        return self.row.margin(self.value)

    @property
    def status(self) -> str:
        if not self.row.gates:
            return MEASURED if self.complete else NOT_MEASURED
        return PASS if self.complete and self.row.inside(self.value) else NOT_MET

    @property
    def label(self) -> str:
        return f"{self.row.id} (N={self.units})"


@dataclass
class Report:
    units: int
    results: list[RowResult]
    unused: list[str] = field(default_factory=list)  # figures naming no row for this N
    note: str = ""

    @property
    def not_yet_met(self) -> list[str]:
        return [r.label for r in self.results if r.status == NOT_MET]

    def lines(self) -> list[str]:
        out = [f"== kobias spec check, N={self.units}" + (f" ({self.note})" if self.note else "")]
        out += [format_result(r) for r in self.results]
        if self.unused:
            out.append(f"UNUSED figures (no row for N={self.units}): {', '.join(self.unused)}")
        return out


def check(spec: Spec, figures: dict, units: int) -> Report:
    """Hold figures (measure -> measurement(s)) against the rows for N=units."""
    parsed = parse_figures(figures, units)
    rows = spec.rows_for(units)
    results = [_result(r, parsed.get(r.measure, []), units) for r in rows]
    used = {r.measure for r in rows}
    return Report(units=units, results=results, unused=sorted(set(parsed) - used))


def _result(row: Row, ms: list[Measurement], units: int) -> RowResult:
    for m in ms:
        if _dimless(m.unit) != _dimless(row.unit):
            raise FiguresError(f"{row.measure}: figure in {m.unit!r}, row {row.id} is in "
                               f"{row.unit!r}")
    axes = row.axes()
    placed = [m for m in ms if _on_axes(m, axes)]
    missing = tuple(_describe(c) for c in _combinations(axes)
                    if not any(_matches(m, c) for m in placed))
    worst = None
    for m in placed:
        if worst is None or row.worse(m.value, worst.value):
            worst = m
    return RowResult(row=row, units=units, value=worst.value if worst else None,
                     worst=worst.conditions if worst else None, missing=missing)


def _dimless(unit: str) -> str:
    return "1" if unit in ("", "1") else unit


def _combinations(axes: dict[str, tuple]) -> list[dict[str, Any]]:
    keys = list(axes)
    return [dict(zip(keys, vals)) for vals in itertools.product(*(axes[k] for k in keys))]


def _on_axes(m: Measurement, axes: dict[str, tuple]) -> bool:
    """A measurement counts for a row only at conditions the row asks for."""
    return all(k in m.conditions and m.conditions[k] in vals for k, vals in axes.items())


def _matches(m: Measurement, combo: dict[str, Any]) -> bool:
    return all(m.conditions.get(k) == v for k, v in combo.items())


def _describe(combo: dict[str, Any]) -> str:
    return ",".join(f"{k}={_num(v) if isinstance(v, float) else v}" for k, v in combo.items())


def _num(x: float | None) -> str:
    return "-" if x is None else f"{x:.6g}"


def format_result(r: RowResult) -> str:
    row = r.row
    unit = "" if row.unit == "1" else f" {row.unit}"
    if row.kind == "info":
        limit = "none (info)"
    else:
        limit = "none yet" if row.limit is None else f"{row.relation} {_num(row.limit)}{unit}"
    if row.kind in ("spine", "info"):
        brief = f"({row.kind} row)"
    elif row.brief is None:
        brief = "none"
    else:
        brief = f"{row.relation} {_num(row.brief)}{unit}"
    margin = "-" if r.margin is None else f"{r.margin:+.4g}{unit}"
    if r.value is None:
        note = "  not measured"
    elif r.missing:
        total = len(_combinations(row.axes()))
        shown = "; ".join(r.missing[:3]) + (" ..." if len(r.missing) > 3 else "")
        note = f"  not measured at {len(r.missing)} of {total}: {shown}"
    else:
        # the coverage axes say where the worst case is; other conditions live in figures.json
        axes = {k: r.worst[k] for k in ("corner", "temp_c", "view") if r.worst and k in r.worst}
        # an info row has no worse side: say which end of its measurements it shows
        word = "worst" if row.kind != "info" else ("lowest" if row.sense == "min" else "highest")
        note = f"  {word} at " + _describe(axes) if axes else ""
    return (f"{row.id:<36} N={r.units:<2} figure {_num(r.value) + unit:>14}  "
            f"limit {limit:<14} brief {brief:<14} margin {margin:<12} {r.status}{note}")


def not_yet_met_text(reports: list[Report], items: list | tuple = ()) -> str:
    """The one list: the rows not met, then the deliverable items not built (objects
    with .built and .label, kobias/deliverables.py ItemResult)."""
    labels = [label for rep in reports for label in rep.not_yet_met]
    labels += [it.label for it in items if not it.built]
    if not labels:
        return "NOT-YET-MET: none"
    return f"NOT-YET-MET ({len(labels)}):\n" + "\n".join(f"  - {i}" for i in labels)


def check_build(spec: Spec, build_dir: str | Path) -> list[Report]:
    """One report per N that the spec names, from BUILD/nN/figures.json."""
    reports = []
    for n in spec.unit_counts():
        path = Path(build_dir) / f"n{n}" / "figures.json"
        rep = check(spec, load_figures(path, n), n)
        rep.note = str(path) if path.exists() else f"no {path}: nothing measured yet"
        reports.append(rep)
    return reports


# ---------------------------------------------------------------- CLI


def _parser() -> argparse.ArgumentParser:
    p = argparse.ArgumentParser(prog="python -m kobias.spec",
                                description="Hold measured figures against spec/driver.yaml.")
    src = p.add_mutually_exclusive_group(required=True)
    src.add_argument("--figures", help="figures.json of one build (needs --units)")
    src.add_argument("--build-dir", help="check BUILD/nN/figures.json for every N the spec names")
    src.add_argument("--validate", action="store_true",
                     help="only load the spec: one line, exit 0 if it is well-formed, 2 if not")
    p.add_argument("--units", type=units_arg, help="N of the build the figures belong to")
    p.add_argument("--spec", default=str(DEFAULT_SPEC), help="spec file (default: %(default)s)")
    p.add_argument("--deliverables", default=None,
                   help="the brief's deliverables (default: spec/deliverables.yaml)")
    p.add_argument("--tests-record", default=None,
                   help="JUnit XML of the latest test run (default: BUILD_DIR/tests/junit.xml, "
                        "which `make test` writes)")
    p.add_argument("--release", action="store_true",
                   help="exit 1 if the NOT-YET-MET list holds anything")
    return p


def main(argv: list[str] | None = None) -> int:
    p = _parser()
    args = p.parse_args(argv)
    if args.figures and args.units is None:
        p.error("--figures needs --units N")
    # the deliverables read the figures through this module: imported here, not above
    from . import deliverables as dl
    items_path = args.deliverables or str(dl.DEFAULT_DELIVERABLES)
    item_lines: list[str] = []
    results: list = []
    try:
        spec = load_spec(args.spec)
        items = dl.load_deliverables(items_path)
        if args.validate:
            print(f"spec {args.spec}: {len(spec.rows)} rows, well-formed; "
                  f"deliverables {items_path}: {len(items)} items, well-formed")
            return 0
        if args.figures:
            rep = check(spec, load_figures(args.figures, args.units), args.units)
            if not Path(args.figures).exists():
                rep.note = f"no {args.figures}: nothing measured yet"
            reports = [rep]
            item_lines = [f"deliverables ({items_path}): judged over the whole build "
                          f"with --build-dir, not here"]
        else:
            reports = check_build(spec, args.build_dir)
            record = dl.read_test_record(args.tests_record or
                                         Path(args.build_dir) / dl.TESTS_RECORD)
            results = dl.check_deliverables(items, args.build_dir, reports, record)
            item_lines = dl.lines(results, items_path, record)
    except (SpecError, FiguresError, dl.DeliverablesError) as e:
        print(f"kobias: bad spec, deliverables or figures: {e}", file=sys.stderr)
        return 2
    for rep in reports:
        print("\n".join(rep.lines()))
    print("\n".join(item_lines))
    print(not_yet_met_text(reports, results))
    gate = args.release or spec.released
    if gate and (any(rep.not_yet_met for rep in reports) or any(not r.built for r in results)):
        print("release gate: the NOT-YET-MET list is not empty", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
