"""The spec as data: the committed spec holds the brief's table, the loader refuses
bad specs, and the checker honours min/max, strict/inclusive and coverage exactly."""
from __future__ import annotations

import copy
import dataclasses
import itertools
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from kobias import limits as lim
from kobias import spec as sp

REPO = Path(__file__).resolve().parent.parent
SPEC = REPO / "spec" / "driver.yaml"
BRIEF = REPO.parent / "shared" / "brief.md"  # the customer's brief, verbatim
BRIEF_LIST_HEAD = "Binding rows for N=8, at 900 MHz:"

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
# The brief's name of each binding row -> the row that must carry its words.
BRIEF_NAMES = {
    "gain": "gain_db",
    "OP1dB": "op1db_dbm",
    "NF": "nf_db",
    "Icq": "icq_ma",
    "K": "kmin",
    "V_BE-shift reduction against the resistor-biased reference": "vbe_shift_reduction_pct",
}
INFO = {  # id -> (N, measure, unit)
    "ibias_ma": (8, "ibias_ma", "mA"), "pdc_mw": (8, "pdc_mw", "mW"),
    "n1_ibias_ma": (1, "ibias_ma", "mA"), "n1_pdc_mw": (1, "pdc_mw", "mW"),
}
# Rows added by issue 24 ("N=8 stable in a package"), after the milestone, each with a
# line of its own in kobias/limits.py: id -> (N, measure, limit, sense, strict, unit).
# Every one is a spine row over 0.1-5 GHz at its N's corners and views.
ROWS_ADDED_BY_ISSUE_24 = {
    "pkg_kmin": (8, "pkg_kmin", 1.0, "min", True, "1"),
    "pkg_mu_min": (8, "pkg_mu_min", 1.0, "min", True, "1"),
    "n1_kmin": (1, "kmin", 1.0, "min", True, "1"),
    "n1_mu_min": (1, "mu_min", 1.0, "min", True, "1"),
    "n1_pkg_kmin": (1, "pkg_kmin", 1.0, "min", True, "1"),
    "n1_pkg_mu_min": (1, "pkg_mu_min", 1.0, "min", True, "1"),
}
ISSUE_24_N8 = {i for i, v in ROWS_ADDED_BY_ISSUE_24.items() if v[0] == 8}
ISSUE_24_N1 = {i for i, v in ROWS_ADDED_BY_ISSUE_24.items() if v[0] == 1}
# The row added by issue 25 (OP1dB converged in the time step), with its line in
# kobias/limits.py: id -> (N, measure, limit, sense, strict, unit).
ROWS_ADDED_BY_ISSUE_25 = {
    "op1db_step_spread_db": (8, "op1db_step_spread_db", 0.1, "max", False, "dB"),
}
ROWS_ADDED = {**ROWS_ADDED_BY_ISSUE_24, **ROWS_ADDED_BY_ISSUE_25}
ADDED_N8 = {i for i, v in ROWS_ADDED.items() if v[0] == 8}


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
        out.append({"value": value, "unit": row.unit,
                    "conditions": {k: x for k, x in cond.items() if x is not None}})
    return {row.measure: out}


def status(spec: sp.Spec, row_id: str, figures: dict, units: int = 8) -> sp.RowResult:
    rep = sp.check(spec, figures, units)
    return next(r for r in rep.results if r.row.id == row_id)


# ---------------------------------------------------------------- committed spec


def test_committed_spec_holds_the_brief_binding_rows(spec):
    for row_id, (fig, sense, strict, unit) in BRIEF_BINDING.items():
        r = spec.row(row_id)
        assert (r.kind, r.brief, r.limit) == ("binding", fig, fig), row_id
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
    assert spec.row("mu_min").frequency_hz == (100e6, 5e9)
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
    spine = {"n1_icq_ma", "n1_gain_db", "n1_pex_icq_delta_pct", "n1_pex_gain_delta_db"} | ISSUE_24_N1
    assert all(rows[i].kind == "spine" and rows[i].basis for i in spine)
    assert {i: r.kind for i, r in rows.items() if i not in spine} == {
        "n1_ibias_ma": "info", "n1_pdc_mw": "info"}  # the rest print only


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
        ("mu_min", 1.0, math.nextafter(1.0, hi), False),  # spine, strict min: mu = 1 fails
        ("vbe_shift_reduction_pct", 24.999, 25.0, True),
        ("icq_floor_ma", math.nextafter(8.8, lo), 8.8, True),  # spine min, >=
        ("n8_pex_icq_delta_pct", math.nextafter(5.0, hi), 5.0, True),  # spine max, <=
        ("n8_pex_gain_delta_db", math.nextafter(1.0, hi), 1.0, True),
    ]


@pytest.mark.parametrize("row_id,outside,inside,limit_passes", _limit_cases())
def test_figure_just_past_the_limit_misses_and_just_inside_passes(spec, row_id, outside,
                                                                  inside, limit_passes):
    row = spec.row(row_id)
    assert status(spec, row_id, full_figures(row, outside, 8)).status == "NOT-YET-MET"
    assert status(spec, row_id, full_figures(row, inside, 8)).status == "PASS"
    at_limit = status(spec, row_id, full_figures(row, row.limit, 8)).status
    assert at_limit == ("PASS" if limit_passes else "NOT-YET-MET")


def test_strict_max_excludes_its_limit(raw, monkeypatch):
    # the brief has no strict max row: the checker is shown one by changing the words
    # the loader holds (kobias/limits.py) along with the row, here only
    monkeypatch.setitem(lim.BRIEF_WORDS, "nf_db", "NF < 6 dB")
    r = row_of(raw, "nf_db")
    r["strict"] = True
    r["brief_row"] = "NF < 6 dB"  # the words must say strict too, or the loader refuses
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


# ---------------------------------------------------------------- one item just past

# Each gating row is held at its worst corner-and-view: one combination just past the
# limit while every other passes must be NOT-YET-MET, and the same combination just
# inside must PASS. (row id, N, the others' figure, just past, just inside)
_LO, _HI = -math.inf, math.inf
ONE_ITEM_CASES = [
    ("gain_db", 8, 16.0, math.nextafter(15.0, _LO), 15.0),  # min, >=
    ("op1db_dbm", 8, 7.0, math.nextafter(6.0, _LO), 6.0),
    ("nf_db", 8, 5.0, math.nextafter(6.0, _HI), 6.0),  # max, <=
    ("icq_ma", 8, 10.0, math.nextafter(12.0, _HI), 12.0),
    ("kmin", 8, 1.5, 1.0, 1.0 + 1e-9),  # strict min: K = 1 itself fails
    ("mu_min", 8, 1.5, 1.0, math.nextafter(1.0, _HI)),  # spine, strict min: mu = 1 itself fails
    ("vbe_shift_reduction_pct", 8, 50.0, math.nextafter(25.0, _LO), 25.0),
    ("icq_floor_ma", 8, 10.0, math.nextafter(8.8, _LO), 8.8),  # spine min
    ("n8_pex_icq_delta_pct", 8, 1.0, math.nextafter(5.0, _HI), 5.0),  # spine max
    ("n8_pex_gain_delta_db", 8, 0.5, math.nextafter(1.0, _HI), 1.0),
    ("n1_icq_ma", 1, 1.2, math.nextafter(1.5, _HI), 1.5),  # the N=1 spine rows
    ("n1_gain_db", 1, 16.0, math.nextafter(15.0, _LO), 15.0),
    ("n1_pex_icq_delta_pct", 1, 1.0, math.nextafter(5.0, _HI), 5.0),
    ("n1_pex_gain_delta_db", 1, 0.5, math.nextafter(1.0, _HI), 1.0),
]
# the rows added by issue 24, all strict min at 1: K or mu = 1 itself fails
ONE_ITEM_CASES_ADDED_BY_ISSUE_24 = [(i, n, 1.5, 1.0, math.nextafter(1.0, _HI))
                                    for i, (n, *_) in ROWS_ADDED_BY_ISSUE_24.items()]
