"""The spec as data: the committed spec holds the brief's table, the loader refuses
bad specs, and the checker honours min/max, strict/inclusive and coverage exactly."""
from __future__ import annotations

import copy
import itertools
import json
import math
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from kobias import spec as sp

REPO = Path(__file__).resolve().parent.parent
SPEC = REPO / "spec" / "driver.yaml"

# The brief's binding rows for N=8 at 900 MHz: id -> (figure, sense, strict, unit).
BRIEF_BINDING = {
    "gain_db": (15.0, "min", False, "dB"),
    "op1db_dbm": (6.0, "min", False, "dBm"),
    "nf_db": (6.0, "max", False, "dB"),
    "icq_ma": (12.0, "max", False, "mA"),
    "kmin": (1.0, "min", True, "1"),
    "vbe_shift_reduction_pct": (25.0, "min", False, "%"),
}
BRIEF_STRETCH = ("pae_p1db_pct", "ampm_p1db_deg", "icq_drift_pct", "area_um2")


@pytest.fixture(scope="module")
def spec() -> sp.Spec:
    return sp.load_spec(SPEC)


@pytest.fixture()
def raw() -> dict:
    """The committed spec as plain data, to be broken one way per test."""
    return copy.deepcopy(yaml.safe_load(SPEC.read_text()))


def row_of(raw: dict, row_id: str) -> dict:
    return next(r for r in raw["rows"] if r["id"] == row_id)


def full_figures(row: sp.Row, value: float, units: int) -> dict:
    """One measurement at every combination the row asks for, all of one value."""
    axes = {"corner": row.conditions.get("corners") or [None],
            "temp_c": row.conditions.get("temperatures_c") or [None],
            "view": row.conditions.get("extraction") or [None]}
    out = []
    for c, t, v in itertools.product(*axes.values()):
        cond = {"units": units, "corner": c, "temp_c": t, "view": v}
        out.append({"value": value, "conditions": {k: x for k, x in cond.items() if x is not None}})
    return {row.measure: out}


def status(spec: sp.Spec, row_id: str, figures: dict, units: int = 8) -> sp.RowResult:
    rep = sp.check(spec, figures, units)
    return next(r for r in rep.results if r.row.id == row_id)


# ---------------------------------------------------------------- committed spec


def test_committed_spec_holds_the_brief_binding_rows(spec):
    for row_id, (fig, sense, strict, unit) in BRIEF_BINDING.items():
        r = spec.row(row_id)
        assert (r.kind, r.brief, r.limit, r.revision) == ("binding", fig, fig, None), row_id
        assert (r.sense, r.strict, r.unit, r.units) == (sense, strict, unit, (8,)), row_id
        assert r.conditions["vcc_v"] == 1.5
        assert "typ" in r.conditions["corners"] and len(r.conditions["corners"]) >= 3
        assert "extracted" in r.conditions["extraction"]
    binding = {r.id for r in spec.rows if r.kind == "binding"}
    assert binding == set(BRIEF_BINDING)


def test_committed_spec_frequencies_and_conditions(spec):
    for row_id in ("gain_db", "op1db_dbm", "nf_db", "vbe_shift_reduction_pct"):
        assert spec.row(row_id).frequency_hz == 900e6
    assert spec.row("kmin").frequency_hz == (100e6, 5e9)
    assert spec.row("icq_ma").frequency_hz is None
    assert spec.row("vbe_shift_reduction_pct").conditions["pin_dbm"] == [-30, -10]


def test_committed_spec_holds_the_stretch_rows_ungated(spec):
    for row_id in BRIEF_STRETCH:
        r = spec.row(row_id)
        assert r.kind == "stretch" and not r.gates and r.units == (8,)
        assert r.brief is None  # the brief gives no figure for them
    assert spec.row("icq_drift_pct").conditions["temperature_range_c"] == [-40, 125]
    assert {r.id for r in spec.rows if r.kind == "stretch"} == set(BRIEF_STRETCH)


