"""Benches: each figure agrees with an independent measure, and a bench that
fails (missing model, no convergence, corrupted result) is a failure, never a pass."""
from __future__ import annotations

import copy
import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kobias import benches as b
from kobias import crosscheck as xc
from kobias import figures as fg
from kobias.netlist import write_hierarchy
from kobias.tiler import driver


@pytest.fixture(scope="module")
def n1_netlist(tmp_path_factory) -> Path:
    p = tmp_path_factory.mktemp("n1") / "driver_n1.spice"
    p.write_text(write_hierarchy(driver(1), "sim"))
    return p


# The benches measure_view runs, by module and name: the first measures (kobias.benches)
# and the second ones (kobias.crosscheck). Recorded once on the real N=1 netlist, then
# replayed with one second measure planted just past (or just inside) its tolerance,
# so a test sees whether the pipeline itself holds the two against each other.
BENCHES = {"dc": (b, "dc_supplies"), "zero": (xc, "supplies_from_zero"), "sp": (b, "sparams"),
           "ac": (b, "sparams_ac"), "tran_gain": (xc, "tran_gain_db")}


@pytest.fixture(scope="module")
def recorded(n1_netlist, tmp_path_factory) -> tuple[dict, dict]:
    """(what each bench returned, the view measure_view reported) on N=1, typical."""
    rec: dict = {}
    mp = pytest.MonkeyPatch()
    for key, (mod, name) in BENCHES.items():
        def wrap(*a, _real=getattr(mod, name), _key=key, **k):
            rec[_key] = _real(*a, **k)
            return rec[_key]
        mp.setattr(mod, name, wrap)
    d = tmp_path_factory.mktemp("view")
    try:
        view = fg.measure_view("schematic", n1_netlist, "driver_n1", d / "runs", d)
    finally:
        mp.undo()
    return rec, view


@pytest.fixture(scope="module")
def n1_view(recorded) -> dict:
    return recorded[1]


def _replay(monkeypatch, rec: dict, netlist: Path, tmp: Path, **planted) -> dict:
    """measure_view again, each bench answering what it answered before, except the
    planted ones."""
    for key, (mod, name) in BENCHES.items():
        val = planted.get(key, rec[key])
        monkeypatch.setattr(mod, name, lambda *a, _v=val, **k: copy.deepcopy(_v))
    return fg.measure_view("schematic", netlist, "driver_n1", tmp / "runs", tmp)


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
    assert 0.5e-3 < v["ichoke_a"] < 1.5e-3, v  # 12 mA / 8 units is the per-unit ceiling
    assert v["ichoke_a"] / nx < 3e-3  # model card: ic < 3 mA per emitter
    assert 0.75 < vbe < 0.95, v  # forward-active base-emitter
    assert 0.4 < vce < 1.56 - 0.5, v  # out of saturation, >= 0.5 V below BVceo (1.56 V)
    assert v["vout"] - v["vcol"] > 0.3, v  # cascode drain-source well above its knee
    assert v["va"] - 1.5 < 0.4, v  # T2's base-collector (collector on VCC) not forward-biased hard


def test_icq_two_measures_agree(n1_view):
    """Icq, the bias feed and the DC power by .op and by a .tran from zero: 1 %."""
    for first, second in (("icq_a", "icq_tran_a"), ("ibias_a", "ibias_tran_a"), ("pdc_w", "pdc_tran_w")):
        assert abs(n1_view[first] - n1_view[second]) <= 0.01 * n1_view[first], (first, n1_view)


def test_gain_two_measures_agree(n1_view):
    """GT from .sp with its match against a small-signal .tran through L-C networks
    designed from .ac impedances: 0.1 dB (seen: 0.006 dB)."""
    assert abs(n1_view["gain_db"] - n1_view["gain_tran_db"]) <= 0.1
    assert 5 < n1_view["gain_db"] < 40


# Planted second measures: (bench, key, factor on the first measure) -> must fail,
# or pass for the 0.99 cases. Tolerances are the brief's numbers written here, not the
# module's: Icq, output current, bias feed, DC power 1 %.
ICQ_CASES = [("icq_a", "icq_a"), ("iout_a", "ichoke_a"), ("ibias_a", "ibias_a"), ("pdc_w", "pdc_w")]


