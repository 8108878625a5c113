"""The layout check's limits hold as written (kobias.signoff.layout_check): each
distance is compared with its limit in whole nm (the kit's grid is 5 nm, every limit
a whole number of grid steps), so a distance exactly at its limit passes however
floating point carries it in um, and one grid step (5 nm) past fails, on either side.
Positions only (Floor): no GDS, no kit tool.
"""
from __future__ import annotations

import math

import pytest

from kobias.signoff import layout_check as lc

# The limits as written, typed here apart from the module: the centroid 0.010 um (two
# grid steps), the slots 0.010 um, the innermost HBTs 0.020 um apart, one grid step 5 nm.
CENTROID_UM, SLOT_UM, GRID_UM = 0.010, 0.010, 0.005
PITCH = 43.3  # the units' pitch of the built drivers, um
Y = 103.58  # a row's emitter height, um: off any binary fraction


def _row(n: int, ref_x: float = 0.0, pitch: float = PITCH) -> tuple[list[float], list[float]]:
    """Units and end dummies of an N-unit row about a reference at ref_x (built as the
    tiler does: the units symmetric about the reference for even N, one more on the
    right for odd N), every slot one pitch from the next."""
    right = (n + 1) // 2
    left = n - right
    xs = [ref_x - (k + 0.5) * pitch for k in range(left)] + [ref_x + (k + 0.5) * pitch for k in range(right)]
    dummies = [ref_x - (left + 0.5) * pitch, ref_x + (right + 0.5) * pitch]
    return xs, dummies


def _floor(units: list[float], dummies: list[float], ref: tuple[float, float], uy: float = Y) -> lc.Floor:
    return lc.Floor(units=[(x, uy) for x in units], dummies=[(x, uy) for x in dummies], reference=ref,
                    bbox=(-200.0, -3.0, 200.0, 120.0))


def test_the_limits_are_the_written_ones():
    assert (lc.CENTROID_TOL_UM, lc.SLOT_TOL_UM, lc.GRID_NM) == (CENTROID_UM, SLOT_UM, 5)


def test_the_float_case_that_failed_at_its_limit_now_passes():
    """bias_ref moved exactly 0.010 um off an 8-unit row: in um the centroid's distance
    comes out past 0.010 (floating point), in whole nm it is 10, the limit: passes."""
    ref_x = 123.45
    units, dummies = _row(8, ref_x=ref_x)
    raw = sum(units) / 8 - (ref_x + CENTROID_UM)
    assert abs(raw) > CENTROID_UM  # in um, past the limit: what the check compared before
    v = lc.judge(_floor(units, dummies, (ref_x + CENTROID_UM, Y)))
    assert v.ok, v.problems
    assert v.centroid_dx_um == -CENTROID_UM  # reported as compared: whole nm
    v = lc.judge(_floor(units, dummies, (ref_x - CENTROID_UM, Y)))  # the other way
    assert v.ok and v.centroid_dx_um == CENTROID_UM, v.problems


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("off_um, ok", [(CENTROID_UM, True), (CENTROID_UM + GRID_UM, False),
                                         (CENTROID_UM - GRID_UM, True)])
def test_even_n_centroid_across_the_row_at_and_one_step_past(sign, off_um, ok):
    units, dummies = _row(8, ref_x=21.55)
    v = lc.judge(_floor(units, dummies, (21.55 + sign * off_um, Y)))
    assert v.ok is ok, v.problems
    assert v.centroid_dx_um == pytest.approx(-sign * off_um, abs=1e-12)
    assert ok or any("across the row" in p for p in v.problems)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("off_um, ok", [(CENTROID_UM, True), (CENTROID_UM + GRID_UM, False)])
def test_centroid_along_the_height_at_and_one_step_past(sign, off_um, ok):
    units, dummies = _row(4, ref_x=-7.3)
    v = lc.judge(_floor(units, dummies, (-7.3, Y + sign * off_um)))
    assert v.ok is ok, v.problems
    assert v.centroid_dy_um == pytest.approx(-sign * off_um, abs=1e-12)
    assert ok or any("height" in p for p in v.problems)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("n", [1, 3])
