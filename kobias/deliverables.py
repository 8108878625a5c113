"""The brief's deliverables as data, and how the build shows each one exists.

Beside its table of rows the brief asks for views per N, leaf cells, benches, corners
and Monte Carlo, figures, sign-off, a datasheet per N, planted faults, the hand
analysis and the next release's items. spec/deliverables.yaml lists them (its header
documents the format); `load_deliverables(path)` returns the items or raises
DeliverablesError naming the file, the item and what is wrong.

Each item lists its evidence; it is built only when every line of it holds:
  file: PATH     a non-empty file PATH under the build dir (e.g. n8/driver_n8.lef)
  figure: nN/M   measure M has a measurement in BUILD/nN/figures.json
  test: NODEID   the pytest node NODEID PASSED in the latest test record, the JUnit
                 XML `make test` writes to BUILD/tests/junit.xml; a test that failed,
                 errored, was skipped or is not in the record does not count, and
                 neither does a test that merely exists
  rows: N        every gating row for N is met (PASS) in this check
An item with `units: [..]` stands for one deliverable per N: `{n}` in its evidence
is each N in turn, and it is built only when the evidence holds for every N.

`python -m kobias.spec --build-dir build` prints each item's state after the rows and
puts every item not built into the one NOT-YET-MET list beside the rows not met.
"""
from __future__ import annotations

import re
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from pathlib import Path, PurePosixPath
from typing import Any

from .sizing import N_MAX, N_MIN
from .spec import PASS, Report, load_figures, read_yaml

SCHEMA = "kobias-deliverables/1"
DEFAULT_DELIVERABLES = Path(__file__).resolve().parent.parent / "spec" / "deliverables.yaml"
# Where `make test` writes its record (Makefile, test:), relative to the build dir.
TESTS_RECORD = PurePosixPath("tests") / "junit.xml"

GROUPS = ("views", "leaf_cells", "tiler", "benches", "figures", "signoff", "datasheet",
          "faults", "hand_analysis", "next_release")
EVIDENCE_KINDS = ("file", "figure", "test", "rows")
ITEM_FIELDS = ("id", "group", "what", "evidence")
OPTIONAL_ITEM_FIELDS = ("brief", "units")
TOP_FIELDS = ("schema", "brief", "items")
PER_N = "{n}"
SNAKE = re.compile(r"^[a-z][a-z0-9_]*$")
FIGURE = re.compile(r"^n(?P<n>[0-9]+)/(?P<measure>[a-z][a-z0-9_]*)$")
# a pytest node id: file under tests/, function (classes between), optional parameters
NODE_ID = re.compile(r"^tests/[A-Za-z0-9_/]+\.py(?:::[A-Za-z_][A-Za-z0-9_]*)+(?:\[.+\])?$")

BUILT, NOT_BUILT = "BUILT", "NOT-BUILT"
PASSED = "passed"


class DeliverablesError(ValueError):
    """A deliverables file that is malformed."""


@dataclass(frozen=True)
class Evidence:
    kind: str
    text: str  # {n} already replaced

    def __str__(self) -> str:
        return f"{self.kind} {self.text}"


@dataclass(frozen=True)
class Item:
    id: str
    group: str
    what: str
    brief: str | None
    units: tuple[int, ...]  # empty: one deliverable, not one per N
    evidence: tuple[Evidence, ...]  # expanded over units


# ---------------------------------------------------------------- loading


def load_deliverables(path: str | Path = DEFAULT_DELIVERABLES) -> tuple[Item, ...]:
    path = Path(path)
    return parse_deliverables(read_yaml(path, DeliverablesError, "deliverables"), str(path))


def parse_deliverables(data: Any, where: str = "<deliverables>") -> tuple[Item, ...]:
    if not isinstance(data, dict):
        raise DeliverablesError(f"{where}: must be a mapping with schema, brief and items")
    missing = [k for k in TOP_FIELDS if k not in data]
    if missing:
        raise DeliverablesError(f"{where}: missing top-level field(s) {', '.join(missing)}")
    unknown = sorted(set(data) - set(TOP_FIELDS))
    if unknown:
        raise DeliverablesError(f"{where}: unknown top-level field(s) {', '.join(unknown)}")
    if data["schema"] != SCHEMA:
        raise DeliverablesError(f"{where}: schema must be {SCHEMA!r}, got {data['schema']!r}")
    raw = data["items"]
    if not isinstance(raw, list) or not raw:
        raise DeliverablesError(f"{where}: 'items' must be a non-empty list")
    items = tuple(_item(r, i, where) for i, r in enumerate(raw))
    seen: set[str] = set()
    for it in items:
        if it.id in seen:
            raise DeliverablesError(f"{where}: duplicate item id '{it.id}'")
        seen.add(it.id)
    return items


