"""The brief's deliverables as data (spec/deliverables.yaml, kobias/deliverables.py):
every item stands in the one NOT-YET-MET list until its evidence is in the build, a
test counts only if it PASSED in the latest test record, and a malformed file is
refused with a clear error."""
from __future__ import annotations

import copy
import json
import re
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest
import yaml

from kobias import deliverables as dl
from kobias import spec as sp

REPO = Path(__file__).resolve().parent.parent
ITEMS_FILE = REPO / "spec" / "deliverables.yaml"

# What issue 15 lists as not built (views, benches, Monte Carlo, figures, datasheet,
# the next release, the fault "R3 off by 4x" on its own, the area in figures.json),
# less the NF bench (issue 16 built it into the figures pipeline) and the Pin sweep, the
# V_BE shift, PAE and AM-PM (issue 25 built them into the figures pipeline).
ISSUE_UNBUILT = {
    "view_lef", "view_xschem_symbol", "view_veriloga_model", "veriloga_agreement",
    "bench_monte_carlo_icq", "ci_short_monte_carlo", "bench_icq_temperature",
    "figure_area", "datasheet",
    "next_vga_step", "next_two_stage_option", "fault_r3_off_by_4x",
    # issue 24: a cut CD is caught by LVS, not by the package rows (docs/package_study.md)
    "fault_decap_cut_package_row",
}
# What the brief asks for beside the rows: each group must hold an item.
GROUPS = {"views", "leaf_cells", "tiler", "benches", "figures", "signoff", "datasheet",
          "faults", "hand_analysis", "next_release"}


@pytest.fixture(scope="module")
def items() -> tuple[dl.Item, ...]:
    return dl.load_deliverables(ITEMS_FILE)


@pytest.fixture()
def raw() -> dict:
    return copy.deepcopy(yaml.safe_load(ITEMS_FILE.read_text()))


def item_of(raw: dict, item_id: str) -> dict:
    return next(i for i in raw["items"] if i["id"] == item_id)


# ---------------------------------------------------------------- a build, made here


def _junit(path: Path, outcomes: dict[str, str]) -> Path:
    """A JUnit record as pytest writes it: node id -> passed/failed/error/skipped. The
    classname is the file's path dotted without .py (mapped here, not by the module)."""
    cases = []
    for nodeid, outcome in outcomes.items():
        file, _, name = nodeid.partition("::")
        cls = file[:-len(".py")].replace("/", ".")
        inner = {"passed": "", "failed": '<failure message="assert 0">x</failure>',
                 "error": '<error message="fixture">x</error>',
                 "skipped": '<skipped message="why">x</skipped>'}[outcome]
        name = name.replace("&", "&amp;").replace('"', "&quot;").replace("<", "&lt;")
        cases.append(f'<testcase classname="{cls}" name="{name}" time="0.1">{inner}</testcase>')
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text('<?xml version="1.0" encoding="utf-8"?><testsuites><testsuite name="pytest">'
                    + "".join(cases) + "</testsuite></testsuites>")
    return path


def _inside(r: sp.Row) -> float:
    if not r.strict:
        return r.limit
    return r.limit + 1 if r.sense == "min" else r.limit - 1


def _passing_figures(spec: sp.Spec, n: int) -> dict:
    """Every row of N measured at every combination it asks for, inside its limit."""
    figs: dict = {}
    for r in spec.rows_for(n):
        axes = r.axes()
        combos = sp._combinations(axes) or [{}]
        figs[r.measure] = [{"value": 1.0 if r.limit is None else _inside(r), "unit": r.unit,
                            "conditions": {"units": n, **c}} for c in combos]
    return figs