@pytest.mark.parametrize("second,first", ICQ_CASES)
@pytest.mark.parametrize("factor,fails", [(1.0101, True), (1 - 0.0101, True), (2.0, True), (-1.0, True),
                                          (1.0099, False), (1 - 0.0099, False)])
def test_pipeline_holds_dc_measures_to_one_percent(recorded, n1_netlist, tmp_path, monkeypatch,
                                                   second, first, factor, fails):
    rec, _ = recorded
    zero = dict(rec["zero"])
    zero[second] = rec["dc"][first] * factor
    if fails:
        with pytest.raises(fg.AgreementError):
            _replay(monkeypatch, rec, n1_netlist, tmp_path, zero=zero)
    else:
        _replay(monkeypatch, rec, n1_netlist, tmp_path, zero=zero)


@pytest.mark.parametrize("offset_db,fails", [(0.101, True), (-0.101, True), (3.0103, True),
                                             (0.099, False), (-0.099, False)])
def test_pipeline_holds_gain_to_a_tenth_of_a_db(recorded, n1_netlist, tmp_path, monkeypatch, offset_db, fails):
    """The .tran gain planted 1.01x and 0.99x of 0.1 dB (and a factor of 2, 3 dB)
    away from the .sp transducer gain."""
    rec, view = recorded
    tg = dict(rec["tran_gain"])
    tg["gain_db"] = view["gain_db"] + offset_db
    if fails:
        with pytest.raises(fg.AgreementError):
            _replay(monkeypatch, rec, n1_netlist, tmp_path, tran_gain=tg)
    else:
        got = _replay(monkeypatch, rec, n1_netlist, tmp_path, tran_gain=tg)
        assert got["gain_db"] == view["gain_db"]  # the figure is the .sp one


@pytest.mark.parametrize("plant,fails", [
    ("s21+1.01e-3", True), ("s21+0.99e-3", False), ("swap", True), ("sign", True), ("nan", True)])
def test_pipeline_holds_s_parameters(recorded, n1_netlist, tmp_path, monkeypatch, plant, fails):
    """The two driven .ac runs' S against .sp: |dS| 1e-3, a swapped port, a sign. The
    offset goes on S21 at the grid point of its largest magnitude, far from K's and mu's
    minima (moved there by far less than their own gates' 0.01), so that the S gate
    alone decides."""
    rec, _ = recorded
    fa, sa = rec["ac"]
    sa = sa.copy()
    if plant.startswith("s21"):
        i = int(np.argmax(abs(sa[:, 1, 0])))
        assert i != int(np.argmin(_k_at(sa)))
        sa[i, 1, 0] += float(plant[3:])
    elif plant == "swap":
        sa = sa[:, ::-1, ::-1].copy()
    elif plant == "sign":
        sa = -sa
    else:
        sa[3, 0, 0] = np.nan
    if fails:
        with pytest.raises(fg.AgreementError):
            _replay(monkeypatch, rec, n1_netlist, tmp_path, ac=(fa, sa))
    else:
        _replay(monkeypatch, rec, n1_netlist, tmp_path, ac=(fa, sa))


# NaN compares False: `abs(a - b) > tol` lets it through. Each agreement must refuse a
# measure that is no number, on the first side as on the second.
@pytest.mark.parametrize("second,first", ICQ_CASES)
@pytest.mark.parametrize("side", ["first", "second"])
@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_pipeline_refuses_a_dc_measure_that_is_no_number(recorded, n1_netlist, tmp_path, monkeypatch,
                                                         second, first, side, bad):
    """Icq, output current, bias feed, DC power: NaN (or inf) in the .op measure or in
    the .tran-from-zero one is refused, never reported."""
    rec, _ = recorded
    dc, zero = dict(rec["dc"]), dict(rec["zero"])
    if side == "first":
        dc[first] = bad
    else:
        zero[second] = bad
    with pytest.raises(fg.AgreementError, match="non-finite"):
        _replay(monkeypatch, rec, n1_netlist, tmp_path, dc=dc, zero=zero)