def _item(raw: Any, index: int, where: str) -> Item:
    at = f"{where}: item {index + 1}"
    if not isinstance(raw, dict):
        raise DeliverablesError(f"{at}: an item must be a mapping")
    if isinstance(raw.get("id"), str):
        at = f"{where}: item '{raw['id']}'"
    missing = [f for f in ITEM_FIELDS if f not in raw]
    if missing:
        raise DeliverablesError(f"{at}: missing field(s) {', '.join(missing)}")
    unknown = sorted(set(raw) - set(ITEM_FIELDS) - set(OPTIONAL_ITEM_FIELDS))
    if unknown:
        raise DeliverablesError(f"{at}: unknown field(s) {', '.join(unknown)}")
    if not isinstance(raw["id"], str) or not SNAKE.match(raw["id"]):
        raise DeliverablesError(f"{at}: id must be a snake_case name, got {raw['id']!r}")
    if raw["group"] not in GROUPS:
        raise DeliverablesError(f"{at}: unknown group {raw['group']!r}; use one of {', '.join(GROUPS)}")
    what = _text(raw["what"], "what", at)
    brief = _text(raw["brief"], "brief", at) if "brief" in raw else None
    units = _units(raw["units"], at) if "units" in raw else ()
    lines = raw["evidence"]
    if not isinstance(lines, list) or not lines:
        raise DeliverablesError(f"{at}: evidence must be a non-empty list of "
                                f"{{{'|'.join(EVIDENCE_KINDS)}: ...}}")
    pairs = [_evidence_line(e, at) for e in lines]
    if units and not any(PER_N in text for _, text in pairs):
        raise DeliverablesError(f"{at}: units {list(units)} given, but no evidence names {PER_N}")
    evidence: list[Evidence] = []
    for kind, text in pairs:
        if PER_N in text and not units:
            raise DeliverablesError(f"{at}: evidence {text!r} names {PER_N} but the item "
                                    f"gives no units")
        for n in (units if PER_N in text else (None,)):
            ev = Evidence(kind, text.replace(PER_N, str(n)) if n is not None else text)
            _check_evidence(ev, at)
            if ev not in evidence:
                evidence.append(ev)
    return Item(id=raw["id"], group=raw["group"], what=what, brief=brief, units=units,
                evidence=tuple(evidence))


def _evidence_line(raw: Any, at: str) -> tuple[str, str]:
    if not isinstance(raw, dict) or len(raw) != 1:
        raise DeliverablesError(f"{at}: each evidence line is one of "
                                f"{{{'|'.join(EVIDENCE_KINDS)}: ...}}, got {raw!r}")
    (kind, value), = raw.items()
    if kind not in EVIDENCE_KINDS:
        raise DeliverablesError(f"{at}: unknown evidence kind {kind!r}; use one of "
                                f"{', '.join(EVIDENCE_KINDS)}")
    if kind == "rows" and isinstance(value, int) and not isinstance(value, bool):
        value = str(value)
    if not isinstance(value, str) or not value.strip():
        raise DeliverablesError(f"{at}: {kind} evidence must be non-empty text, got {value!r}")
    text = value.strip()
    if re.search(r"[{}]", text.replace(PER_N, "")):
        raise DeliverablesError(f"{at}: {kind} evidence {text!r}: the only placeholder is {PER_N}")
    return kind, text


def _check_evidence(ev: Evidence, at: str) -> None:
    bad = None
    if ev.kind == "file":
        p = PurePosixPath(ev.text)
        if p.is_absolute() or ".." in p.parts or "\\" in ev.text:
            bad = "a path under the build dir (relative, no '..')"
    elif ev.kind == "figure":
        m = FIGURE.match(ev.text)
        if not m or not N_MIN <= int(m["n"]) <= N_MAX:
            bad = f"nN/measure, N from {N_MIN} to {N_MAX} (e.g. n8/nf_db)"
    elif ev.kind == "test":
        if not NODE_ID.match(ev.text):
            bad = "a pytest node id (tests/test_x.py::test_name[params])"
    elif ev.kind == "rows":
        if not ev.text.isdigit() or not N_MIN <= int(ev.text) <= N_MAX:
            bad = f"an N from {N_MIN} to {N_MAX}"
    if bad:
        raise DeliverablesError(f"{at}: {ev.kind} evidence {ev.text!r} must be {bad}")


def _text(value: Any, name: str, at: str) -> str:
    if not isinstance(value, str) or not value.strip():
        raise DeliverablesError(f"{at}: {name} must be non-empty text")
    return " ".join(value.split())


def _units(value: Any, at: str) -> tuple[int, ...]:
    ok = (isinstance(value, list) and value
          and all(isinstance(n, int) and not isinstance(n, bool) and N_MIN <= n <= N_MAX
                  for n in value)
          and len(set(value)) == len(value))
    if not ok:
        raise DeliverablesError(f"{at}: units must be a non-empty list of distinct N in "
                                f"{N_MIN}..{N_MAX}, got {value!r}")
    return tuple(value)