def test_committed_spec_spine_rows_for_n1(spec):
    rows = {r.id: r for r in spec.rows_for(1)}
    assert rows["n1_icq_ma"].measure == "icq_ma" and rows["n1_icq_ma"].limit == 1.5
    assert rows["n1_gain_db"].measure == "gain_db" and rows["n1_gain_db"].limit == 15.0
    tol = rows["n1_pex_icq_delta_pct"]
    assert (tol.limit, tol.sense, tol.unit) == (5.0, "max", "%")
    tol = rows["n1_pex_gain_delta_db"]
    assert (tol.limit, tol.sense, tol.unit) == (1.0, "max", "dB")
    assert all(r.kind == "spine" and r.basis for r in rows.values())


def test_committed_corners_are_typical_and_two_extremes(spec):
    assert spec.corners["typ"] == {"hbt": "hbt_typ", "mos": "mos_tt", "res": "res_typ",
                                   "cap": "cap_typ"}
    assert spec.corners["wcs"]["hbt"] == "hbt_wcs" and spec.corners["bcs"]["hbt"] == "hbt_bcs"
    assert spec.released is False


# ---------------------------------------------------------------- limits, exactly


def _limit_cases():
    # (row id, figure just outside, figure just inside, does the limit itself pass?)
    lo, hi = -math.inf, math.inf
    return [
        ("gain_db", math.nextafter(15.0, lo), math.nextafter(15.0, hi), True),  # min, >=
        ("op1db_dbm", math.nextafter(6.0, lo), 6.0, True),  # min, >=
        ("nf_db", math.nextafter(6.0, hi), math.nextafter(6.0, lo), True),  # max, <=
        ("icq_ma", 12.000001, 11.999999, True),  # max, <=
        ("kmin", 1.0, math.nextafter(1.0, hi), False),  # strict min: K = 1 fails
        ("vbe_shift_reduction_pct", 24.999, 25.0, True),
    ]


@pytest.mark.parametrize("row_id,outside,inside,limit_passes", _limit_cases())
def test_figure_just_past_the_limit_misses_and_just_inside_passes(spec, row_id, outside,
                                                                  inside, limit_passes):
    row = spec.row(row_id)
    assert status(spec, row_id, full_figures(row, outside, 8)).status == "NOT-YET-MET"
    assert status(spec, row_id, full_figures(row, inside, 8)).status == "PASS"
    at_limit = status(spec, row_id, full_figures(row, row.limit, 8)).status
    assert at_limit == ("PASS" if limit_passes else "NOT-YET-MET")


def test_strict_max_excludes_its_limit(raw):
    r = row_of(raw, "nf_db")
    r["strict"] = True
    spec = sp.parse_spec(raw)
    row = spec.row("nf_db")
    assert row.relation == "<"
    assert status(spec, "nf_db", full_figures(row, 6.0, 8)).status == "NOT-YET-MET"
    assert status(spec, "nf_db", full_figures(row, math.nextafter(6.0, 0), 8)).status == "PASS"


def test_margin_is_positive_inside_for_both_senses(spec):
    assert status(spec, "gain_db", full_figures(spec.row("gain_db"), 16.5, 8)).margin == 1.5
    assert status(spec, "nf_db", full_figures(spec.row("nf_db"), 5.0, 8)).margin == 1.0
    assert status(spec, "nf_db", full_figures(spec.row("nf_db"), 7.0, 8)).margin == -1.0


def test_worst_corner_decides_for_each_sense(spec):
    """min rows are held at their lowest figure, max rows at their highest."""
    gain = full_figures(spec.row("gain_db"), 20.0, 8)
    gain["gain_db"][3]["value"] = 14.0
    res = status(spec, "gain_db", gain)
    assert (res.value, res.status) == (14.0, "NOT-YET-MET")
    assert res.worst == gain["gain_db"][3]["conditions"]
    nf = full_figures(spec.row("nf_db"), 4.0, 8)
    nf["nf_db"][-1]["value"] = 6.5
    res = status(spec, "nf_db", nf)
    assert (res.value, res.status) == (6.5, "NOT-YET-MET")
    nf["nf_db"][-1]["value"] = 1.0  # a better corner does not hide the others
    assert status(spec, "nf_db", nf).value == 4.0