@pytest.mark.parametrize("side", ["first", "second"])
def test_pipeline_refuses_a_gain_that_is_no_number(recorded, n1_netlist, tmp_path, monkeypatch, side):
    """The gain at 900 MHz: NaN as the .sp transducer gain (the first measure, from the
    match design) or as the small-signal .tran one (the second) is refused."""
    import dataclasses

    rec, _ = recorded
    tg = dict(rec["tran_gain"])
    if side == "first":
        real = b.design_match
        monkeypatch.setattr(b, "design_match", lambda *a, **k: dataclasses.replace(real(*a, **k), gt_db=math.nan))
    else:
        tg["gain_db"] = math.nan
    with pytest.raises(fg.AgreementError, match="gain"):
        _replay(monkeypatch, rec, n1_netlist, tmp_path, tran_gain=tg)


def test_a_second_measure_that_is_no_number_is_never_settled(tmp_path, monkeypatch):
    """A .tran from zero whose last two windows are NaN, and a small-signal .tran whose
    output is NaN, are bench failures: never read as settled (NaN passes `change >
    limit`), never handed on to the agreement."""
    keys = ("icq", "iout", "ibias", "pdc")
    v = {f"{k}_{u}": 1e-3 for k, u in zip(keys, ("a", "a", "a", "w"))}
    v.update({f"{k}_prev": 1e-3 for k in keys})
    v["icq_a"] = v["icq_prev"] = math.nan
    monkeypatch.setattr(b, "run_deck", lambda *a, **k: dict(v))
    with pytest.raises(b.BenchError, match="tran_icq"):  # benches.need refuses it first
        xc.supplies_from_zero(tmp_path / "z", tmp_path / "x.spice", "driver_n1")
    run = tmp_path / "tg"
    run.mkdir()
    t = np.arange(xc.CYCLES * xc.PPC + 1) / (xc.F0 * xc.PPC)
    np.savetxt(run / "result.txt", np.column_stack([t, np.full_like(t, np.nan)]))
    design = {"z_in": [20.0, -15.0], "l_out": 10e-9, "r_opt": 100.0}
    with pytest.raises(b.BenchError, match="not settled"):
        xc.tran_gain_through(run, tmp_path / "x.spice", "driver_n1", b.TYPICAL, design)
    np.savetxt(run / "result.txt", np.column_stack([t, 0.01 * np.sin(2 * math.pi * xc.F0 * t)]))
    assert math.isfinite(xc.tran_gain_through(run, tmp_path / "x.spice", "driver_n1", b.TYPICAL,
                                              design)["gain_db"])  # the same deck, finite: read


