"""Benches: each figure agrees with an independent measure, and a bench that
fails (missing model, no convergence, corrupted result) is a failure, never a pass."""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np
import pytest

from kobias import benches as b
from kobias import figures as fg
from kobias.netlist import write_hierarchy
from kobias.tiler import driver


@pytest.fixture(scope="module")
def n1_netlist(tmp_path_factory) -> Path:
    p = tmp_path_factory.mktemp("n1") / "driver_n1.spice"
    p.write_text(write_hierarchy(driver(1), "sim"))
    return p


@pytest.fixture(scope="module")
def n1_view(n1_netlist, tmp_path_factory) -> dict:
    d = tmp_path_factory.mktemp("view")
    return fg.measure_view("schematic", n1_netlist, "driver_n1", d / "runs", d)


@pytest.mark.parametrize("corner", ["typ", "wcs", "bcs"])
def test_operating_point_is_sound(n1_netlist, tmp_path, corner):
    """First sizing, at the spec's corners: the unit's HBT forward-active, inside the
    model card's current range and far below breakdown; the cascode saturated."""
    from kobias.figures import corner_of
    from kobias.spec import load_spec

    c = corner_of(load_spec(), corner, 27.0)
    v = b.run_deck("op_points.sp", tmp_path / "op", n1_netlist, "driver_n1", c)
    vce = v["vcol"] - v["vemit"]
    vbe = v["vbase"] - v["vemit"]
    nx = driver(1).instances[1].cell.device("Q1").params["nx"]
    assert 0.5e-3 < v["icq_a"] < 1.5e-3, v  # 12 mA / 8 units is the per-unit ceiling
    assert v["icq_a"] / nx < 3e-3  # model card: ic < 3 mA per emitter
    assert 0.75 < vbe < 0.95, v  # forward-active base-emitter
    assert 0.4 < vce < 1.56 - 0.5, v  # out of saturation, >= 0.5 V below BVceo (1.56 V)
    assert v["vout"] - v["vcol"] > 0.3, v  # cascode drain-source well above its knee
    assert v["va"] - 1.5 < 0.4, v  # T2's base-collector (collector on VCC) not forward-biased hard


def test_icq_two_measures_agree(n1_view):
    assert n1_view["icq_a"] == pytest.approx(n1_view["icq_tran_a"], rel=fg.ICQ_SELF_TOL)


def test_gain_two_measures_agree(n1_view):
    assert abs(n1_view["gain_db"] - n1_view["gain_2port_db"]) < fg.GAIN_SELF_TOL_DB
    assert 5 < n1_view["gain_db"] < 40


def test_touchstone_written(n1_view, tmp_path):
    f = np.array([1e8, 2e8])
    s = np.zeros((2, 2, 2), complex)
    s[:, 1, 0] = 3 + 1j
    b.write_touchstone(tmp_path / "x.s2p", f, s, "t")
    lines = [l for l in (tmp_path / "x.s2p").read_text().splitlines() if not l.startswith("!")]
    assert lines[0] == "# Hz S RI R 50"
    assert lines[1].split()[3:5] == ["3.000000000e+00", "1.000000000e+00"]  # S21 second


@pytest.mark.parametrize("factor", [2.0, 0.5, -1.0])
def test_icq_disagreement_fails(factor):
    """A factor of 2 or a sign between the two Icq measures is caught."""
    with pytest.raises(fg.AgreementError):
        fg.agree_rel("icq", 1e-3, factor * 1e-3, fg.ICQ_SELF_TOL)
    fg.agree_rel("icq", 1e-3, 1e-3 * (1 + 0.5 * fg.ICQ_SELF_TOL), fg.ICQ_SELF_TOL)


def test_gain_disagreement_fails():
    """A factor of 2 in power is 3 dB: far past the 0.1 dB agreement gate."""
    with pytest.raises(fg.AgreementError):
        fg.agree_abs("gain", 15.0, 15.0 + 10 * math.log10(2), fg.GAIN_SELF_TOL_DB)
    with pytest.raises(fg.AgreementError):
        fg.agree_abs("gain", 15.0, 15.0 + 1.01 * fg.GAIN_SELF_TOL_DB, fg.GAIN_SELF_TOL_DB)
    fg.agree_abs("gain", 15.0, 15.0 + 0.99 * fg.GAIN_SELF_TOL_DB, fg.GAIN_SELF_TOL_DB)


def test_transducer_gain_formula():
    """GT of a matched, reciprocal 20 dB amplifier two-port read back exactly."""
    s = np.array([[0, 0], [10, 0]], complex)
    z = b.s_to_z(s)
    assert 10 * math.log10(b.transducer_gain(z, 50, 50)) == pytest.approx(20.0, abs=1e-9)


def test_missing_model_is_a_failure(tmp_path, n1_netlist):
    bad = tmp_path / "bad.spice"
    bad.write_text(n1_netlist.read_text().replace("npn13G2 Nx=2", "npn13G2_nosuch Nx=2"))
    with pytest.raises(b.BenchError):
        b.icq(tmp_path / "op", bad, "driver_n1")


def test_non_convergence_is_a_failure(tmp_path, n1_netlist):
    """A circuit ngspice cannot solve (a loop of voltage sources) never yields a figure."""
    bad = tmp_path / "bad.spice"
    bad.write_text(n1_netlist.read_text().replace(
        ".ends driver_n1", "VX1 vcc base 0.1\nVX2 base vcc 0.1\n.ends driver_n1"))
    with pytest.raises(b.BenchError):
        b.icq(tmp_path / "op", bad, "driver_n1")


def test_rollett_k_known_cases():
    """A matched 3 dB attenuator: Delta = -1/2, K = (1 + 1/4) / (2 * 1/2) = 1.25; a
    lossless reciprocal through line sits exactly at K = 1."""
    a = 1 / math.sqrt(2)
    att = np.array([[[0, a], [a, 0]]], complex)
    assert b.rollett_k(att)[0] == pytest.approx(1.25, abs=1e-12)
    thru = np.array([[[0, 1], [1, 0]]], complex)
    assert b.rollett_k(thru)[0] == pytest.approx(1.0, abs=1e-12)


def test_s_parameters_two_measures_agree(n1_view):
    """.sp port analysis against two driven .ac runs: same S to 1e-3 (factor 2, a
    swapped port or a sign would be off by 0.1 or more)."""
    assert n1_view["s_check"] <= fg.S_SELF_TOL
    assert n1_view["kmin_ac"] == pytest.approx(n1_view["kmin"], abs=0.05)


def test_sparams_ac_orientation(n1_netlist, tmp_path):
    """S21 of the amplifier is the large forward term and S12 the small reverse one:
    a swapped port in the .ac measure would show here."""
    f, s = b.sparams_ac(tmp_path / "ac", n1_netlist, "driver_n1", npts=3, fstart=0.9e9, fstop=1.1e9)
    assert np.all(abs(s[:, 1, 0]) > 10 * abs(s[:, 0, 1]))


def test_s_disagreement_fails():
    """The S agreement gate: just past its limit, a swapped port, or a sign fails;
    just inside passes."""
    s = np.array([[[0.5, 0.01], [3.0, 0.9]]], complex)
    fg.agree_s("s", s, s + 0.99 * fg.S_SELF_TOL, fg.S_SELF_TOL)
    for bad in (s + 1.01 * fg.S_SELF_TOL, s[:, ::-1, ::-1], -s, s * np.nan):
        with pytest.raises(fg.AgreementError):
            fg.agree_s("s", s, bad, fg.S_SELF_TOL)