def full_build(build: Path, items, spec: sp.Spec, *, leave_out: dl.Evidence | None = None) -> Path:
    """A build dir in which every item's evidence holds and every row is met, but for
    the one line `leave_out`."""
    figs = {n: _passing_figures(spec, n) for n in spec.unit_counts()}
    tests: dict[str, str] = {}
    for it in items:
        for ev in it.evidence:
            if ev == leave_out:
                continue
            if ev.kind == "file":
                (build / ev.text).parent.mkdir(parents=True, exist_ok=True)
                (build / ev.text).write_text("made by the test\n")
            elif ev.kind == "figure":
                n, measure = re.match(r"n(\d+)/(\w+)$", ev.text).groups()
                figs.setdefault(int(n), {}).setdefault(
                    measure, [{"value": 1.0, "unit": "1", "conditions": {"units": int(n)}}])
            elif ev.kind == "test":
                tests[ev.text] = "passed"
    if leave_out is not None and leave_out.kind == "figure":
        n, measure = re.match(r"n(\d+)/(\w+)$", leave_out.text).groups()
        figs[int(n)].pop(measure, None)  # a row's figure is written above, this one not
    if leave_out is not None and leave_out.kind == "rows":
        worst = next(r for r in spec.rows_for(int(leave_out.text)) if r.gates)
        figs[int(leave_out.text)][worst.measure][0]["value"] = -1e9 if worst.sense == "min" else 1e9
    for n, f in figs.items():
        (build / f"n{n}").mkdir(parents=True, exist_ok=True)
        (build / f"n{n}" / "figures.json").write_text(json.dumps(f))
    _junit(build / "tests" / "junit.xml", tests)
    return build


def run_check(capsys, *args: str) -> tuple[int, str, str]:
    rc = sp.main(list(args))
    out = capsys.readouterr()
    return rc, out.out, out.err


def the_list(stdout: str) -> list[str]:
    """The entries of the printed NOT-YET-MET list."""
    if "NOT-YET-MET: none" in stdout:
        return []
    tail = stdout[stdout.index("NOT-YET-MET ("):].splitlines()
    entries = [line[4:] for line in tail[1:]]
    assert tail[0] == f"NOT-YET-MET ({len(entries)}):", tail[0]
    return entries


# ---------------------------------------------------------------- the committed file


def test_committed_file_names_every_item_the_issue_lists_as_unbuilt(items):
    ids = {i.id for i in items}
    assert ISSUE_UNBUILT <= ids, sorted(ISSUE_UNBUILT - ids)
    assert {i.group for i in items} == GROUPS


def test_committed_items_stand_in_the_list_in_an_empty_build(items, tmp_path, capsys):
    rc, out, err = run_check(capsys, "--build-dir", str(tmp_path))
    assert rc == 0, err
    listed = the_list(out)
    assert [f"{i.id} (not built): {i.what}" for i in items] == [
        e for e in listed if "(not built)" in e]
    assert {e.split(" ")[0] for e in listed if "(not built)" in e} >= ISSUE_UNBUILT
    assert "gain_db (N=8)" in listed and "n1_icq_ma (N=1)" in listed


def test_committed_views_per_n_name_the_builds_of_n1_and_n8(items):
    by = {i.id: i for i in items}
    assert [str(e) for e in by["view_lef"].evidence] == [
        "file n1/driver_n1.lef", "file n8/driver_n8.lef"]
    assert [str(e) for e in by["datasheet"].evidence] == [
        "file n1/datasheet.md", "file n8/datasheet.md"]
    assert by["signoff_n8_rows_after_extraction"].evidence[-1] == dl.Evidence("rows", "8")


def test_tests_named_as_evidence_exist_for_the_items_built_today(items):
    """A typo in a node id would leave a built item NOT-BUILT for ever: every test named
    by an item the issue does not list as unbuilt is one pytest collects now."""
    wanted = sorted({e.text for i in items if i.id not in ISSUE_UNBUILT
                     for e in i.evidence if e.kind == "test"})
    files = sorted({w.split("::")[0] for w in wanted})
    out = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q",
                          "-p", "no:cacheprovider", *files],
                         cwd=REPO, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert out.returncode == 0, out.stdout[-3000:] + out.stderr[-3000:]
    collected = set(out.stdout.split())
    assert [w for w in wanted if w not in collected] == []


# ---------------------------------------------------------------- one list, both kinds


def test_the_list_is_empty_only_when_every_item_is_built_and_every_row_met(
        items, tmp_path, capsys):
    spec = sp.load_spec()
    full_build(tmp_path, items, spec)
    rc, out, err = run_check(capsys, "--build-dir", str(tmp_path), "--release")
    assert (rc, the_list(out)) == (0, []), out + err
    assert all(f" {dl.BUILT} " in line for line in out.splitlines()
               if line.split(" ")[0] in {i.id for i in items})


def _rows_touched(spec: sp.Spec, ev: dl.Evidence) -> set[int]:
    """N whose gating rows fail when the line `ev` is left out of the build."""
    if ev.kind == "rows":
        return {int(ev.text)}
    if ev.kind == "figure":
        n, measure = re.match(r"n(\d+)/(\w+)$", ev.text).groups()
        if any(r.gates and r.measure == measure for r in spec.rows_for(int(n))):
            return {int(n)}
    return set()