# ---------------------------------------------------------------- not yet met


def test_missing_figure_is_not_yet_met(spec):
    rep = sp.check(spec, {}, 8)
    assert set(rep.not_yet_met) == {f"{r} (N=8)" for r in BRIEF_BINDING}
    assert all(r.status == "NOT-MEASURED" for r in rep.results if not r.row.gates)


def test_a_corner_not_measured_is_not_yet_met(spec):
    figs = full_figures(spec.row("gain_db"), 20.0, 8)
    dropped = figs["gain_db"].pop()  # every other combination passes
    res = status(spec, "gain_db", figs)
    assert res.status == "NOT-YET-MET"
    assert len(res.missing) == 1 and dropped["conditions"]["corner"] in res.missing[0]


def test_figures_at_conditions_the_row_does_not_ask_are_not_counted(spec):
    figs = full_figures(spec.row("gain_db"), 20.0, 8)
    for m in figs["gain_db"]:
        m["conditions"]["corner"] = "mos_sf"  # a corner the row does not name
    assert status(spec, "gain_db", figs).status == "NOT-YET-MET"


def test_stretch_rows_gate_nothing(spec):
    figs = full_figures(spec.row("icq_drift_pct"), 80.0, 8)
    rep = sp.check(spec, figs, 8)
    res = next(r for r in rep.results if r.row.id == "icq_drift_pct")
    assert res.status == "MEASURED"
    assert not any("icq_drift_pct" in x for x in rep.not_yet_met)


def test_rows_apply_to_the_n_being_built(spec):
    assert {r.row.id for r in sp.check(spec, {}, 1).results} == {
        "n1_icq_ma", "n1_gain_db", "n1_pex_icq_delta_pct", "n1_pex_gain_delta_db"}
    assert sp.check(spec, {}, 4).results == []
    ids8 = {r.row.id for r in sp.check(spec, {}, 8).results}
    assert ids8 == set(BRIEF_BINDING) | set(BRIEF_STRETCH)


def test_spine_row_reuses_measure_with_its_own_limit(spec):
    figs = full_figures(spec.row("n1_icq_ma"), 1.6, 1)  # inside 12 mA, outside 1.5 mA
    assert status(spec, "n1_icq_ma", figs, units=1).status == "NOT-YET-MET"
    figs = full_figures(spec.row("n1_icq_ma"), 1.5, 1)
    assert status(spec, "n1_icq_ma", figs, units=1).status == "PASS"


# ---------------------------------------------------------------- figures format


@pytest.mark.parametrize("bad,msg", [
    ({"value": float("nan"), "conditions": {"units": 8}}, "finite"),
    ({"value": True, "conditions": {"units": 8}}, "finite"),
    ({"value": "15", "conditions": {"units": 8}}, "finite"),
    ({"value": 15.0}, "conditions"),
    ({"value": 15.0, "conditions": {"units": 1}}, "units=1"),
    ({"value": 15.0, "conditions": {}}, "units=None"),
])
def test_bad_figures_are_refused(spec, bad, msg):
    with pytest.raises(sp.FiguresError, match=msg):
        sp.check(spec, {"gain_db": bad}, 8)


def test_figure_in_another_unit_is_refused(spec):
    figs = full_figures(spec.row("icq_ma"), 0.008, 8)
    figs["icq_ma"][0]["unit"] = "A"
    with pytest.raises(sp.FiguresError, match="'A'"):
        sp.check(spec, figs, 8)
    figs["icq_ma"][0]["unit"] = "mA"
    assert status(spec, "icq_ma", figs).status == "PASS"