@pytest.mark.parametrize("extra_nm, ok", [(0, True), (5, False)])
def test_odd_n_centroid_at_half_a_pitch_and_one_step_past(sign, n, extra_nm, ok):
    """Odd N: limit half the pitch. The units' centroid put exactly half a pitch off
    the reference (passes), then one grid step further (fails), either way round (the
    row mirrored about the reference)."""
    ref = 11.15
    units, dummies = _row(n, ref_x=ref)
    centroid = sum(units) / n
    shift = (PITCH / 2 - (centroid - ref)) + extra_nm / 1000  # moves every slot together
    units = [ref + sign * (x + shift - ref) for x in units]
    dummies = [ref + sign * (x + shift - ref) for x in dummies]
    v = lc.judge(_floor(units, dummies, (ref, Y)))
    assert v.centroid_tol_x_um == pytest.approx(PITCH / 2, abs=1e-12)
    assert abs(v.centroid_dx_um) == pytest.approx(PITCH / 2 + extra_nm / 1000, abs=1e-12)
    across = [p for p in v.problems if "across the row" in p]
    assert (not across) is ok, v.problems


@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("off_um, ok", [(SLOT_UM, True), (SLOT_UM + GRID_UM, False)])
def test_a_slot_off_the_pitch_at_and_one_step_past(side, off_um, ok):
    """The outer dummy moved outward (its step the largest) or inward (a step short of
    the largest) by the slot limit (passes) and one grid step more (fails)."""
    units, dummies = _row(4, ref_x=0.0)
    k = 0 if side == "left" else 1
    for direction in (1, -1):
        d = list(dummies)
        d[k] += (-1 if k == 0 else 1) * direction * off_um
        v = lc.judge(_floor(units, d, (0.0, Y)))
        pitch = [p for p in v.problems if "pitch" in p]
        assert (not pitch) is ok, (direction, v.problems)


def test_the_pitch_reported_is_the_largest_step():
    """Unequal steps: the pitch is the largest (not the first, not the mean), and
    each step is held against it."""
    units, dummies = _row(4, ref_x=0.0)
    d = [dummies[0], dummies[1] + SLOT_UM]  # the last step on the right 0.010 um longer
    v = lc.judge(_floor(units, d, (0.0, Y)))
    assert v.ok, v.problems
    assert v.pitch_um == pytest.approx(PITCH + SLOT_UM, abs=1e-12)
    d = [dummies[0] - SLOT_UM, dummies[1]]  # now the left one
    v = lc.judge(_floor(units, d, (0.0, Y)))
    assert v.ok and v.pitch_um == pytest.approx(PITCH + SLOT_UM, abs=1e-12), v.problems
    d = [dummies[0] + SLOT_UM, dummies[1] - SLOT_UM]  # both shorter: the units' steps are the largest
    v = lc.judge(_floor(units, d, (0.0, Y)))
    assert v.ok and v.pitch_um == pytest.approx(PITCH, abs=1e-12), v.problems


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("off_um, ok", [(2 * CENTROID_UM, True), (2 * CENTROID_UM + GRID_UM, False)])
def test_innermost_hbts_at_and_one_step_past(sign, off_um, ok):
    """The innermost slots at different distances from the reference: the whole right
    side (units and dummy) moved by the limit (passes) and one grid step more (fails),
    outward or inward. The centroid moves by half that for 4 units: the limit it is
    held to, or past it, so the centroid's own problem is left out here."""
    units, dummies = _row(4, ref_x=0.0)
    units = [x + (sign * off_um if x > 0 else 0.0) for x in units]
    dummies = [dummies[0], dummies[1] + sign * off_um]
    v = lc.judge(_floor(units, dummies, (0.0, Y)))
    inner = [p for p in v.problems if "innermost" in p]
    assert (not inner) is ok, v.problems
    assert v.ok or not ok, v.problems  # at the limit: the centroid (half of it) at its own


def test_nm_rounds_half_away_from_zero_and_refuses_nan():
    assert [lc.nm(x) for x in (0.0104999, 0.0105, -0.0105, -0.010000000000003784, 0.0)] == [10, 11, -11, -10, 0]
    with pytest.raises(ValueError):
        lc.nm(math.nan)


def test_a_row_without_a_pitch_fails_odd_n():
    """N=1 with no slot beyond the unit on either side: no pitch to take half of; the
    check fails (a NaN limit is never a pass)."""
    v = lc.judge(_floor([21.65], [-21.65], (0.0, Y)))
    assert not v.ok and any("across the row" in p for p in v.problems), v.problems