# the row added by issue 25: max, inclusive (0.1 dB between the two finest step counts passes)
ONE_ITEM_CASES_ADDED_BY_ISSUE_24 += [("op1db_step_spread_db", 8, 0.02, math.nextafter(0.1, _HI), 0.1)]
_COMMITTED = sp.load_spec(SPEC)


def _one_item_params():
    out = []
    for row_id, n, others, past, inside in ONE_ITEM_CASES + ONE_ITEM_CASES_ADDED_BY_ISSUE_24:
        row = _COMMITTED.row(row_id)
        for i, m in enumerate(full_figures(row, others, n)[row.measure]):
            name = "-".join(str(v) for k, v in m["conditions"].items() if k != "units")
            out.append(pytest.param(row_id, n, others, past, inside, i, id=f"{row_id}-{name}"))
    return out


def test_one_item_cases_cover_every_gating_row(spec):
    cases = ONE_ITEM_CASES + ONE_ITEM_CASES_ADDED_BY_ISSUE_24
    assert {c[0] for c in cases} == {r.id for r in spec.rows if r.gates}
    # the N=8 rows over 3 corners x 2 views, the agreement rows over 3 corners; issue
    # 24's six rows and issue 25's one over 3 corners x 2 views
    assert len(_one_item_params()) == 6 * 6 + 3 * 2 + 2 * 6 + 2 * 6 + 2 * 3 + 6 * 6 + 1 * 6


@pytest.mark.parametrize("row_id,n,others,past,inside,index", _one_item_params())
def test_one_combination_just_past_alone_is_not_yet_met(spec, row_id, n, others, past,
                                                        inside, index):
    row = spec.row(row_id)
    figs = full_figures(row, others, n)
    planted = figs[row.measure][index]
    assert row.inside(others) and not row.inside(past) and row.inside(inside)
    planted["value"] = past
    rep = sp.check(spec, figs, n)
    res = next(r for r in rep.results if r.row.id == row_id)
    assert (res.status, res.value, res.missing) == ("NOT-YET-MET", past, ())
    assert res.worst == planted["conditions"]  # the one combination is named
    assert f"{row_id} (N={n})" in rep.not_yet_met
    planted["value"] = inside
    res = status(spec, row_id, figs, n)
    assert (res.status, res.value) == ("PASS", inside)


@pytest.mark.parametrize("row_id,n,others,past", [
    ("gain_db", 8, 16.0, math.nextafter(15.0, _LO)),
    ("nf_db", 8, 5.0, math.nextafter(6.0, _HI)),
    ("kmin", 8, 1.5, 1.0),
    ("mu_min", 8, 1.5, 1.0),
    ("n1_icq_ma", 1, 1.2, math.nextafter(1.5, _HI)),
    ("n1_gain_db", 1, 16.0, math.nextafter(15.0, _LO)),
])
@pytest.mark.parametrize("corner", ["typ", "wcs", "bcs"])
def test_a_failure_in_the_schematic_view_alone_is_not_yet_met(spec, row_id, n, others, past,
                                                              corner):
    """Every extracted figure passes; one corner of the schematic view is just past."""
    row = spec.row(row_id)
    figs = full_figures(row, others, n)
    for m in figs[row.measure]:
        if (m["conditions"]["view"], m["conditions"]["corner"]) == ("schematic", corner):
            m["value"] = past
    res = status(spec, row_id, figs, n)
    assert res.status == "NOT-YET-MET"
    assert (res.worst["view"], res.worst["corner"], res.value) == ("schematic", corner, past)
    assert all(row.inside(m["value"]) for m in figs[row.measure]
               if m["conditions"]["view"] == "extracted")


def _icq_window_params():
    row = _COMMITTED.row("icq_ma")
    out = []
    for i, m in enumerate(full_figures(row, 10.0, 8)["icq_ma"]):
        name = f"{m['conditions']['corner']}-{m['conditions']['view']}"
        out.append(pytest.param(i, id=name))
    return out


@pytest.mark.parametrize("index", _icq_window_params())
def test_icq_window_one_combination_under_the_floor_or_over_the_ceiling(spec, index):
    """icq_floor_ma and icq_ma share the measure icq_ma: one corner-and-view below the
    floor fails the floor only, one above the ceiling the ceiling only."""
    figs = full_figures(spec.row("icq_ma"), 10.0, 8)
    planted = figs["icq_ma"][index]
    for value, want in (
        (math.nextafter(8.8, _LO), {"icq_floor_ma": "NOT-YET-MET", "icq_ma": "PASS"}),
        (8.8, {"icq_floor_ma": "PASS", "icq_ma": "PASS"}),
        (12.0, {"icq_floor_ma": "PASS", "icq_ma": "PASS"}),
        (math.nextafter(12.0, _HI), {"icq_floor_ma": "PASS", "icq_ma": "NOT-YET-MET"}),
    ):
        planted["value"] = value
        rep = sp.check(spec, figs, 8)
        got = {r.row.id: r.status for r in rep.results if r.row.id in want}
        assert got == want, value
        for rid, st in want.items():
            if st == "NOT-YET-MET":
                res = next(r for r in rep.results if r.row.id == rid)
                assert res.worst == planted["conditions"] and res.value == value


# ---------------------------------------------------------------- not yet met


def test_missing_figure_is_not_yet_met(spec):
    rep = sp.check(spec, {}, 8)
    assert set(rep.not_yet_met) == {f"{r} (N=8)" for r in list(BRIEF_BINDING) + [
        "icq_floor_ma", "mu_min", "n8_pex_icq_delta_pct", "n8_pex_gain_delta_db", *ADDED_N8]}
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
        "n1_icq_ma", "n1_gain_db", "n1_pex_icq_delta_pct", "n1_pex_gain_delta_db",
        "n1_ibias_ma", "n1_pdc_mw"} | ISSUE_24_N1
    assert sp.check(spec, {}, 4).results == []
    ids8 = {r.row.id for r in sp.check(spec, {}, 8).results}
    assert ids8 == set(BRIEF_BINDING) | set(BRIEF_STRETCH) | {
        "ibias_ma", "pdc_mw", "icq_floor_ma", "mu_min", "n8_pex_icq_delta_pct", "n8_pex_gain_delta_db"} | ADDED_N8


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
    ({"value": 15.0, "unit": "dB", "conditions": {"units": 1}}, "units=1"),
    ({"value": 15.0, "unit": "dB", "conditions": {}}, "units=None"),
    ({"value": 15.0, "conditions": {"units": 8}}, "has no unit"),
    ({"value": 15.0, "unit": None, "conditions": {"units": 8}}, "has no unit"),
    ({"value": 15.0, "unit": "", "conditions": {"units": 8}}, "has no unit"),
    ({"value": 15.0, "unit": " ", "conditions": {"units": 8}}, "has no unit"),
    ({"value": 15.0, "unit": 1, "conditions": {"units": 8}}, "unit must be text"),
])
def test_bad_figures_are_refused(spec, bad, msg):
    with pytest.raises(sp.FiguresError, match=msg):
        sp.check(spec, {"gain_db": bad}, 8)