def test_unknown_measures_are_listed_unused(spec):
    rep = sp.check(spec, {"icq_ma_pex": {"value": 1.0, "conditions": {"units": 1}}}, 1)
    assert rep.unused == ["icq_ma_pex"]
    assert any("UNUSED" in line and "icq_ma_pex" in line for line in rep.lines())


# ---------------------------------------------------------------- malformed specs


def _drop(field):
    return lambda raw: row_of(raw, "gain_db").pop(field)


def _set(row_id, field, value):
    return lambda raw: row_of(raw, row_id).__setitem__(field, value)


def _dup_id(raw):
    raw["rows"].append(copy.deepcopy(row_of(raw, "nf_db")))


def _dup_measure(raw):
    r = copy.deepcopy(row_of(raw, "nf_db"))
    r["id"] = "nf2_db"
    raw["rows"].append(r)


def _revise(row_id, limit, reason="hand analysis, milestone 1"):
    def f(raw):
        r = row_of(raw, row_id)
        r["limit"] = limit
        r["revision"] = {"limit": limit, "reason": reason}
    return f


MALFORMED = {
    "missing sense": (_drop("sense"), "missing field.*sense"),
    "missing limit": (_drop("limit"), "missing field.*limit"),
    "missing brief": (_drop("brief"), "missing field.*brief"),
    "missing unit": (_drop("unit"), "missing field.*unit"),
    "missing conditions": (_drop("conditions"), "missing field.*conditions"),
    "missing units": (_drop("units"), "missing field.*units"),
    "unknown sense": (_set("gain_db", "sense", "atleast"), "unknown sense 'atleast'"),
    "unknown kind": (_set("gain_db", "kind", "soft"), "unknown kind"),
    "unknown unit": (_set("gain_db", "unit", "dBx"), "unknown unit"),
    "unknown field": (_set("gain_db", "limt", 15.0), "unknown field.*limt"),
    "brief figure null": (_set("gain_db", "brief", None), "brief's figure"),
    "limit not a number": (_set("gain_db", "limit", "15"), "limit must be a finite number"),
    "limit a bool": (_set("gain_db", "limit", True), "limit must be a finite number"),
    "strict not bool": (_set("kmin", "strict", "yes"), "strict must be true or false"),
    "limit moved without revision": (_set("gain_db", "limit", 14.0), "must equal the brief"),
    "units out of range": (_set("gain_db", "units", [17]), "units must be"),
    "units empty": (_set("gain_db", "units", []), "units must be"),
    "duplicate id": (_dup_id, "duplicate row id 'nf_db'"),
    "duplicate measure for one N": (_dup_measure, "measure.*nf_db.*N=8"),
    "revision beyond 6 dB": (_revise("gain_db", 8.99), "beyond 6 dB"),
    "revision beyond 6 dB up": (_revise("nf_db", 12.01), "beyond 6 dB"),
    "revision beyond x2 down": (_revise("vbe_shift_reduction_pct", 12.49), "factor of 2"),
    "revision beyond x2 up": (_revise("icq_ma", 24.01), "factor of 2"),
    "revision flips sign": (_revise("icq_ma", -12.0), "factor of 2"),
    "revision without reason": (_revise("gain_db", 12.0, reason=""), "reason"),
    "two revisions": (_set("gain_db", "revision", [{"limit": 14.0, "reason": "a"},
                                                   {"limit": 13.0, "reason": "b"}]),
                      "one revision at most"),
    "revision limit differs from limit in force": (
        _set("gain_db", "revision", {"limit": 13.0, "reason": "x"}), "revision.limit"),
    "spine row without basis": (lambda raw: row_of(raw, "n1_icq_ma").pop("basis"), "basis"),
    "only the typical corner": (
        lambda raw: row_of(raw, "gain_db").__setitem__(
            "conditions", {**row_of(raw, "gain_db")["conditions"], "corners": ["typ"]}),
        "at least two extremes"),
    "unknown corner": (
        lambda raw: row_of(raw, "nf_db").__setitem__(
            "conditions", {**row_of(raw, "nf_db")["conditions"], "corners": ["typ", "wcs", "hot"]}),
        "conditions.corners"),
    "binding row not extracted": (
        lambda raw: row_of(raw, "nf_db").__setitem__(
            "conditions", {**row_of(raw, "nf_db")["conditions"], "extraction": ["schematic"]}),
        "after extraction"),
    "corner with a wrong section": (
        lambda raw: raw["corners"]["wcs"].__setitem__("hbt", "hbt_slow"), "hbt section"),
    "no rows": (lambda raw: raw.__setitem__("rows", []), "non-empty list"),
    "no schema": (lambda raw: raw.pop("schema"), "schema"),
}