def _each_evidence(items_file=ITEMS_FILE):
    its = dl.load_deliverables(items_file)
    return [pytest.param(it.id, ev, id=f"{it.id}-{ev.kind}-{ev.text}")
            for it in its for ev in it.evidence]


@pytest.mark.parametrize("item_id,evidence", _each_evidence())
def test_an_item_whose_evidence_is_missing_stands_in_the_list(items, tmp_path, capsys,
                                                              item_id, evidence):
    """Every line of every item, left out alone of a build that has all the rest: that
    item, and only it, stands in the list; --release fails."""
    spec = sp.load_spec()
    full_build(tmp_path, items, spec, leave_out=evidence)
    rc, out, err = run_check(capsys, "--build-dir", str(tmp_path))
    assert rc == 0, err
    item = next(i for i in items if i.id == item_id)
    stands = {e for e in the_list(out) if "(not built)" in e}
    assert f"{item_id} (not built): {item.what}" in stands
    # items sharing the line (a test named by two items) stand too, and the items that
    # need every row of N met when the line is a row's figure (or the rows); no other
    rows_of = _rows_touched(spec, evidence)
    assert stands == {f"{i.id} (not built): {i.what}" for i in items
                      if evidence in i.evidence or any(e.kind == "rows" and int(e.text) in rows_of
                                                       for e in i.evidence)}
    line = next(x for x in out.splitlines() if x.startswith(item_id + " "))
    assert f" {dl.NOT_BUILT} " in line
    rc, out, _ = run_check(capsys, "--build-dir", str(tmp_path), "--release")
    assert rc == 1 and the_list(out)


def test_released_spec_fails_on_an_item_alone(items, tmp_path, capsys):
    spec = sp.load_spec()
    lef = next(e for i in items if i.id == "view_lef" for e in i.evidence)
    full_build(tmp_path, items, spec, leave_out=lef)
    raw_spec = yaml.safe_load((REPO / "spec" / "driver.yaml").read_text())
    raw_spec["released"] = True
    released = tmp_path / "released.yaml"
    released.write_text(yaml.safe_dump(raw_spec, sort_keys=False))
    rc, out, err = run_check(capsys, "--build-dir", str(tmp_path), "--spec", str(released))
    assert rc == 1 and "release gate" in err
    assert [e for e in the_list(out)] == [f"view_lef (not built): {next(i for i in items if i.id == 'view_lef').what}"]


# ---------------------------------------------------------------- each kind of evidence


def _one_item(tmp_path: Path, evidence: list, units=None) -> Path:
    item = {"id": "thing", "group": "views", "what": "a thing", "evidence": evidence}
    if units:
        item["units"] = units
    p = tmp_path / "items.yaml"
    p.write_text(yaml.safe_dump({"schema": dl.SCHEMA, "brief": "b", "items": [item]}))
    return p


def _state(capsys, tmp_path, items_file, *extra) -> list[str]:
    rc, out, err = run_check(capsys, "--build-dir", str(tmp_path / "build"),
                             "--deliverables", str(items_file), *extra)
    assert rc == 0, err
    return [e for e in the_list(out) if "(not built)" in e]


def test_file_evidence(tmp_path, capsys):
    f = _one_item(tmp_path, [{"file": "n8/driver_n8.lef"}])
    assert _state(capsys, tmp_path, f) == ["thing (not built): a thing"]
    lef = tmp_path / "build" / "n8" / "driver_n8.lef"
    lef.parent.mkdir(parents=True)
    lef.write_text("")  # an empty file is not a view
    assert _state(capsys, tmp_path, f) == ["thing (not built): a thing"]
    lef.write_text("VERSION 5.8 ;\n")
    assert _state(capsys, tmp_path, f) == []


def test_file_evidence_per_n_needs_every_n(tmp_path, capsys):
    f = _one_item(tmp_path, [{"file": "n{n}/driver_n{n}.lef"}], units=[1, 8])
    for n in (8, 1):
        assert _state(capsys, tmp_path, f) == ["thing (not built): a thing"], n
        p = tmp_path / "build" / f"n{n}" / f"driver_n{n}.lef"
        p.parent.mkdir(parents=True)
        p.write_text("x")
    assert _state(capsys, tmp_path, f) == []