@pytest.mark.parametrize("row_id, n", [("gain_db", 8), ("kmin", 8), ("icq_ma", 8), ("n1_icq_ma", 1)])
def test_a_figure_without_its_unit_is_refused_in_one_line(spec, tmp_path, row_id, n):
    """Every figure of a passing row names its unit; the same file with one figure's
    unit removed (one combination of one row) is refused, by check() and by the CLI
    (one line on stderr naming the figure, exit 2), never read as a pass."""
    row = spec.row(row_id)
    inside = row.limit + (1.0 if row.sense == "min" else -1.0) * (0.1 if row.unit == "1" else 1.0)
    figs = full_figures(row, inside, n)
    assert status(spec, row_id, figs, units=n).status == "PASS"
    out = _cli("--figures", str(_write_figs(tmp_path / "ok.json", figs)), "--units", str(n))
    assert out.returncode == 0, out.stderr
    del figs[row.measure][-1]["unit"]
    with pytest.raises(sp.FiguresError, match=rf"{row.measure}: value .* has no unit"):
        sp.check(spec, figs, n)
    out = _cli("--figures", str(_write_figs(tmp_path / "bad.json", figs)), "--units", str(n))
    err = out.stderr.strip().splitlines()
    assert out.returncode == 2 and len(err) == 1 and "has no unit" in err[0] and row.measure in err[0], out


def test_figure_in_another_unit_is_refused(spec):
    figs = full_figures(spec.row("icq_ma"), 0.008, 8)
    figs["icq_ma"][0]["unit"] = "A"
    with pytest.raises(sp.FiguresError, match="'A'"):
        sp.check(spec, figs, 8)
    figs["icq_ma"][0]["unit"] = "mA"
    assert status(spec, "icq_ma", figs).status == "PASS"


def test_unknown_measures_are_listed_unused(spec):
    rep = sp.check(spec, {"icq_ma_pex": {"value": 1.0, "unit": "mA", "conditions": {"units": 1}}}, 1)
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
    "limit moved off the brief's figure": (_set("gain_db", "limit", 14.0),
                                           "limit 14.0 must equal the brief's figure 15.0"),
    "units out of range": (_set("gain_db", "units", [17]), "units must be"),
    "units empty": (_set("gain_db", "units", []), "units must be"),
    "duplicate id": (_dup_id, "duplicate row id 'nf_db'"),
    "duplicate measure for one N": (_dup_measure, "measure.*nf_db.*N=8"),
    # no revision path: the field itself is refused, whatever it holds
    "a revision on a binding row": (_set("gain_db", "revision", {"limit": 15.0, "reason": "x"}),
                                    "field 'revision': a limit never changes"),
    "a null revision": (_set("nf_db", "revision", None), "field 'revision': a limit never changes"),
    "a revision on a stretch row": (_set("pae_p1db_pct", "revision", {"limit": 25.0, "reason": "x"}),
                                    "field 'revision': a limit never changes"),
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
    "info row with a limit": (_set("ibias_ma", "limit", 1.0), "an info row has no limit"),
    "info row with a brief figure": (_set("pdc_mw", "brief", 10.0), "an info row has no limit"),
    "info row with a revision": (_set("n1_pdc_mw", "revision", {"limit": 1.0, "reason": "x"}),
                                 "field 'revision'"),
    "stretch row given a brief figure": (_set("ampm_p1db_deg", "brief", 5.0),
                                         "the brief gives a stretch row no figure"),
    "stretch row without a limit": (_set("area_um2", "limit", None), "needs a limit"),
    "spine row without a limit": (_set("icq_floor_ma", "limit", None), "needs a limit"),
    "info row strict": (_set("n1_ibias_ma", "strict", True), "an info row has no limit"),
    "unknown unit mWh": (_set("pdc_mw", "unit", "mWh"), "unknown unit"),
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


# ---------------------------------------------------------------- printout and CLI


def _write_figs(path: Path, figs: dict) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(figs))
    return path


def _cli(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "kobias.spec", *args], cwd=REPO,
                          capture_output=True, text=True)


def sp_items():
    from kobias.deliverables import load_deliverables
    return load_deliverables()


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


@pytest.mark.parametrize("n", [1, 8])
def test_every_measured_row_prints_its_margin(spec, n):
    """Each row with a limit, measured, prints its margin to the limit in the row's unit,
    its worst measurement's: positive inside, negative past. Here every row's measure is
    past its limit at one corner and view (one unit, or a tenth of a dimensionless limit;
    of two rows on one measure the later one's), inside elsewhere."""
    figs = _all_passing(spec, n)
    for r in spec.rows_for(n):
        if r.limit is not None:
            step = abs(r.limit) / 10 if r.unit == "1" else 1.0
            figs[r.measure][-1]["value"] = r.limit - step if r.sense == "min" else r.limit + step
    rep = sp.check(spec, figs, n)
    past = 0
    for res in rep.results:
        (line,) = [l for l in rep.lines() if l.startswith(res.row.id + " ")]
        shown = line.split(" margin ")[1].split()
        if res.row.limit is None:
            assert shown[0] == "-", line
            continue
        unit = "" if res.row.unit == "1" else res.row.unit
        assert shown[0] == f"{res.margin:+.4g}" and (shown[1] == unit or not unit), line
        assert (float(shown[0]) < 0) == (not res.row.inside(res.value)), line
        past += float(shown[0]) < 0
    assert past >= len([r for r in spec.rows_for(n) if r.limit is not None]) - 1  # icq_ma shares its measure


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
    tail = out.stdout[out.stdout.index("NOT-YET-MET ("):].splitlines()
    entries = [line[4:] for line in tail[1:]]
    assert int(tail[0].split("(")[1].split(")")[0]) == len(entries)
    rows = [e for e in entries if e.endswith(")") and "(N=" in e]
    assert "gain_db (N=8)" in rows and not any(e.endswith("(N=1)") for e in rows)
    # beside the rows, the deliverable items not built (none is, in an empty build)
    items = sp_items()
    assert [e for e in entries if e not in rows] == [
        f"{i.id} (not built): {i.what}" for i in items]
    assert f"no {tmp_path / 'n8' / 'figures.json'}: nothing measured yet" in out.stdout