@pytest.mark.parametrize("case", sorted(MALFORMED))
def test_malformed_spec_is_rejected(raw, case):
    break_it, msg = MALFORMED[case]
    break_it(raw)
    with pytest.raises(sp.SpecError, match=msg):
        sp.parse_spec(raw)


@pytest.mark.parametrize("text,msg", [
    ("rows: [\n  - id: gain_db\n   kind: binding\n", "bad YAML"),
    ("- just\n- a list\n", "must be a mapping"),
    ("", "must be a mapping"),
])
def test_bad_yaml_file_is_rejected(tmp_path, text, msg):
    p = tmp_path / "spec.yaml"
    p.write_text(text)
    with pytest.raises(sp.SpecError, match=msg) as e:
        sp.load_spec(p)
    assert str(p) in str(e.value)


def test_missing_spec_file_is_a_clear_error(tmp_path):
    with pytest.raises(sp.SpecError, match="cannot read spec"):
        sp.load_spec(tmp_path / "nope.yaml")


@pytest.mark.parametrize("row_id,limit", [
    ("gain_db", 9.0), ("gain_db", 21.0),  # exactly 6 dB either way
    ("vbe_shift_reduction_pct", 12.5), ("icq_ma", 24.0),  # exactly x2 either way
])
def test_revision_up_to_the_brief_step_is_accepted_and_keeps_the_brief(raw, row_id, limit):
    _revise(row_id, limit)(raw)
    spec = sp.parse_spec(raw)
    row = spec.row(row_id)
    assert (row.limit, row.brief, row.revision.limit) == (limit, BRIEF_BINDING[row_id][0], limit)
    line = sp.format_result(status(spec, row_id, {}))
    assert f"limit {row.relation} {limit:.6g}" in line
    assert f"brief {row.relation} {BRIEF_BINDING[row_id][0]:.6g}" in line


def test_phase_revision_is_10_degrees(raw):
    r = row_of(raw, "ampm_p1db_deg")
    r["brief"] = 20.0  # a stretch row given a figure, to test the deg step
    _revise("ampm_p1db_deg", 30.0)(raw)
    assert sp.parse_spec(raw).row("ampm_p1db_deg").limit == 30.0
    _revise("ampm_p1db_deg", 30.5)(raw)
    with pytest.raises(sp.SpecError, match="beyond 10 deg"):
        sp.parse_spec(raw)


def test_revised_limit_is_the_one_checked(raw):
    _revise("gain_db", 12.0)(raw)
    spec = sp.parse_spec(raw)
    figs = full_figures(spec.row("gain_db"), 13.0, 8)  # misses 15, meets 12
    assert status(spec, "gain_db", figs).status == "PASS"


# ---------------------------------------------------------------- printout and CLI


def _write_figs(path: Path, figs: dict) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(figs))
    return path


def _cli(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "kobias.spec", *args], cwd=REPO,
                          capture_output=True, text=True, timeout=60)


def _inside(r: sp.Row) -> float:
    if r.limit is None:
        return 1.0
    if not r.strict:
        return r.limit
    return r.limit + 1 if r.sense == "min" else r.limit - 1


