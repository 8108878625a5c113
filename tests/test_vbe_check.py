"""The V_BE-shift hand analysis against the DC bench (kobias/vbe_check.py, issue 6)."""
from __future__ import annotations

import pytest

from kobias import tiler, vbe_check
from kobias.netlist import write_hierarchy


@pytest.mark.parametrize("corner", ["typ", "wcs", "bcs"])
def test_dc_shift_matches_hand_analysis_n8(corner, tmp_path):
    nets = []
    for cell in (tiler.driver(8), tiler.driver_resbias(8)):
        nets.append(tmp_path / f"{cell.name}.spice")
        nets[-1].write_text(write_hierarchy(cell, "sim"))
    rows = vbe_check.check(8, corner, tmp_path / "runs", *nets)
    assert sorted(r.kind for r in rows) == ["active", "resistor"]
    for r in rows:
        assert r.corner == corner
        assert r.di_a > 0
        # drawing current from the base lowers it, and the hand value says so
        assert r.measured < 0 and r.predicted < 0, r
        assert abs(r.measured / r.predicted - 1) <= 0.25, r
        assert r.ok, r
        if r.kind == "active":
            # Eq. (21) with R3 + R_FB: the DC drop less T2's RF rectification (+3/2 di_be1
            # R2), which no DC source produces: between the checked DC value and zero
            assert r.predicted < r.eq21_v < 0, r
        else:
            assert r.eq21_v is None, r


def test_sources_include_the_feed_resistor():
    """Both networks' DC source resistances carry R_FB: the reference's RS is R3 + R_FB, the
    active one is R_FB plus the follower's R3 + r_e2 + R_va/(h+1); the hand predictions
    use them, and Eq. (21) reads the paper's R3 as R3 + R_FB."""
    from kobias import analysis as an
    from kobias.sizing import sizes_for
    for n in (1, 8, 16):
        s = sizes_for(n)
        assert s.rs_ohm == pytest.approx(s.r3_ohm + s.r_feed_ohm, rel=1e-12)
        assert s.r_feed_ohm < s.active_source_ohm < s.r_feed_ohm + s.r3_ohm + 300.0 / n
        act, res = vbe_check.predicted_shift(n, "active", 1e-6), vbe_check.predicted_shift(n, "resistor", 1e-6)
        assert act["checked_v"] == pytest.approx(-1e-6 * s.active_source_ohm, rel=1e-12)
        assert res["checked_v"] == pytest.approx(-1e-6 * (s.rs_ohm + s.rt_ohm * s.rd_ohm / (s.rt_ohm + s.rd_ohm)),
                                                 rel=1e-12)
        di1 = 1e-6 / (s.hfe_t2 + 1)
        assert act["eq21_v"] == pytest.approx(1.5 * di1 * s.r2_ohm - 1e-6 * (s.r3_ohm + s.r_feed_ohm), rel=1e-12)
        assert act["eq21_v"] == pytest.approx(an.dvbe_active_eq21(di1, 1e-6, s.r2_ohm, s.rs_ohm), rel=1e-12)


@pytest.mark.parametrize("p", [-2.2e-3, -1.85e-4, 3.34e-4])
def test_agrees_just_past(p):
    for tol in ({}, {"tol": 0.25}):  # the module's default and the literal 0.25
        assert vbe_check.agrees(p, p * 1.24, **tol)
        assert not vbe_check.agrees(p, p * 1.26, **tol)
        assert vbe_check.agrees(p, p * 0.76, **tol)
        assert not vbe_check.agrees(p, p * 0.74, **tol)
        assert not vbe_check.agrees(p, -p, **tol)  # sign error
        assert not vbe_check.agrees(p, 2 * p, **tol)  # factor of 2 up
        assert not vbe_check.agrees(p, p / 2, **tol)  # factor of 2 down
        assert vbe_check.agrees(p, p, **tol)


def test_agrees_refuses_a_zero_prediction():
    assert not vbe_check.agrees(0.0, 0.0, 0.25)
    assert not vbe_check.agrees(0.0, -1e-3, 0.25)
    assert not vbe_check.agrees(-1e-3, float("nan"), 0.25)