@pytest.mark.parametrize("args,msg", [
    (["--units", "8"], "one of the arguments"),
    (["--figures", "x.json"], "needs --units"),
    (["--figures", "x.json", "--units", "0"], "units must be a whole number from 1 to 16"),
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


# ---------------------------------------------------------------- the brief's own words

# The test reads the brief with its own pattern (not the module's), so a wrong reading
# in kobias/spec.py cannot agree with itself.
RELATION = {">=": ("min", False), ">": ("min", True), "<=": ("max", False), "<": ("max", True)}
LINE = re.compile(r"^(?P<name>.+?) (?P<rel>>=|<=|>|<) (?P<num>[+-]?[0-9.]+) ?"
                  r"(?P<unit>%|dBm|dB|mA)?(?: from (?P<f0>[0-9.]+) to (?P<f1>[0-9.]+) GHz)?$")


def words(text: str) -> tuple | None:
    """(name, sense, strict, figure, unit, band) of one binding line, or None."""
    m = LINE.match(text)
    if not m:
        return None
    band = (float(m["f0"]) * 1e9, float(m["f1"]) * 1e9) if m["f0"] else None
    return (m["name"], *RELATION[m["rel"]], float(m["num"]), m["unit"] or "1", band)


def brief_binding_lines() -> list[str]:
    """The brief's list 'Binding rows for N=8, at 900 MHz', one text per '- ' line."""
    if not BRIEF.is_file():
        # never a skip: without the brief the spec cannot be held against it
        pytest.fail(f"the brief is missing: {BRIEF} (../shared/brief.md from the "
                    f"repository); the spec cannot be held against it")
    lines = BRIEF.read_text().splitlines()
    assert BRIEF_LIST_HEAD in lines, f"{BRIEF}: no line {BRIEF_LIST_HEAD!r}"
    out = []
    for line in lines[lines.index(BRIEF_LIST_HEAD) + 1:]:
        if not line.startswith("- "):
            break
        out.append(line[2:].strip())
    assert out, f"{BRIEF}: no '- ' lines under {BRIEF_LIST_HEAD!r}"
    return out


def _faithful(row: sp.Row, line: str) -> bool:
    """The row quotes the line, or a part of it that reads the same."""
    w = words(row.brief_row or "")
    return bool(row.brief_row) and row.brief_row in line and w is not None \
        and w[1:] == words(line)[1:]


def _band(row: sp.Row):
    return row.frequency_hz if isinstance(row.frequency_hz, tuple) else None


def test_brief_binding_list_is_read_whole():
    lines = brief_binding_lines()
    assert all(words(line) for line in lines), lines
    assert [words(line)[0] for line in lines] == list(BRIEF_NAMES)


def test_missing_brief_fails_and_never_skips(monkeypatch, tmp_path):
    monkeypatch.setitem(globals(), "BRIEF", tmp_path / "shared" / "brief.md")
    with pytest.raises(pytest.fail.Exception, match="the brief is missing"):
        brief_binding_lines()


def test_each_brief_line_has_exactly_one_binding_row_and_back(spec):
    lines = brief_binding_lines()
    binding = [r for r in spec.rows if r.kind == "binding"]
    for line in lines:
        hits = [r.id for r in binding if _faithful(r, line)]
        assert len(hits) == 1, f"brief line {line!r}: rows quoting it {hits}"
        name, sense, strict, figure, unit, band = words(line)
        r = spec.row(hits[0])
        assert r.id == BRIEF_NAMES[name], line
        assert (r.sense, r.strict, r.brief, r.unit, _band(r)) == (sense, strict, figure,
                                                                 unit, band), line
    for r in binding:
        hits = [line for line in lines if _faithful(r, line)]
        assert len(hits) == 1, f"row {r.id}: brief_row {r.brief_row!r} in lines {hits}"


def test_loader_reads_the_brief_lines_as_the_test_does():
    for line in brief_binding_lines():
        w = sp.parse_brief_row(line)
        assert (w.name, w.sense, w.strict, w.figure, w.unit, w.band_hz) == words(line), line


def test_committed_spec_loads_with_its_brief_words(spec):
    for r in spec.rows:
        if r.kind != "binding":
            assert r.brief_row is None and r.brief_words is None, r.id
            continue
        w = r.brief_words
        assert (w.sense, w.strict, w.figure, w.unit, w.band_hz) == (
            r.sense, r.strict, r.brief, r.unit, _band(r)), r.id


@pytest.mark.parametrize("text,expected", [
    ("NF <= 6 dB", ("NF", "max", False, 6.0, "dB", None)),
    ("OP1dB >= +6 dBm", ("OP1dB", "min", False, 6.0, "dBm", None)),
    ("K > 1 from 0.1 to 5 GHz", ("K", "min", True, 1.0, "1", (1e8, 5e9))),
    ("reduction >= 25%", ("reduction", "min", False, 25.0, "%", None)),
    ("Icq <= 12 mA", ("Icq", "max", False, 12.0, "mA", None)),
    ("P < 2.5mW", ("P", "max", True, 2.5, "mW", None)),
    ("S11 < -10 dB from 800 MHz to 1 GHz", ("S11", "max", True, -10.0, "dB", (8e8, 1e9))),
])
def test_parse_brief_row(text, expected):
    w = sp.parse_brief_row(text)
    assert (w.name, w.sense, w.strict, w.figure, w.unit, w.band_hz) == expected
    assert w.relation in text


@pytest.mark.parametrize("text", [
    "NF is at most 6 dB", "NF <= 6 dBx", "NF => 6 dB", "NF =< 6 dB", "<= 6 dB",
    "NF <= six dB", "K > 1 from 0.1 to 5", "K > 1 from 0.1 GHz",
])
def test_unreadable_brief_words_are_refused(raw, text):
    row_of(raw, "nf_db")["brief_row"] = text
    with pytest.raises(sp.SpecError, match="cannot read brief_row"):
        sp.parse_spec(raw)


def _fields(row_id, **fields):
    return lambda raw: row_of(raw, row_id).update(fields)


_up, _down = (lambda x: math.nextafter(x, math.inf)), (lambda x: math.nextafter(x, 0))
AGAINST_THE_WORDS = {  # case -> (change, what the error must say)
    "nf sense flipped to min": (_fields("nf_db", sense="min"),
                                "sense min, but '<=' means sense max"),
    "nf strict": (_fields("nf_db", strict=True), "strict true, but '<=' means strict false"),
    "nf brief figure 3": (_fields("nf_db", brief=3.0, limit=3.0),
                          "brief 3.0, but the brief's figure is 6.0"),
    "nf brief just above": (_fields("nf_db", brief=_up(6.0), limit=_up(6.0)),
                            "the brief's figure is 6.0"),
    "nf brief just below": (_fields("nf_db", brief=_down(6.0), limit=_down(6.0)),
                            "the brief's figure is 6.0"),
    "nf unit dBm": (_fields("nf_db", unit="dBm"), "unit 'dBm', but the brief's unit is 'dB'"),
    "gain sense flipped to max": (_fields("gain_db", sense="max"), "'>=' means sense min"),
    "icq unit uA": (_fields("icq_ma", unit="uA"), "the brief's unit is 'mA'"),
    "vbe unit dimensionless": (_fields("vbe_shift_reduction_pct", unit="1"),
                               "the brief's unit is '%'"),
    "kmin sense flipped to max": (_fields("kmin", sense="max"), "'>' means sense min"),
    "kmin not strict": (_fields("kmin", strict=False), "'>' means strict true"),
    "kmin band start just below": (_fields("kmin", frequency_hz=[_down(1e8), 5e9]), "band"),
    "kmin band start just above": (_fields("kmin", frequency_hz=[_up(1e8), 5e9]), "band"),
    "kmin band end just below": (_fields("kmin", frequency_hz=[1e8, _down(5e9)]), "band"),
    "kmin band end just above": (_fields("kmin", frequency_hz=[1e8, _up(5e9)]), "band"),
    "kmin band dropped": (_fields("kmin", frequency_hz=9e8), "band None"),
    "gain given a band": (_fields("gain_db", frequency_hz=[1e8, 5e9]),
                          "the brief's band is None"),
    "binding row without its words": (lambda raw: row_of(raw, "nf_db").pop("brief_row"),
                                      "must quote its line"),
    "words on a stretch row": (_fields("pae_p1db_pct", brief_row="PAE >= 10%"),
                               "binding rows only"),
    "words on a spine row": (_fields("n1_icq_ma", brief_row="Icq <= 1.5 mA"),
                             "binding rows only"),
    "words on an info row": (_fields("pdc_mw", brief_row="P <= 20 mW"), "binding rows only"),
}


def assert_refused_on_load(raw: dict, tmp_path: Path, change, msg: str) -> None:
    """The committed spec with one change, written to a file: load_spec refuses it with
    msg and names the file."""
    change(raw)
    copy_ = tmp_path / "driver.yaml"
    copy_.write_text(yaml.safe_dump(raw, sort_keys=False))
    with pytest.raises(sp.SpecError, match=re.escape(msg)) as e:
        sp.load_spec(copy_)
    assert str(copy_) in str(e.value)


@pytest.mark.parametrize("case", sorted(AGAINST_THE_WORDS))
def test_a_copy_of_the_spec_against_the_brief_words_is_refused(raw, tmp_path, case):
    change, msg = AGAINST_THE_WORDS[case]
    assert_refused_on_load(raw, tmp_path, change, msg)


# ---------------------------------------------------------------- info rows


def test_committed_spec_info_rows(spec):
    assert {r.id for r in spec.rows if r.kind == "info"} == set(INFO)
    for row_id, (n, measure, unit) in INFO.items():
        r = spec.row(row_id)
        assert (r.units, r.measure, r.unit) == ((n,), measure, unit), row_id
        assert (r.brief, r.limit, r.strict) == (None, None, False), row_id
        assert not r.gates
        # read against Icq: measured where the Icq row of the same N is
        icq = next(x for x in spec.rows_for(n) if x.measure == "icq_ma" and x.sense == "max")
        assert r.axes() == icq.axes() and r.axes()["view"] == ("schematic", "extracted")
    for row_id in ("pdc_mw", "n1_pdc_mw"):
        q = spec.row(row_id).quantity.replace(" ", "")
        assert "VCC*I(VCC)+VCAS*I(VCAS)+VBIAS*I(VBIAS)" in q
    for row_id in ("ibias_ma", "n1_ibias_ma"):
        assert "bias-feed supply vbias" in spec.row(row_id).quantity


@pytest.mark.parametrize("n", [1, 8])
def test_info_rows_are_printed_and_never_gate(spec, n):
    ids = [i for i, (un, _, _) in INFO.items() if un == n]
    gating = {r.label for r in sp.check(spec, {}, n).results if r.row.gates}
    rep = sp.check(spec, {}, n)
    assert {r.row.id: r.status for r in rep.results if r.row.id in ids} == dict.fromkeys(
        ids, "NOT-MEASURED")
    assert set(rep.not_yet_met) == gating
    figs = {}
    for i in ids:
        figs.update(full_figures(spec.row(i), 1e6, n))  # far past any sensible figure
    figs["pdc_mw"][2]["value"] = 2e6
    rep = sp.check(spec, figs, n)
    res = {r.row.id: r for r in rep.results}
    assert all(res[i].status == "MEASURED" for i in ids)
    assert set(rep.not_yet_met) == gating and rep.unused == []
    pdc = res["pdc_mw" if n == 8 else "n1_pdc_mw"]
    assert pdc.value == 2e6  # sense max: the highest is printed
    line = sp.format_result(pdc)
    assert "limit none (info)" in line and "brief (info row)" in line
    assert " MEASURED  highest at " in line and "NOT-YET-MET" not in line
    figs["ibias_ma"].pop()  # one combination short: not measured, still no gate
    res = {r.row.id: r for r in sp.check(spec, figs, n).results}
    assert res["ibias_ma" if n == 8 else "n1_ibias_ma"].status == "NOT-MEASURED"


def test_info_figure_units(spec):
    figs = full_figures(spec.row("pdc_mw"), 12.0, 8)
    figs["pdc_mw"][0]["unit"] = "mW"
    assert status(spec, "pdc_mw", figs).status == "MEASURED"
    figs["pdc_mw"][0]["unit"] = "W"
    with pytest.raises(sp.FiguresError, match="'W'"):
        sp.check(spec, figs, 8)


def test_icq_rows_count_the_whole_collector_supply_current(spec):
    for row_id in ("icq_ma", "n1_icq_ma"):
        q = " ".join(spec.row(row_id).quantity.split())
        assert "the whole current the 1.5 V collector supply delivers" in q, row_id
        assert "choke path" in q and "bias follower T2" in q, row_id


# ---------------------------------------------------------------- reserved figure keys


def test_reserved_underscore_keys_are_skipped(spec, tmp_path):
    figs = full_figures(spec.row("nf_db"), 5.0, 8)
    figs["_inputs"] = {"driver_n8.spice": "0" * 64, "driver_n8.pex.spice": "f" * 64}
    figs["_note"] = "any JSON at all"
    assert set(sp.parse_figures(figs, 8)) == {"nf_db"}
    rep = sp.check(spec, figs, 8)
    assert rep.unused == [] and status(spec, "nf_db", figs).status == "PASS"
    out = _cli("--figures", str(_write_figs(tmp_path / "f.json", figs)), "--units", "8")
    assert out.returncode == 0, out.stderr
    assert "_inputs" not in out.stdout and "UNUSED" not in out.stdout


@pytest.mark.parametrize("key", ["inputs", "x_inputs", " _inputs"])
def test_only_a_leading_underscore_reserves_a_key(spec, key):
    # just past the rule: the same content under a key not starting with '_' is read
    # as a measurement, and this one is not a measurement
    figs = {key: {"driver_n8.spice": "0" * 64}}
    with pytest.raises(sp.FiguresError, match="a measurement is"):
        sp.check(spec, figs, 8)


# ---------------------------------------------------------------- limits that cannot move

# The limits fixed by the first milestone (2026-12-16, docs/hand_analysis.md): typed here
# once, apart from kobias/limits.py (the table the loader reads), so that editing both
# the spec and that table still turns this file red. A limit never changes.
LIMITS_AFTER_MILESTONE = {
    "gain_db": 15.0, "op1db_dbm": 6.0, "nf_db": 6.0, "icq_ma": 12.0, "kmin": 1.0,
    "vbe_shift_reduction_pct": 25.0,
    "pae_p1db_pct": 25.0, "ampm_p1db_deg": 5.0, "icq_drift_pct": 30.0, "area_um2": 35000.0,
    "icq_floor_ma": 8.8, "mu_min": 1.0,
    "n1_icq_ma": 1.5, "n1_gain_db": 15.0, "n1_pex_icq_delta_pct": 5.0, "n1_pex_gain_delta_db": 1.0,
    "n8_pex_icq_delta_pct": 5.0, "n8_pex_gain_delta_db": 1.0,
}
# stretch and spine rows: id -> (sense, strict, unit), as fixed
SENSES_AFTER_MILESTONE = {
    "pae_p1db_pct": ("min", False, "%"), "ampm_p1db_deg": ("max", False, "deg"),
    "icq_drift_pct": ("max", False, "%"), "area_um2": ("max", False, "um2"),
    "icq_floor_ma": ("min", False, "mA"), "mu_min": ("min", True, "1"),
    "n8_pex_icq_delta_pct": ("max", False, "%"), "n8_pex_gain_delta_db": ("max", False, "dB"),
    "n1_icq_ma": ("max", False, "mA"), "n1_gain_db": ("min", False, "dB"),
    "n1_pex_icq_delta_pct": ("max", False, "%"), "n1_pex_gain_delta_db": ("max", False, "dB"),
}


# The rows added by issue 24, after the milestone: their limits and senses, merged with
# the milestone's where a test needs every row.
LIMITS_ADDED_BY_ISSUE_24 = {i: v[2] for i, v in ROWS_ADDED_BY_ISSUE_24.items()}
SENSES_ADDED_BY_ISSUE_24 = {i: v[3:] for i, v in ROWS_ADDED_BY_ISSUE_24.items()}
LIMITS_ADDED_BY_ISSUE_25 = {i: v[2] for i, v in ROWS_ADDED_BY_ISSUE_25.items()}
SENSES_ADDED_BY_ISSUE_25 = {i: v[3:] for i, v in ROWS_ADDED_BY_ISSUE_25.items()}


def test_milestone_is_done_and_limits_are_fixed(spec):
    assert spec.milestone is not None and spec.milestone.done
    assert (REPO / spec.milestone.report).exists()
    limits = {r.id: r.limit for r in spec.rows if r.limit is not None}
    assert limits == {**LIMITS_AFTER_MILESTONE, **LIMITS_ADDED_BY_ISSUE_24, **LIMITS_ADDED_BY_ISSUE_25}
    assert not set(LIMITS_AFTER_MILESTONE) & (set(LIMITS_ADDED_BY_ISSUE_24) | set(LIMITS_ADDED_BY_ISSUE_25))
    for r in spec.rows:
        if r.kind in ("binding", "stretch"):
            assert r.milestone is not None and len(r.milestone.reason) > 80, r.id
            want = "first-limit" if r.kind == "stretch" else "confirmed"
            assert r.milestone.decision == want, r.id


def test_the_loaders_table_is_the_fixed_one():
    """kobias/limits.py, which the loader reads, holds the limits above and the brief's
    words for each binding row, word for word from the brief's list."""
    assert {i: f.limit for i, f in lim.FROZEN.items()} == {
        i: v for i, v in {**LIMITS_AFTER_MILESTONE, **LIMITS_ADDED_BY_ISSUE_24, **LIMITS_ADDED_BY_ISSUE_25}.items()
        if i not in BRIEF_BINDING}
    assert {i: (f.sense, f.strict, f.unit) for i, f in lim.FROZEN.items()} == {
        **SENSES_AFTER_MILESTONE, **SENSES_ADDED_BY_ISSUE_24, **SENSES_ADDED_BY_ISSUE_25}
    for i, (n, measure, *_) in ROWS_ADDED.items():
        assert (lim.FROZEN[i].kind, lim.FROZEN[i].units, lim.FROZEN[i].measure) == ("spine", (n,), measure), i
    assert set(lim.BRIEF_WORDS) == set(BRIEF_BINDING) and lim.BINDING_UNITS == (8,)
    for line in brief_binding_lines():
        assert lim.BRIEF_WORDS[BRIEF_NAMES[words(line)[0]]] == line, line


def test_the_loader_reads_the_table_itself(raw, monkeypatch):
    """Not a copy: with the table's stretch limit moved, the committed spec is refused."""
    sp.parse_spec(copy.deepcopy(raw), "committed")
    monkeypatch.setitem(lim.FROZEN, "pae_p1db_pct",
                        dataclasses.replace(lim.FROZEN["pae_p1db_pct"], limit=24.0))
    with pytest.raises(sp.SpecError, match="limit 25.0, frozen 24.0"):
        sp.parse_spec(raw, "committed")


def _row_copy(row_id, **fields):
    def f(raw):
        r = copy.deepcopy(row_of(raw, row_id))
        r.update(fields)
        raw["rows"].append(r)
    return f


def _drop_row(row_id):
    return lambda raw: raw["rows"].remove(row_of(raw, row_id))


def _as_stretch(raw):
    r = row_of(raw, "n1_icq_ma")
    r["kind"] = "stretch"
    r["milestone"] = {"decision": "first-limit", "estimate": 1.3, "reason": "x"}


FIXED = 'A limit never changes'
LIMITS_THAT_CANNOT_MOVE = {  # case -> (change, what the error must say)
    # binding rows: the limit is the figure of the brief's words
    "gain limit 14.99": (_fields("gain_db", limit=14.99),
                         "limit 14.99 must equal the brief's figure 15.0"),
    "gain limit 15.01": (_fields("gain_db", limit=15.01),
                         "limit 15.01 must equal the brief's figure 15.0"),
    "gain brief and limit 14.99": (_fields("gain_db", brief=14.99, limit=14.99),
                                   "brief 14.99, but the brief's figure is 15.0"),
    "gain brief and limit 15.01": (_fields("gain_db", brief=15.01, limit=15.01),
                                   "brief 15.01, but the brief's figure is 15.0"),
    "gain words, brief and limit 14.99": (
        _fields("gain_db", brief_row="gain >= 14.99 dB", brief=14.99, limit=14.99),
        "is not the brief's words 'gain >= 15 dB'"),
    "gain words, brief and limit 15.01": (
        _fields("gain_db", brief_row="gain >= 15.01 dB", brief=15.01, limit=15.01),
        "is not the brief's words 'gain >= 15 dB'"),
    "icq limit 12.01": (_fields("icq_ma", limit=12.01), "must equal the brief's figure 12.0"),
    "kmin limit 0.99": (_fields("kmin", limit=0.99), "must equal the brief's figure 1.0"),
    "nf words and sense flipped": (
        _fields("nf_db", brief_row="NF >= 6 dB", sense="min"),
        "is not the brief's words 'NF <= 6 dB'"),
    "binding row for N=4 as well": (_fields("gain_db", units=[8, 4]),
                                    "the brief's binding rows are for N=8"),
    "a binding row the brief has not": (
        _row_copy("nf_db", id="nf_extra_db", measure="nf_extra_db"),
        "not a row of the brief's binding list"),
    "binding row dropped": (_drop_row("nf_db"), "row(s) nf_db of the frozen table"),
    # stretch rows: their line of the frozen table
    "pae limit 24.99": (_fields("pae_p1db_pct", limit=24.99), "limit 24.99, frozen 25.0"),
    "pae limit 25.01": (_fields("pae_p1db_pct", limit=25.01), "limit 25.01, frozen 25.0"),
    "area limit 35001": (_fields("area_um2", limit=35001.0), "limit 35001.0, frozen 35000.0"),
    "ampm sense flipped": (_fields("ampm_p1db_deg", sense="min"), "sense 'min', frozen 'max'"),
    "icq drift strict": (_fields("icq_drift_pct", strict=True), "strict True, frozen False"),
    "area unit": (_fields("area_um2", unit="1"), "unit '1', frozen 'um2'"),
    "pae for N=1 too": (_fields("pae_p1db_pct", units=[1, 8]), "units (1, 8), frozen (8,)"),
    "stretch row dropped": (_drop_row("area_um2"), "row(s) area_um2 of the frozen table"),
    "a stretch row the table has not": (
        _row_copy("area_um2", id="area2_um2", measure="area2_um2"),
        "a stretch row not in the frozen table"),
    # spine rows
    "icq floor 8.79": (_fields("icq_floor_ma", limit=8.79), "limit 8.79, frozen 8.8"),
    "icq floor 8.81": (_fields("icq_floor_ma", limit=8.81), "limit 8.81, frozen 8.8"),
    "n1 icq 1.51": (_fields("n1_icq_ma", limit=1.51), "limit 1.51, frozen 1.5"),
    "n8 gain agreement 1.01": (_fields("n8_pex_gain_delta_db", limit=1.01), "limit 1.01, frozen 1.0"),
    "spine limit 50 dB": (_fields("n1_gain_db", limit=50.0), "limit 50.0, frozen 15.0"),
    "spine sense flipped": (_fields("n1_pex_icq_delta_pct", sense="min"),
                            "sense 'min', frozen 'max'"),
    "spine strict": (_fields("n1_gain_db", strict=True), "strict True, frozen False"),
    "spine unit": (_fields("icq_floor_ma", unit="uA"), "unit 'uA', frozen 'mA'"),
    "spine measure": (_fields("n1_gain_db", measure="gain_ext_db"),
                      "measure 'gain_ext_db', frozen 'gain_db'"),
    "spine kind": (_as_stretch, "kind 'stretch', frozen 'spine'"),
    "spine row dropped": (_drop_row("n8_pex_gain_delta_db"),
                          "row(s) n8_pex_gain_delta_db of the frozen table"),
    "a spine row the table has not": (
        _row_copy("n1_icq_ma", id="n1_icq2_ma", measure="icq2_ma"),
        "a spine row not in the frozen table"),
}


@pytest.mark.parametrize("case", sorted(LIMITS_THAT_CANNOT_MOVE))
def test_a_moved_limit_is_refused_by_the_loader(raw, tmp_path, case):
    change, msg = LIMITS_THAT_CANNOT_MOVE[case]
    assert_refused_on_load(raw, tmp_path, change, msg)
    with pytest.raises(sp.SpecError, match=re.escape(msg)):
        sp.parse_spec(raw, "edited")


def test_the_cli_refuses_a_moved_limit(raw, tmp_path):
    row_of(raw, "gain_db")["limit"] = 14.99
    bad = tmp_path / "driver.yaml"
    bad.write_text(yaml.safe_dump(raw, sort_keys=False))
    out = _cli("--spec", str(bad), "--validate")
    assert out.returncode == 2 and "must equal the brief's figure 15.0" in out.stderr


@pytest.mark.parametrize("case, edit, message", [
    ("no decision", lambda raw: row_of(raw, "nf_db").pop("milestone"), "needs its decision"),
    ("revised is no decision any more", lambda raw: row_of(raw, "nf_db")["milestone"].update(
        decision="revised"), "unknown milestone decision 'revised'"),
    ("binding first-limit", lambda raw: row_of(raw, "nf_db")["milestone"].update(
        decision="first-limit"), "does not agree"),
    ("stretch confirmed", lambda raw: row_of(raw, "pae_p1db_pct")["milestone"].update(
        decision="confirmed"), "does not agree"),
    ("unknown decision", lambda raw: row_of(raw, "nf_db")["milestone"].update(
        decision="waived"), "decision"),
    ("estimate not a number", lambda raw: row_of(raw, "nf_db")["milestone"].update(
        estimate="low"), "estimate"),
    ("decision on a spine row", lambda raw: row_of(raw, "icq_floor_ma").update(
        milestone={"decision": "confirmed", "estimate": 1.0, "reason": "x"}), "only binding"),
    ("milestone block malformed", lambda raw: raw.update(milestone={"done": True}), "milestone"),
])
def test_loader_refuses_a_bad_milestone(raw, case, edit, message):
    edit(raw)
    with pytest.raises(sp.SpecError, match=message):
        sp.parse_spec(raw, "bad")


def test_icq_window_rows_share_the_measure(spec, raw):
    """Icq has a ceiling (the brief's row) and a floor (spine, from the OP1dB estimate):
    one measure, two senses; a second row of the same sense is still refused."""
    hi, lo = spec.row("icq_ma"), spec.row("icq_floor_ma")
    assert (hi.measure, hi.sense, lo.measure, lo.sense) == ("icq_ma", "max", "icq_ma", "min")
    for v, want in ((8.79, (True, False)), (8.8, (True, True)), (12.0, (True, True)),
                    (12.01, (False, True))):
        assert (hi.inside(v), lo.inside(v)) == want, v
    r = copy.deepcopy(row_of(raw, "icq_floor_ma"))
    r["id"] = "icq_floor2_ma"
    raw["rows"].append(r)
    with pytest.raises(sp.SpecError, match="same sense"):
        sp.parse_spec(raw, "bad")


# ---------------------------------------------------------------- issue 24: the package sweep


def test_committed_spec_rows_added_by_issue_24(spec):
    for row_id, (n, measure, limit, sense, strict, unit) in ROWS_ADDED_BY_ISSUE_24.items():
        r = spec.row(row_id)
        assert (r.kind, r.units, r.measure, r.limit, r.sense, r.strict, r.unit) == (
            "spine", (n,), measure, limit, sense, strict, unit), row_id
        assert r.brief is None and r.basis and r.frequency_hz == (1e8, 5e9), row_id
        assert r.axes() == {"corner": ("typ", "wcs", "bcs"), "temp_c": (27.0,),
                            "view": ("schematic", "extracted")}, row_id
        assert r.conditions["vcc_v"] == 1.5
    assert {r.measure for r in spec.rows if r.measure in sp.PACKAGE_MEASURES} == set(sp.PACKAGE_MEASURES)


def test_committed_package_section(spec):
    """Every pin of the interface but the ground, positive values; the comment above the
    section says what the sweep is."""
    from kobias.interface import GROUND, PORTS
    pkg = spec.package
    assert pkg is not None and pkg.ground == GROUND
    assert sorted(pkg.pins) == sorted(p for p in PORTS if p != GROUND)
    assert pkg.pin_nh and pkg.ground_nh and all(v > 0 for v in pkg.pin_nh + pkg.ground_nh)
    head = SPEC.read_text().split("\npackage:\n")[0].rsplit("\n\n", 1)[1]
    for words in ("the ideal point", "each pin alone", "the ground alone", "all pins together"):
        assert words in head, words


def _pkg(**change):
    def f(raw):
        raw["package"].update(change)
    return f


def _pkg_drop(key):
    return lambda raw: raw["package"].pop(key)


MALFORMED_PACKAGE = {
    "no section, package rows": (lambda raw: raw.pop("package"), "measure the package sweep"),
    "not a mapping": (lambda raw: raw.__setitem__("package", [0.5, 1.0]), "package: must be a mapping"),
    "missing pins": (_pkg_drop("pins"), "package: missing key(s) pins"),
    "missing pin_nh": (_pkg_drop("pin_nh"), "package: missing key(s) pin_nh"),
    "missing ground_nh": (_pkg_drop("ground_nh"), "package: missing key(s) ground_nh"),
    "unknown key": (_pkg(ground_ph=[1.0]), "package: unknown key(s) ground_ph"),
    "negative pin inductance": (_pkg(pin_nh=[0.5, -1.0]), "pin_nh holds -1.0: a lead inductance is positive"),
    "zero ground inductance": (_pkg(ground_nh=[0.0, 0.1]), "ground_nh holds 0.0"),
    "negative ground inductance": (_pkg(ground_nh=[-0.1]), "ground_nh holds -0.1"),
    "inductance as text": (_pkg(pin_nh=[0.5, "1 nH"]), "pin_nh holds '1 nH', not a finite number"),
    "inductance a bool": (_pkg(ground_nh=[True]), "ground_nh holds True, not a finite number"),
    "inductance infinite": (_pkg(pin_nh=[math.inf]), "not a finite number"),
    "inductance null": (_pkg(ground_nh=[None]), "ground_nh holds None"),
    "empty values": (_pkg(pin_nh=[]), "pin_nh must be a non-empty list"),
    "values not a list": (_pkg(ground_nh=0.1), "ground_nh must be a non-empty list"),
    "value twice": (_pkg(pin_nh=[1.0, 1.0]), "lists a value more than once"),
    "a pin not in the interface": (_pkg(pins=["rfin", "rfout", "vcc", "vcas", "vbias", "vdd"]),
                                   "pins vdd are not ports of the interface"),
    "the ground listed as a pin": (_pkg(pins=["rfin", "rfout", "vcc", "vcas", "vbias", "vss"]),
                                   "pins list the ground 'vss'"),
    "gnd listed as a pin": (_pkg(pins=["rfin", "rfout", "vcc", "vcas", "vbias", "gnd"]),
                            "pins gnd are not ports of the interface"),
    "a pin missing": (_pkg(pins=["rfin", "rfout", "vcc", "vbias"]), "pins lack vcas"),
    "a pin twice": (_pkg(pins=["rfin", "rfout", "vcc", "vcas", "vbias", "vcc"]), "pins vcc listed more than once"),
    "pins not names": (_pkg(pins="rfin rfout vcc vcas vbias"), "pins must be a list"),
}


@pytest.mark.parametrize("case", sorted(MALFORMED_PACKAGE))
def test_a_malformed_package_section_is_refused_in_one_line(raw, case):
    change, msg = MALFORMED_PACKAGE[case]
    change(raw)
    with pytest.raises(sp.SpecError, match=re.escape(msg)) as e:
        sp.parse_spec(raw, "copy")
    assert "\n" not in str(e.value) and str(e.value).startswith("copy: ")


def test_the_cli_refuses_a_malformed_package_section_in_one_line(raw, tmp_path):
    raw["package"]["ground_nh"] = [0.1, -0.2]
    bad = tmp_path / "driver.yaml"
    bad.write_text(yaml.safe_dump(raw, sort_keys=False))
    out = _cli("--spec", str(bad), "--validate")
    err = out.stderr.strip().splitlines()
    assert out.returncode == 2 and len(err) == 1 and "package: ground_nh holds -0.2" in err[0], out


def test_a_spec_without_package_rows_needs_no_section(raw, monkeypatch):
    """The section is the sweep of the package rows: a spec without them (here: the rows
    cut from a copy and from the loader's table, both in this test only) may leave it
    out; when present it is still checked. The committed rows cannot be cut."""
    section = raw.pop("package")
    rows = [r for r in raw["rows"] if r["measure"] not in sp.PACKAGE_MEASURES]
    cut = sorted(r["id"] for r in raw["rows"] if r["measure"] in sp.PACKAGE_MEASURES)
    assert cut == ["n1_pkg_kmin", "n1_pkg_mu_min", "pkg_kmin", "pkg_mu_min"]
    with pytest.raises(sp.SpecError, match="of the frozen table"):
        sp.parse_spec({**raw, "rows": rows})
    for i in cut:
        monkeypatch.delitem(lim.FROZEN, i)
    raw["rows"] = rows
    assert sp.parse_spec(copy.deepcopy(raw)).package is None
    raw["package"] = {**section, "pin_nh": [-1.0]}
    with pytest.raises(sp.SpecError, match="pin_nh holds -1.0"):
        sp.parse_spec(raw)


def test_the_package_section_is_read_as_written(raw):
    raw["package"] = {"pins": ["vbias", "vcas", "vcc", "rfout", "rfin"], "pin_nh": [7, 0.25],
                      "ground_nh": [1.5]}
    pkg = sp.parse_spec(raw).package
    assert (pkg.pins, pkg.pin_nh, pkg.ground_nh) == (("vbias", "vcas", "vcc", "rfout", "rfin"), (7.0, 0.25), (1.5,))
    assert pkg.as_dict() == {"pins": ["vbias", "vcas", "vcc", "rfout", "rfin"], "pin_nh": [7.0, 0.25],
                             "ground_nh": [1.5], "ground": "vss"}


LIMITS_ADDED_BY_ISSUE_24_CANNOT_MOVE = {  # case -> (change, what the error must say)
    "pkg_kmin limit 0.99": (_fields("pkg_kmin", limit=0.99), "limit 0.99, frozen 1.0"),
    "pkg_kmin limit 1.01": (_fields("pkg_kmin", limit=1.01), "limit 1.01, frozen 1.0"),
    "pkg_kmin not strict": (_fields("pkg_kmin", strict=False), "strict False, frozen True"),
    "pkg_mu_min sense max": (_fields("pkg_mu_min", sense="max"), "sense 'max', frozen 'min'"),
    "n1_kmin limit 0.5": (_fields("n1_kmin", limit=0.5), "limit 0.5, frozen 1.0"),
    "n1_mu_min measure": (_fields("n1_mu_min", measure="mu_load_min"), "measure 'mu_load_min', frozen 'mu_min'"),
    "n1_pkg_kmin for N=4 too": (_fields("n1_pkg_kmin", units=[1, 4]), "units (1, 4), frozen (1,)"),
    "n1_pkg_mu_min unit": (_fields("n1_pkg_mu_min", unit="dB"), "unit 'dB', frozen '1'"),
    "pkg_kmin dropped": (_drop_row("pkg_kmin"), "row(s) pkg_kmin of the frozen table"),
    "n1_pkg_mu_min dropped": (_drop_row("n1_pkg_mu_min"), "row(s) n1_pkg_mu_min of the frozen table"),
    "n1_kmin dropped": (_drop_row("n1_kmin"), "row(s) n1_kmin of the frozen table"),
}


@pytest.mark.parametrize("case", sorted(LIMITS_ADDED_BY_ISSUE_24_CANNOT_MOVE))
def test_a_moved_limit_of_an_issue_24_row_is_refused(raw, tmp_path, case):
    change, msg = LIMITS_ADDED_BY_ISSUE_24_CANNOT_MOVE[case]
    assert_refused_on_load(raw, tmp_path, change, msg)


@pytest.mark.parametrize("row_id", sorted(ROWS_ADDED_BY_ISSUE_24))
def test_issue_24_rows_just_past_and_just_inside(spec, row_id):
    """K or mu = 1 at one combination fails (strict), the next double above passes."""
    n = ROWS_ADDED_BY_ISSUE_24[row_id][0]
    row = spec.row(row_id)
    assert status(spec, row_id, full_figures(row, 1.0, n), n).status == "NOT-YET-MET"
    assert status(spec, row_id, full_figures(row, math.nextafter(1.0, math.inf), n), n).status == "PASS"
    assert status(spec, row_id, full_figures(row, -0.42, n), n).status == "NOT-YET-MET"


# ---------------------------------------------------------------- issue 25: OP1dB converged
def test_committed_spec_row_added_by_issue_25(spec):
    for row_id, (n, measure, limit, sense, strict, unit) in ROWS_ADDED_BY_ISSUE_25.items():
        r = spec.row(row_id)
        assert (r.kind, r.units, r.measure, r.limit, r.sense, r.strict, r.unit) == (
            "spine", (n,), measure, limit, sense, strict, unit), row_id
        assert r.brief is None and r.basis and r.frequency_hz == 9e8, row_id
        assert r.axes() == spec.row("op1db_dbm").axes(), row_id


LIMITS_ADDED_BY_ISSUE_25_CANNOT_MOVE = {  # case -> (change, what the error must say)
    "spread limit 0.2": (_fields("op1db_step_spread_db", limit=0.2), "limit 0.2, frozen 0.1"),
    "spread strict": (_fields("op1db_step_spread_db", strict=True), "strict True, frozen False"),
    "spread sense min": (_fields("op1db_step_spread_db", sense="min"), "sense 'min', frozen 'max'"),
    "spread dropped": (_drop_row("op1db_step_spread_db"), "row(s) op1db_step_spread_db of the frozen table"),
}


@pytest.mark.parametrize("case", sorted(LIMITS_ADDED_BY_ISSUE_25_CANNOT_MOVE))
def test_a_moved_limit_of_the_issue_25_row_is_refused(raw, tmp_path, case):
    change, msg = LIMITS_ADDED_BY_ISSUE_25_CANNOT_MOVE[case]
    assert_refused_on_load(raw, tmp_path, change, msg)