def _all_passing(spec: sp.Spec, units: int) -> dict:
    figs: dict = {}
    for r in spec.rows_for(units):
        figs.update(full_figures(r, _inside(r), units))
    return figs


def test_printout_one_line_per_row_then_the_list(spec, tmp_path):
    figs = full_figures(spec.row("nf_db"), 5.25, 8)
    p = _write_figs(tmp_path / "n8" / "figures.json", figs)
    out = _cli("--figures", str(p), "--units", "8")
    assert out.returncode == 0, out.stderr
    lines = out.stdout.splitlines()
    for r in spec.rows_for(8):
        assert sum(line.startswith(r.id + " ") for line in lines) == 1, r.id
    nf = next(line for line in lines if line.startswith("nf_db "))
    assert "5.25 dB" in nf and "limit <= 6 dB" in nf and "brief <= 6 dB" in nf
    assert "+0.75 dB" in nf and " PASS " in nf
    gain = next(line for line in lines if line.startswith("gain_db "))
    assert "NOT-YET-MET" in gain and "not measured" in gain
    tail = out.stdout[out.stdout.index("NOT-YET-MET ("):]
    assert "gain_db (N=8)" in tail and "nf_db (N=8)" not in tail
    assert "pae_p1db_pct" not in tail  # stretch rows never stand in the list


def test_release_mode_fails_while_the_list_holds_a_row(spec, tmp_path):
    p = _write_figs(tmp_path / "f.json", full_figures(spec.row("nf_db"), 5.0, 8))
    assert _cli("--figures", str(p), "--units", "8", "--release").returncode == 1
    p = _write_figs(tmp_path / "g.json", _all_passing(spec, 8))
    out = _cli("--figures", str(p), "--units", "8", "--release")
    assert out.returncode == 0, out.stdout + out.stderr
    assert "NOT-YET-MET: none" in out.stdout


def test_released_spec_gates_without_the_flag(raw, tmp_path):
    raw["released"] = True
    s = tmp_path / "spec.yaml"
    s.write_text(yaml.safe_dump(raw))
    out = _cli("--spec", str(s), "--figures", str(tmp_path / "none.json"), "--units", "8")
    assert out.returncode == 1 and "gain_db (N=8)" in out.stdout


def test_build_dir_mode_lists_every_n_in_one_list(spec, tmp_path):
    _write_figs(tmp_path / "n1" / "figures.json", _all_passing(spec, 1))
    out = _cli("--build-dir", str(tmp_path))
    assert out.returncode == 0, out.stderr
    tail = out.stdout[out.stdout.index("NOT-YET-MET ("):]
    assert "gain_db (N=8)" in tail and "(N=1)" not in tail
    assert f"no {tmp_path / 'n8' / 'figures.json'}: nothing measured yet" in out.stdout


@pytest.mark.parametrize("args,msg", [
    (["--units", "8"], "one of the arguments"),
    (["--figures", "x.json"], "needs --units"),
    (["--figures", "x.json", "--units", "0"], "units must be from 1 to 16"),
    (["--figures", "x.json", "--units", "x"], "whole number"),
])
def test_cli_bad_arguments_exit_2(args, msg):
    out = _cli(*args)
    assert out.returncode == 2 and msg in out.stderr


def test_cli_bad_spec_or_figures_exit_2(tmp_path):
    bad = tmp_path / "bad.yaml"
    bad.write_text("schema: [\n")
    out = _cli("--spec", str(bad), "--build-dir", str(tmp_path))
    assert out.returncode == 2 and "bad YAML" in out.stderr
    figs = _write_figs(tmp_path / "f.json", {"gain_db": {"value": "high", "conditions": {}}})
    out = _cli("--figures", str(figs), "--units", "8")
    assert out.returncode == 2 and "finite number" in out.stderr
    broken = tmp_path / "broken.json"
    broken.write_text('{"gain_db": ')
    out = _cli("--figures", str(broken), "--units", "8")
    assert out.returncode == 2 and "cannot read figures" in out.stderr
