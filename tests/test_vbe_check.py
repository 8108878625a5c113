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
            # Eq. (21) as written has the other sign: T2's RF rectification, not DC
            assert r.eq21_as_written_v > 0, r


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