# ---------------------------------------------------------------- the test record


def junit_key(nodeid: str) -> tuple[str, str]:
    """(classname, name) under which pytest's --junitxml records a node id (pytest's own
    mangling: the file's path dotted without .py, classes appended, parameters kept)."""
    path, bracket, params = nodeid.partition("[")
    names = path.split("::")
    names[0] = re.sub(r"\.py$", "", names[0].replace("/", "."))
    names[-1] += bracket + params
    return ".".join(names[:-1]), names[-1]


_RANK = {PASSED: 0, "skipped": 1, "failed": 2, "error": 3}


@dataclass(frozen=True)
class TestRecord:
    """The outcomes of the latest test run, read from its JUnit XML."""
    path: Path
    outcomes: dict[tuple[str, str], str]
    problem: str | None = None  # why there is no record to read

    __test__ = False  # not a pytest class

    def outcome(self, nodeid: str) -> str:
        if self.problem:
            return f"no result: test record {self.path} {self.problem}"
        return self.outcomes.get(junit_key(nodeid), f"not in the test record {self.path}")

    def summary(self) -> str:
        if self.problem:
            return f"test record {self.path}: {self.problem}"
        passed = sum(o == PASSED for o in self.outcomes.values())
        return f"test record {self.path}: {len(self.outcomes)} tests, {passed} passed"


def read_test_record(path: str | Path) -> TestRecord:
    path = Path(path)
    if not path.is_file():
        return TestRecord(path, {}, "missing (`make test` writes it)")
    try:
        root = ET.parse(path).getroot()
    except (ET.ParseError, OSError) as e:
        return TestRecord(path, {}, f"unreadable: {e}")
    outcomes: dict[tuple[str, str], str] = {}
    for case in root.iter("testcase"):
        key = (case.get("classname", ""), case.get("name", ""))
        tags = {child.tag for child in case}
        now = ("error" if "error" in tags else "failed" if "failure" in tags
               else "skipped" if "skipped" in tags else PASSED)
        # a node recorded twice (e.g. a teardown error) counts at its worst
        if key not in outcomes or _RANK[now] > _RANK[outcomes[key]]:
            outcomes[key] = now
    if not outcomes:
        return TestRecord(path, {}, "holds no test case")
    return TestRecord(path, outcomes)


# ---------------------------------------------------------------- checking


@dataclass(frozen=True)
class ItemResult:
    item: Item
    missing: tuple[str, ...]  # one line per evidence not shown

    @property
    def built(self) -> bool:
        return not self.missing

    @property
    def status(self) -> str:
        return BUILT if self.built else NOT_BUILT

    @property
    def label(self) -> str:
        return f"{self.item.id} (not built): {self.item.what}"


def check_deliverables(items: tuple[Item, ...], build_dir: str | Path, reports: list[Report],
                       record: TestRecord) -> list[ItemResult]:
    """Each item against the build dir, the figures, the rows' reports and the record."""
    build = Path(build_dir)
    figures: dict[int, dict] = {}
    by_n = {rep.units: rep for rep in reports}

    def shown(ev: Evidence) -> str | None:
        """None if the evidence holds, else what is missing."""
        if ev.kind == "file":
            p = build / ev.text
            if not p.is_file():
                return f"no file {p}"
            return None if p.stat().st_size > 0 else f"empty file {p}"
        if ev.kind == "figure":
            m = FIGURE.match(ev.text)
            n = int(m["n"])
            path = build / f"n{n}" / "figures.json"
            if n not in figures:
                figures[n] = load_figures(path, n)  # FiguresError: bad input, not "missing"
            return None if figures[n].get(m["measure"]) else f"no figure {m['measure']} in {path}"
        if ev.kind == "test":
            out = record.outcome(ev.text)
            return None if out == PASSED else f"test {ev.text}: {out}"
        n = int(ev.text)  # rows
        rep = by_n.get(n)
        if rep is None:
            return f"rows of N={n}: not checked"
        gating = [r for r in rep.results if r.row.gates]
        failing = [r.row.id for r in gating if r.status != PASS]
        if not gating:
            return f"rows of N={n}: the spec has no gating row for N={n}"
        return None if not failing else f"rows of N={n} not met: {', '.join(failing)}"

    return [ItemResult(it, tuple(m for m in map(shown, it.evidence) if m is not None))
            for it in items]


def lines(results: list[ItemResult], source: str, record: TestRecord) -> list[str]:
    built = sum(r.built for r in results)
    out = [f"== kobias deliverables: {len(results)} items, {built} built ({source}; "
           f"{record.summary()})"]
    for r in results:
        note = ""
        if r.missing:
            note = " -- " + "; ".join(r.missing[:3]) + (
                f"; and {len(r.missing) - 3} more" if len(r.missing) > 3 else "")
        out.append(f"{r.item.id:<36} {r.item.group:<13} {r.status:<9}  {r.item.what}{note}")
    return out