def test_figure_evidence(tmp_path, capsys):
    f = _one_item(tmp_path, [{"figure": "n8/nf_db"}])
    assert _state(capsys, tmp_path, f) == ["thing (not built): a thing"]
    figs = tmp_path / "build" / "n8" / "figures.json"
    figs.parent.mkdir(parents=True)
    figs.write_text(json.dumps({"gain_db": {"value": 16.0, "unit": "dB", "conditions": {"units": 8}}}))
    assert _state(capsys, tmp_path, f) == ["thing (not built): a thing"]
    figs.write_text(json.dumps({"nf_db": {"value": 5.0, "unit": "dB", "conditions": {"units": 8}}}))
    assert _state(capsys, tmp_path, f) == []


NODE = "tests/test_sizes.py::test_size_is_signed_off[16]"


@pytest.mark.parametrize("outcome,built", [
    ("passed", True), ("failed", False), ("error", False), ("skipped", False)])
def test_test_evidence_counts_only_a_pass(tmp_path, capsys, outcome, built):
    f = _one_item(tmp_path, [{"test": NODE}])
    _junit(tmp_path / "build" / "tests" / "junit.xml", {NODE: outcome})
    assert _state(capsys, tmp_path, f) == ([] if built else ["thing (not built): a thing"])


def test_a_test_not_in_the_record_or_no_record_is_not_built(tmp_path, capsys):
    f = _one_item(tmp_path, [{"test": NODE}])
    assert _state(capsys, tmp_path, f) == ["thing (not built): a thing"]  # no record
    record = tmp_path / "build" / "tests" / "junit.xml"
    _junit(record, {"tests/test_sizes.py::test_size_is_signed_off[4]": "passed"})
    assert _state(capsys, tmp_path, f) == ["thing (not built): a thing"]  # did not run
    record.write_text("<testsuites><testsuite>")  # broken off
    assert _state(capsys, tmp_path, f) == ["thing (not built): a thing"]
    rc, out, _ = run_check(capsys, "--build-dir", str(tmp_path / "build"),
                           "--deliverables", str(f))
    assert "unreadable" in out
    _junit(record, {NODE: "passed"})
    assert _state(capsys, tmp_path, f) == []


def test_a_test_passed_once_and_failed_once_is_not_built(tmp_path, capsys):
    f = _one_item(tmp_path, [{"test": NODE}])
    record = _junit(tmp_path / "build" / "tests" / "junit.xml", {NODE: "passed"})
    text = record.read_text().replace("</testsuite>", '<testcase classname="tests.test_sizes" '
                                      'name="test_size_is_signed_off[16]"><error message="teardown"/>'
                                      "</testcase></testsuite>")
    record.write_text(text)
    assert _state(capsys, tmp_path, f) == ["thing (not built): a thing"]


def test_the_record_can_be_named(tmp_path, capsys):
    f = _one_item(tmp_path, [{"test": NODE}])
    elsewhere = _junit(tmp_path / "elsewhere.xml", {NODE: "passed"})
    assert _state(capsys, tmp_path, f) == ["thing (not built): a thing"]
    assert _state(capsys, tmp_path, f, "--tests-record", str(elsewhere)) == []


def test_rows_evidence(tmp_path, capsys):
    spec = sp.load_spec()
    f = _one_item(tmp_path, [{"rows": 1}])
    assert _state(capsys, tmp_path, f) == ["thing (not built): a thing"]
    figs = _passing_figures(spec, 1)
    p = tmp_path / "build" / "n1" / "figures.json"
    p.parent.mkdir(parents=True)
    p.write_text(json.dumps(figs))
    assert _state(capsys, tmp_path, f) == []
    figs["gain_db"][-1]["value"] = 14.0  # one combination of one row
    p.write_text(json.dumps(figs))
    assert _state(capsys, tmp_path, f) == ["thing (not built): a thing"]


def test_the_state_lines_say_what_is_missing(tmp_path, capsys):
    f = _one_item(tmp_path, [{"file": "n1/driver_n1.lef"}, {"test": NODE}])
    rc, out, _ = run_check(capsys, "--build-dir", str(tmp_path / "build"), "--deliverables", str(f))
    line = next(x for x in out.splitlines() if x.startswith("thing "))
    assert f" {dl.NOT_BUILT} " in line and "no file" in line and "driver_n1.lef" in line
    assert NODE in line and "missing (`make test` writes it)" in line
    head = next(x for x in out.splitlines() if x.startswith("== kobias deliverables"))
    assert "1 items, 0 built" in head