def _k_at(s: np.ndarray) -> np.ndarray:
    """Rollett K, written out here apart from the module's."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    d = abs(s11 * s22 - s12 * s21)
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + d ** 2) / (2 * abs(s12) * abs(s21))


def _plant_k(sa: np.ndarray, dk: float) -> np.ndarray:
    """Deliberate test bug, on a copy of sa: S12 scaled at K's minimum so that K's minimum
    over the grid moves by dk (bisection). Raising it moves every point below the new
    minimum up to it (where K is flat near its minimum, raising one point alone would
    leave its neighbour the minimum)."""
    k = _k_at(sa)
    target = float(np.min(k)) + dk
    idx = [int(np.argmin(k))] if dk <= 0 else [int(j) for j in np.flatnonzero(k < target)]
    out = sa.copy()
    for i in idx:
        def moved(alpha: float, i=i) -> np.ndarray:
            o = out.copy()
            o[i, 0, 1] *= alpha
            return o

        lo, hi = 0.5, 2.0
        sign = np.sign(_k_at(moved(hi))[i] - _k_at(moved(lo))[i])
        for _ in range(200):
            mid = (lo + hi) / 2
            if sign * (_k_at(moved(mid))[i] - target) < 0:
                lo = mid
            else:
                hi = mid
        out = moved((lo + hi) / 2)
    return out


@pytest.mark.parametrize("dk,fails", [(-0.0101, True), (-0.0099, False), (0.0101, True), (0.0099, False), (-0.5, True)])
def test_pipeline_holds_k_minimum_to_a_hundredth(recorded, n1_netlist, tmp_path, monkeypatch, dk, fails):
    """K's minimum from the .ac S planted 1.01x and 0.99x of 0.01 below the .sp one
    (S12 moved at that frequency only, |dS| far under 1e-3): the K gate alone decides."""
    rec, view = recorded
    fa, sa = rec["ac"]
    # planted against the .sp minimum the pipeline reports (the two grids' own minima
    # differ by ~2e-3 at N=1: |S12| is tiny at 0.1 GHz)
    planted = _plant_k(sa, view["kmin"] + dk - float(np.min(_k_at(sa))))
    assert float(np.max(np.abs(planted - sa))) < 1e-3 or abs(dk) > 0.1
    assert abs(float(np.min(_k_at(planted))) - view["kmin"] - dk) < 1e-9
    if fails:
        with pytest.raises(fg.AgreementError):
            _replay(monkeypatch, rec, n1_netlist, tmp_path, ac=(fa, planted))
    else:
        _replay(monkeypatch, rec, n1_netlist, tmp_path, ac=(fa, planted))


def test_pipeline_replays_unplanted_as_measured(recorded, n1_netlist, tmp_path, monkeypatch):
    """The replay itself changes nothing: the same figures come out."""
    rec, view = recorded
    got = _replay(monkeypatch, rec, n1_netlist, tmp_path)
    assert got["icq_a"] == view["icq_a"] and got["gain_db"] == view["gain_db"] and got["kmin"] == view["kmin"]


def test_icq_is_the_whole_collector_supply(n1_netlist, tmp_path):
    """Icq against a deck written here: the 1.5 V source alone, nothing else read.
    The reported Icq is what that source delivers (choke path and the bias
    follower's collector), not the choke's share."""
    from kobias.kit import require_kit

    env = require_kit()
    kit = Path(env["PDK_ROOT"]) / "ihp-sg13g2"
    (tmp_path / ".spiceinit").write_text((kit / "libs.tech/ngspice/.spiceinit").read_text())
    (tmp_path / "icq.sp").write_text(f"""* whole collector-supply current, written by the test
.lib cornerHBT.lib hbt_typ
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include {n1_netlist}
.temp 27
V1 sup 0 1.5
V2 cas 0 {b.VCAS}
V3 bia 0 2.5
X1 inp sup sup cas bia 0 driver_n1
R1 inp 0 1e12
.control
set num_threads=1
op
print -i(V1) > out.txt
.endc
.end
""")
    p = subprocess.run(["ngspice", "-b", "icq.sp"], cwd=tmp_path, env=env, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    assert p.returncode == 0, p.stdout + p.stderr
    whole = float((tmp_path / "out.txt").read_text().split("=")[-1])
    v = b.dc_supplies(tmp_path / "dc", n1_netlist, "driver_n1")
    assert v["icq_a"] == pytest.approx(whole, rel=1e-4)
    assert v["icq_a"] - v["ichoke_a"] > 0.02 * v["icq_a"]  # the bias follower's share is in it


def test_supplies_from_zero_must_settle(n1_netlist, tmp_path, monkeypatch):
    """Averaging windows placed on the supplies' ramp (1 ns steps, 2 ns in): not
    settled, a failure rather than a figure."""
    monkeypatch.setattr(xc, "SETTLE_STEPS", 1)
    monkeypatch.setattr(xc, "WINDOW_STEPS", 1)
    with pytest.raises(b.BenchError, match="not settled"):
        xc.supplies_from_zero(tmp_path / "z", n1_netlist, "driver_n1")


def test_tran_gain_must_settle(recorded, n1_netlist, tmp_path, monkeypatch):
    """The DFT windows put on the first two cycles, while the match networks still
    ring up from rest: not settled, a failure rather than a gain."""
    rec, _ = recorded
    monkeypatch.setattr(xc, "CYCLES", 2)
    monkeypatch.setattr(xc, "DFT_CYCLES", 1)
    with pytest.raises(b.BenchError, match="not settled"):
        xc.tran_gain_db(tmp_path / "g", n1_netlist, "driver_n1", b.TYPICAL, rec["zero"]["iout_a"])


def test_tran_gain_does_not_depend_on_the_step(recorded, n1_netlist, tmp_path, monkeypatch):
    """64 points per cycle (the bench) and 128 give the same small-signal gain."""
    rec, view = recorded
    monkeypatch.setattr(xc, "PPC", 128)
    g128 = xc.tran_gain_db(tmp_path / "g", n1_netlist, "driver_n1", b.TYPICAL, rec["zero"]["iout_a"])
    assert abs(g128["gain_db"] - view["gain_tran_db"]) <= 0.01


def _z_in(lines: list[str], w: float, far_r: float) -> complex:
    """Impedance looking into node 'n' of an L section between 'f' (far_r to ground)
    and 'n', from its element lines (the test's own arithmetic)."""
    z_far = complex(far_r)
    shunt = {"f": [], "n": []}
    series = None
    for ln in lines:
        name, a, c, val = ln.split()
        x = complex(0, w * float(val)) if name[0] == "L" else complex(0, -1 / (w * float(val)))
        if c == "0":
            shunt[a].append(x)
        else:
            series = x
    for x in shunt["f"]:
        z_far = 1 / (1 / z_far + 1 / x)
    z = z_far + series
    for x in shunt["n"]:
        z = 1 / (1 / z + 1 / x)
    return z


@pytest.mark.parametrize("z_t", [398.6 + 194.8j, 316.0 - 326.3j, 20.0 + 35.0j, 12.0 - 8.0j, 851.6 + 0j,
                                 (1 / (1 / 851.6 + 1 / (1j * 6.3e3))) + 17.7j])
def test_l_section_shows_its_target(z_t):
    w = 2 * math.pi * 900e6
    lines = xc.l_section("f", "n", z_t, w, "T")
    assert all(ln[0] in "LC" for ln in lines)  # ideal L and C only
    assert abs(_z_in(lines, w, 50.0) - z_t) <= 1e-6 * abs(z_t)


def test_fundamental_gain_reads_a_known_sine():
    """A 900 MHz sine of 2 mV on q for a 2 mV source: GT = 4 |V1|^2 / Vamp^2 = 6.02 dB;
    a harmonic and a DC offset do not enter the f0 bin."""
    f0, ppc = 900e6, xc.PPC
    t = np.arange(xc.CYCLES * ppc) / (f0 * ppc)
    v = 2e-3 * np.sin(2 * math.pi * f0 * t + 0.3) + 1e-3 * np.sin(4 * math.pi * f0 * t) + 0.5
    assert xc.fundamental_gain(t, v, 2e-3, f0, xc.CYCLES) == pytest.approx(10 * math.log10(4), abs=1e-6)


def test_touchstone_written(n1_view, tmp_path):
    f = np.array([1e8, 2e8])
    s = np.zeros((2, 2, 2), complex)
    s[:, 1, 0] = 3 + 1j
    b.write_touchstone(tmp_path / "x.s2p", f, s, "t")
    lines = [l for l in (tmp_path / "x.s2p").read_text().splitlines() if not l.startswith("!")]
    assert lines[0] == "# Hz S RI R 50"
    assert lines[1].split()[3:5] == ["3.000000000e+00", "1.000000000e+00"]  # S21 second


@pytest.mark.parametrize("factor", [2.0, 0.5, -1.0, 1.0101, 1 - 0.0101])
def test_icq_disagreement_fails(factor):
    """A factor of 2, a sign, or 1.01x the 1 % tolerance between two Icq measures."""
    with pytest.raises(fg.AgreementError):
        fg.agree_rel("icq", 1e-3, factor * 1e-3, 0.01)
    fg.agree_rel("icq", 1e-3, 1e-3 * (1 + 0.0099), 0.01)


@pytest.mark.parametrize("first,second", [(math.nan, 1e-3), (1e-3, math.nan), (math.inf, 1e-3),
                                          (1e-3, -math.inf), (math.nan, math.nan)])
def test_agreements_refuse_a_measure_that_is_no_number(first, second):
    """Both sides of the relative (DC) and the absolute (gain) agreement."""
    with pytest.raises(fg.AgreementError, match="non-finite"):
        fg.agree_rel("icq", first, second, 0.01)
    with pytest.raises(fg.AgreementError):
        fg.agree_abs("gain", first, second, 0.1)


def test_gain_disagreement_fails():
    """A factor of 2 in power is 3 dB: far past the 0.1 dB agreement gate."""
    with pytest.raises(fg.AgreementError):
        fg.agree_abs("gain", 15.0, 15.0 + 10 * math.log10(2), 0.1)
    with pytest.raises(fg.AgreementError):
        fg.agree_abs("gain", 15.0, 15.0 + 0.101, 0.1)
    fg.agree_abs("gain", 15.0, 15.0 + 0.099, 0.1)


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
    swapped port or a sign would be off by 0.1 or more), K's minimum to 0.01."""
    assert n1_view["s_check"] <= 1e-3
    assert abs(n1_view["kmin_ac"] - n1_view["kmin"]) <= 0.01


def test_sparams_ac_orientation(n1_netlist, tmp_path):
    """S21 of the amplifier is the large forward term and S12 the small reverse one:
    a swapped port in the .ac measure would show here."""
    f, s = b.sparams_ac(tmp_path / "ac", n1_netlist, "driver_n1", npts=3, fstart=0.9e9, fstop=1.1e9)
    assert np.all(abs(s[:, 1, 0]) > 10 * abs(s[:, 0, 1]))


def test_s_disagreement_fails():
    """The S agreement gate: just past its limit, a swapped port, or a sign fails;
    just inside passes."""
    s = np.array([[[0.5, 0.01], [3.0, 0.9]]], complex)
    fg.agree_s("s", s, s + 0.99e-3, 1e-3)
    for bad in (s + 1.01e-3, s[:, ::-1, ::-1], -s, s * np.nan, s[:, :1]):
        with pytest.raises(fg.AgreementError):
            fg.agree_s("s", s, bad, 1e-3)


def test_views_refuse_the_wrong_netlist(n1_netlist, tmp_path):
    """The extracted view given the schematic netlist (no parasitic R or C), or the
    schematic view given an extraction, is a failure before any bench runs."""
    with pytest.raises(b.BenchError, match="not an R-C extraction"):
        fg.measure_view("extracted", n1_netlist, "driver_n1", tmp_path / "r", tmp_path)
    pex = tmp_path / "x.pex.spice"
    pex.write_text(n1_netlist.read_text().replace(".ends driver_n1", "R1 rfin rfin_1 0.5\nC1 rfin_1 0 1f\n"
                                                                     ".ends driver_n1"))
    with pytest.raises(b.BenchError, match="an extraction, not the schematic"):
        fg.measure_view("schematic", pex, "driver_n1", tmp_path / "r", tmp_path)
    assert fg.parasitics(pex) == {"R": 1, "C": 1}
    assert not list(tmp_path.glob("r/**/provenance.json"))  # no bench ran


# ------------------------------------------------ the extracted block on the schematic's board
def _gt_on_board(s0: np.ndarray, match: dict) -> float:
    """GT (dB) of a two-port (S at f0, 50 ohm) between the board's source impedance and
    its load R || L, written out here apart from the module's."""
    z = 50.0 * (np.eye(2) + s0) @ np.linalg.inv(np.eye(2) - s0)
    w = 2 * math.pi * match["f0"]
    zl = 1 / (1 / match["r_load"] + 1 / (1j * w * match["l_out"]))
    zs = complex(*match["z_source"])
    zin = z[0, 0] - z[0, 1] * z[1, 0] / (z[1, 1] + zl)
    # P_load / P_available: |I2|^2 Re(zl) / (|V_s|^2 / (4 Re zs)) with V_s = 1
    i1 = 1 / (zs + zin)
    i2 = -z[1, 0] * i1 / (z[1, 1] + zl)
    return 10 * math.log10(abs(i2) ** 2 * zl.real * 4 * zs.real)


def _with_output_c(s0: np.ndarray, c_f: float) -> np.ndarray:
    """S at f0 of the block with c_f from its output to ground (what extraction adds)."""
    y = np.linalg.inv(50.0 * (np.eye(2) + s0) @ np.linalg.inv(np.eye(2) - s0))
    y[1, 1] += 2j * math.pi * 900e6 * c_f
    z = np.linalg.inv(y)
    return (z - 50.0 * np.eye(2)) @ np.linalg.inv(z + 50.0 * np.eye(2))


@pytest.fixture()
def board_case(recorded, n1_netlist, tmp_path, monkeypatch):
    """figures() of N=1 with each view's measure_view answering a recorded view: the
    schematic as measured, the 'extracted' one the same block with 100 fF more at its
    output and, on purpose, the very gain the schematic has with its own match. Returns
    (run figures with a planted .tran second measure, the test's own on-board gain)."""
    from kobias.spec import load_spec

    _, sch = recorded
    ext = copy.deepcopy(sch)
    ext["s_f0"] = _with_output_c(sch["s_f0"], 100e-15)
    pex = tmp_path / "x.pex.spice"
    pex.write_text(n1_netlist.read_text().replace(".ends driver_n1", "R1 rfin rfin_1 0.5\nC1 rfin_1 0 1f\n"
                                                                     ".ends driver_n1"))
    monkeypatch.setattr(fg, "measure_view", lambda view, *a, **k: copy.deepcopy(sch if view == "schematic" else ext))
    # the package sweep (issue 24) is tests/test_package.py's: its ideal point is held to
    # the recorded typical S, which the replay hands every corner; here it measures nothing
    monkeypatch.setattr(fg, "package_measure", lambda *a, **k: None)
    want = _gt_on_board(ext["s_f0"], sch["match"])
    seen = []

    def run(offset_db: float) -> dict:
        def planted(run_dir, netlist, top, corner, design):
            seen.append((Path(netlist), design))
            return {"gain_db": want + offset_db, "gain_prev_db": want + offset_db}
        monkeypatch.setattr(xc, "tran_gain_through", planted)
        return fg.figures(1, tmp_path / "build", {"schematic": n1_netlist, "extracted": pex}, load_spec())
    return run, want, sch, ext, pex, seen


def test_agreement_row_measures_the_extracted_block_on_the_schematics_board(board_case):
    """pex_gain_delta_db is |GT(extracted on the schematic's match) - GT(schematic)|:
    here 100 fF at the output detunes the schematic's board, while the extracted view's
    own match would win it all back (delta 0). figures.json names the match used, and
    the .tran runs the extracted netlist through the schematic's own L-C networks."""
    run, want, sch, ext, pex, seen = board_case
    out = run(0.0)
    assert abs(want - sch["gain_db"]) > 0.3  # the detuning the row must see
    assert ext["gain_db"] == sch["gain_db"]  # with its own match the extracted block lost nothing
    for m in out["pex_gain_delta_db"]:
        c = m["conditions"]
        assert m["value"] == pytest.approx(abs(want - sch["gain_db"]), abs=1e-9), m
        assert c["match_from"] == "schematic" and c["match"] == sch["match"]
        assert c["gain_extracted_db"] == pytest.approx(want, abs=1e-9)
        assert c["gain_extracted_own_match_db"] == ext["gain_db"]
        assert c["check"]["extracted_tran_schematic_networks_db"] == pytest.approx(want, abs=1e-9)
    assert len(seen) == 3 and all(p == pex and d == sch["tran_design"] for p, d in seen)
    # the gain row itself keeps each view's own match
    assert {m["conditions"]["view"]: m["value"] for m in out["gain_db"]} == {"schematic": sch["gain_db"],
                                                                            "extracted": ext["gain_db"]}


@pytest.mark.parametrize("offset_db,fails", [(0.101, True), (-0.101, True), (0.099, False), (-0.099, False)])
def test_pipeline_holds_the_board_gain_to_a_tenth_of_a_db(board_case, offset_db, fails):
    """The .tran second measure of the extracted gain on the schematic's board planted
    1.01x and 0.99x of 0.1 dB away from the .sp one: figures() refuses or reports."""
    run, want, sch, *_ = board_case
    if fails:
        with pytest.raises(fg.AgreementError, match="schematic's board"):
            run(offset_db)
    else:
        out = run(offset_db)
        assert all(m["value"] == pytest.approx(abs(want - sch["gain_db"]), abs=1e-9) for m in out["pex_gain_delta_db"])


@pytest.mark.parametrize("side", ["first", "second"])
def test_pipeline_refuses_a_board_gain_that_is_no_number(board_case, monkeypatch, side):
    """The extracted gain on the schematic's board: NaN as the .sp gain on the board
    (first) or as the .tran one (second) is refused, never a pex_gain_delta_db row."""
    run, *_ = board_case
    if side == "first":
        monkeypatch.setattr(fg, "gain_on_board", lambda *a, **k: math.nan)
        offset = 0.0
    else:
        offset = math.nan
    with pytest.raises(fg.AgreementError, match="schematic's board"):
        run(offset)


def test_board_gain_two_measures_agree_on_a_changed_block(recorded, n1_netlist, tmp_path):
    """A real run: the N=1 block with 60 fF through 2 ohm from its output to ground
    (an 'extraction'), benched on the board designed for the schematic by both
    measures (.sp S with the schematic's match; .tran through crosscheck's networks
    designed for the schematic): within 0.1 dB, and not its own-match gain."""
    from kobias.figures import corner_of
    from kobias.spec import load_spec

    _, sch = recorded
    pex = tmp_path / "x.pex.spice"
    pex.write_text(n1_netlist.read_text().replace(
        ".ends driver_n1", "R1 rfout rfout_1 2\nC1 rfout_1 0 60f\n.ends driver_n1"))
    corner = corner_of(load_spec(), "typ", 27.0)
    ext = fg.measure_view("extracted", pex, "driver_n1", tmp_path / "runs", tmp_path, corner)
    g = fg.extracted_on_schematic_board(tmp_path / "runs", pex, "driver_n1", corner, sch, ext)
    assert abs(g["gain_db"] - g["gain_tran_db"]) <= 0.1, g
    assert abs(g["gain_db"] - ext["gain_db"]) > 0.1, (g, ext["gain_db"])
    assert g["gain_db"] == pytest.approx(_gt_on_board(ext["s_f0"], sch["match"]), abs=1e-9)


# ------------------------------------------------------------------ progress lines
def test_progress_lines_of_parallel_jobs_are_whole(monkeypatch):
    """Eight threads each write 40 progress lines at once to a stream that yields to
    the others inside every write (as a pipe to make's log does): each line comes out
    whole, on its own."""
    import re
    import threading
    import time

    class Yielding:
        def __init__(self):
            self.chunks = []

        def write(self, text):
            self.chunks.append(text)
            time.sleep(0.0005)  # give the other threads the stream between two writes
            return len(text)

        def flush(self):
            pass

    stream = Yielding()
    monkeypatch.setattr("sys.stdout", stream)
    start = threading.Barrier(8)

    def job(k):
        start.wait()
        for i in range(40):
            fg.progress(f"[kobias] benches: driver_n8 schematic corner c{k} job {i} 27 C")

    threads = [threading.Thread(target=job, args=(k,)) for k in range(8)]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    lines = "".join(stream.chunks).split("\n")
    assert lines[-1] == "" and len(lines) == 8 * 40 + 1
    pattern = re.compile(r"^\[kobias\] benches: driver_n8 schematic corner c\d job \d+ 27 C$")
    assert all(pattern.match(line) for line in lines[:-1]), [l for l in lines if not pattern.match(l)][:3]


def test_figures_reports_progress_through_whole_lines(board_case, capsys):
    """figures()'s own jobs print one whole line each (the lines of the run above)."""
    run, *_ = board_case
    run(0.0)
    out = capsys.readouterr().out.splitlines()
    jobs = [l for l in out if l.startswith("[kobias] benches:")]
    assert len(jobs) == 6 + 3  # three corners x two views, then three corners on the schematic's board
    assert all(l.endswith(" 27 C") and l.count("[kobias]") == 1 for l in jobs), jobs
