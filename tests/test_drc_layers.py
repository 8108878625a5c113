"""DRC per metal layer: minimum width and space of Metal1..Metal5, TopMetal1, TopMetal2.

Each case runs the kit's full deck (kobias.signoff.drc.run_drc, density off, plus the
wide-line completion) on a GDS made in the test (tests/drc_layer_cases.py).
The rule values are the deck's own (rule_decks/sg13g2_tech_default.json, read by
drc.deck_rule_values), as installed:
  M1.a 0.16, M1.b 0.18; M2..M5.a 0.20, M2..M5.b 0.21 (Mn_a, Mn_b);
  TM1.a 1.64, TM1.b 1.64; TM2.a 2.00, TM2.b 2.00 um,
the same figures as the deck's rule table (tech/drc/docs/main_rules.md, checked
below) and the kit's layout rules document (SG13G2_os_layout_rules.pdf Rev 0.4,
tables 5.16, 5.17, 5.22, 5.25).

- One GDS with every case one 5 nm grid step past its rule (width - 5 nm, space
  - 5 nm): exactly one marker per rule, each on its planted shape and measuring the
  planted width or gap.
- One GDS per rule with that case alone one step past and the other 13 at their
  rule's value: that rule's marker alone (the single-item case for each layer and
  each of its two rules).
- One GDS with every case at its rule's value: no marker at all.
"""
from __future__ import annotations

import re

import pytest

from tests import drc_layer_cases as cases
from kobias.signoff import kit

RULES = cases.metal_rules()
RULE_NAMES = [n for r in RULES for n in (r.width_rule, r.space_rule)]
NM_TOLERANCE_UM = 0.0005  # half the GDS database unit (1 nm): marker coordinates are exact


def _run(tmp_path, past: set[str]):
    from kobias.signoff.drc import run_drc

    gds, boxes = cases.draw(tmp_path / "metal_rules.gds", past, RULES)
    res = run_drc(str(gds), str(tmp_path / "drc"))
    found = cases.markers(res.report) + cases.markers(res.wide_report)
    return res, boxes, found


def _planted_um(rule: str) -> float:
    """The width or gap drawn for `rule`'s past case: its value less one grid step."""
    for r in RULES:
        if rule == r.width_rule:
            return (r.width_nm - cases.GRID_NM) / 1000
        if rule == r.space_rule:
            return (r.space_nm - cases.GRID_NM) / 1000
    raise KeyError(rule)


def _assert_on_case(marker, box, planted_um):
    x1, y1, x2, y2 = box
    for ex1, ey1, ex2, ey2 in marker.edges:
        for x, y in ((ex1, ey1), (ex2, ey2)):
            assert x1 - NM_TOLERANCE_UM <= x <= x2 + NM_TOLERANCE_UM, (marker, box)
            assert y1 - NM_TOLERANCE_UM <= y <= y2 + NM_TOLERANCE_UM, (marker, box)
    assert abs(cases.marker_gap(marker) - planted_um) <= NM_TOLERANCE_UM, (marker, planted_um)


def test_rule_values_are_the_decks_and_its_rule_tables():
    """The values drawn against are the deck's rule file's, and its rule table
    (docs/main_rules.md of the kit's DRC) states the same figure for each name."""
    table = (kit.klayout_tech() / "tech" / "drc" / "docs" / "main_rules.md").read_text()
    stated = {m[1]: float(m[2]) for m in re.finditer(r"^\|([\w.]+)\s*\|[^|]*\|([\d.]+)", table, re.M)}
    for r in RULES:
        assert stated[r.width_rule] * 1000 == pytest.approx(r.width_nm, abs=0.001), r
        assert stated[r.space_rule] * 1000 == pytest.approx(r.space_nm, abs=0.001), r
    assert [r.layer for r in RULES] == ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
                                        "TopMetal1", "TopMetal2"]
    assert len(set(RULE_NAMES)) == 14


def test_every_layer_one_step_past_width_and_space(tmp_path):
    """All 14 cases one grid step past: exactly {M1.a: 1, M1.b: 1, ..., TM2.b: 1},
    each marker on its own case, measuring the planted width or gap."""
    res, boxes, found = _run(tmp_path, set(RULE_NAMES))
    assert res.by_rule == {name: 1 for name in RULE_NAMES}, res.summary()
    assert res.count == 14 and len(found) == 14, res.summary()
    for marker in found:
        _assert_on_case(marker, boxes[marker.rule], _planted_um(marker.rule))


@pytest.mark.parametrize("rule", RULE_NAMES)
def test_one_rule_one_step_past_while_the_rest_are_at_value(tmp_path, rule):
    res, boxes, found = _run(tmp_path, {rule})
    assert res.by_rule == {rule: 1} and res.count == 1, res.summary()
    assert [m.rule for m in found] == [rule]
    _assert_on_case(found[0], boxes[rule], _planted_um(rule))


def test_every_layer_at_the_decks_width_and_space_is_clean(tmp_path):
    res, _, found = _run(tmp_path, set())
    assert res.count == 0 and res.by_rule == {} and found == [], res.summary()


# ---------------------------------------------------------------- the cases' own guards
def test_cases_refuse_sizes_where_another_rule_could_fire(tmp_path):
    """check_quiet refuses a space case whose run reaches the wide-line run (M1.e:
    more than 1.0 um) and a width line under the min area (M1.d 0.09 um2)."""
    from dataclasses import replace

    from kobias.signoff.drc import deck_rule_values

    values = deck_rule_values()
    m1 = RULES[0]
    cases.check_quiet([m1], values)  # as drawn: accepted
    with pytest.raises(ValueError, match="wide-line run"):
        cases.check_quiet([replace(m1, block_nm=1000)], values)
    with pytest.raises(ValueError, match="min area"):
        cases.check_quiet([replace(m1, length_nm=580)], values)  # 0.155 x 0.58 = 0.0899 um2
    with pytest.raises(ValueError, match="no case"):
        cases.draw(tmp_path / "unused.gds", {"M6.a"}, RULES)


def test_off_grid_rule_value_is_refused():
    with pytest.raises(ValueError, match="grid"):
        cases._nm(0.1625, "M1_a")