def test_figures_mode_says_the_deliverables_are_judged_over_the_build(tmp_path, capsys):
    rc, out, _ = run_check(capsys, "--figures", str(tmp_path / "none.json"), "--units", "1")
    assert rc == 0 and "judged over the whole build with --build-dir" in out
    assert all("(not built)" not in e for e in the_list(out))


# ---------------------------------------------------------------- the record pytest writes


def test_node_ids_map_to_what_pytest_records(tmp_path):
    """Run pytest itself (with workers, as `make test` does) and read its record back."""
    tests = tmp_path / "tests"
    tests.mkdir()
    (tests / "test_sample.py").write_text(textwrap.dedent('''
        import pytest

        def test_ok():
            pass

        def test_bad():
            assert 1 == 2

        @pytest.mark.parametrize("n", [4, 16])
        def test_n(n):
            assert n == 4

        @pytest.mark.parametrize("x", ["a::b", "c[d]"])
        def test_odd_ids(x):
            pass

        class TestGroup:
            def test_in_class(self):
                pass

        @pytest.fixture
        def broken():
            raise RuntimeError("set-up")

        def test_error(broken):
            pass
    '''))
    record = tmp_path / "out" / "junit.xml"
    p = subprocess.run([sys.executable, "-m", "pytest", "-n", "2", "-q", "-p", "no:cacheprovider",
                        f"--junitxml={record}", "--rootdir", str(tmp_path), "tests"],
                       cwd=tmp_path, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert p.returncode == 1, p.stdout + p.stderr  # some fail, on purpose
    rec = dl.read_test_record(record)
    assert rec.problem is None
    base = "tests/test_sample.py::"
    assert {k: rec.outcome(base + k) for k in (
        "test_ok", "test_bad", "test_n[4]", "test_n[16]", "test_odd_ids[a::b]",
        "test_odd_ids[c[d]]", "TestGroup::test_in_class", "test_error",
        "test_absent")} == {
        "test_ok": "passed", "test_bad": "failed", "test_n[4]": "passed", "test_n[16]": "failed",
        "test_odd_ids[a::b]": "passed", "test_odd_ids[c[d]]": "passed",
        "TestGroup::test_in_class": "passed", "test_error": "error",
        "test_absent": f"not in the test record {record}"}


def test_make_test_writes_the_record_the_check_reads():
    """`make test` (the README's test command) writes BUILD/tests/junit.xml afresh."""
    out = subprocess.run(["make", "-n", "--no-print-directory", "test", "JOBS=2"], cwd=REPO,
                         capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert out.returncode == 0, out.stderr
    record = f"build/{dl.TESTS_RECORD}"
    line = next(x for x in out.stdout.splitlines() if " -m pytest " in x)
    # a run that stops part-way leaves no record of an earlier run behind
    assert line.startswith(f"rm -f {record} && ") and f"--junitxml={record}" in line


# ---------------------------------------------------------------- malformed files


def _only_x(raw):
    raw.clear()
    raw["x"] = 1


MALFORMED = {  # case -> (change, what the error must say)
    "no top-level fields": (_only_x, "missing top-level field(s) schema, brief, items"),
    "wrong schema": (lambda raw: raw.update(schema="kobias-deliverables/0"), "schema must be"),
    "unknown top field": (lambda raw: raw.update(extra=1), "unknown top-level field(s) extra"),
    "no items": (lambda raw: raw.update(items=[]), "'items' must be a non-empty list"),
    "item not a mapping": (lambda raw: raw["items"].append("view_lef"), "an item must be a mapping"),
    "missing evidence": (lambda raw: item_of(raw, "view_lef").pop("evidence"),
                         "item 'view_lef': missing field(s) evidence"),
    "missing what": (lambda raw: item_of(raw, "datasheet").pop("what"), "missing field(s) what"),
    "unknown field": (lambda raw: item_of(raw, "view_lef").update(built=True),
                      "unknown field(s) built"),
    "bad id": (lambda raw: item_of(raw, "view_lef").update(id="View LEF"), "snake_case"),
    "duplicate id": (lambda raw: raw["items"].append(copy.deepcopy(item_of(raw, "view_lef"))),
                     "duplicate item id 'view_lef'"),
    "unknown group": (lambda raw: item_of(raw, "view_lef").update(group="misc"), "unknown group 'misc'"),
    "empty evidence": (lambda raw: item_of(raw, "view_lef").update(evidence=[]),
                       "evidence must be a non-empty list"),
    "unknown kind": (lambda raw: item_of(raw, "view_lef").update(evidence=[{"url": "x"}]),
                     "unknown evidence kind 'url'"),
    "two kinds on a line": (lambda raw: item_of(raw, "datasheet").update(
        evidence=[{"file": "n{n}/a", "test": "tests/test_x.py::test_y"}]), "each evidence line is one of"),
    "evidence not text": (lambda raw: item_of(raw, "view_lef").update(evidence=[{"file": 3}]),
                          "file evidence must be non-empty text"),
    "{n} without units": (lambda raw: item_of(raw, "view_lef").pop("units"),
                          "names {n} but the item gives no units"),
    "units without {n}": (lambda raw: item_of(raw, "view_lef").update(evidence=[{"file": "a.lef"}]),
                          "no evidence names {n}"),
    "units out of range": (lambda raw: item_of(raw, "view_lef").update(units=[0, 8]),
                           "units must be a non-empty list"),
    "another placeholder": (lambda raw: item_of(raw, "view_lef").update(
        evidence=[{"file": "n{n}/driver_n{N}.lef"}]), "the only placeholder is {n}"),
    "absolute file": (lambda raw: item_of(raw, "fault_spacing_cut").update(
        evidence=[{"file": "/tmp/x.lef"}]), "a path under the build dir"),
    "file out of the build": (lambda raw: item_of(raw, "fault_spacing_cut").update(
        evidence=[{"file": "../x.lef"}]), "a path under the build dir"),
    "figure without N": (lambda raw: item_of(raw, "bench_noise_nf").update(
        evidence=[{"figure": "nf_db"}]), "nN/measure"),
    "figure of N=17": (lambda raw: item_of(raw, "bench_noise_nf").update(
        evidence=[{"figure": "n17/nf_db"}]), "nN/measure"),
    "test not a node id": (lambda raw: item_of(raw, "fault_spacing_cut").update(
        evidence=[{"test": "test_spacing_fault_fails_drc_on_m4e_alone"}]), "a pytest node id"),
    "test outside tests/": (lambda raw: item_of(raw, "fault_spacing_cut").update(
        evidence=[{"test": "kobias/spec.py::main"}]), "a pytest node id"),
    "rows of N=17": (lambda raw: item_of(raw, "signoff_n8_rows_after_extraction").update(
        evidence=[{"rows": 17}]), "an N from 1 to 16"),
    "rows not a number": (lambda raw: item_of(raw, "signoff_n8_rows_after_extraction").update(
        evidence=[{"rows": "eight"}]), "an N from 1 to 16"),
}


@pytest.mark.parametrize("case", sorted(MALFORMED))
def test_malformed_deliverables_are_refused(raw, tmp_path, case):
    change, msg = MALFORMED[case]
    change(raw)
    bad = tmp_path / "deliverables.yaml"
    bad.write_text(yaml.safe_dump(raw, sort_keys=False))
    with pytest.raises(dl.DeliverablesError, match=re.escape(msg)) as e:
        dl.load_deliverables(bad)
    assert str(bad) in str(e.value)


@pytest.mark.parametrize("text,msg", [
    ("items: [\n  - id: a\n   group: views\n", "bad YAML"),
    ("- a\n- list\n", "must be a mapping"),
    ("", "must be a mapping"),
])
def test_bad_yaml_deliverables_are_refused(tmp_path, text, msg):
    bad = tmp_path / "deliverables.yaml"
    bad.write_text(text)
    with pytest.raises(dl.DeliverablesError, match=msg):
        dl.load_deliverables(bad)
    with pytest.raises(dl.DeliverablesError, match="cannot read deliverables"):
        dl.load_deliverables(tmp_path / "nope.yaml")


@pytest.mark.parametrize("mode", [["--validate"], ["--build-dir", "BUILD"]])
def test_the_cli_refuses_a_malformed_file_in_one_line(raw, tmp_path, mode):
    item_of(raw, "view_lef")["group"] = "misc"
    bad = tmp_path / "deliverables.yaml"
    bad.write_text(yaml.safe_dump(raw, sort_keys=False))
    args = [str(tmp_path) if a == "BUILD" else a for a in mode]
    out = subprocess.run([sys.executable, "-m", "kobias.spec", *args, "--deliverables", str(bad)],
                         cwd=REPO, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert out.returncode == 2 and out.stdout == ""
    lines = out.stderr.strip().splitlines()
    assert len(lines) == 1 and "item 'view_lef': unknown group 'misc'" in lines[0], out.stderr
