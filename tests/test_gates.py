"""Issue 16's new gates on synthetic figures and S-parameters (no ngspice): K and mu over
0.1-5 GHz (kobias.figures.band_stability and the spec rows kmin, mu_min), and the NF
figure with its second measure (kobias.figures.noise_measure, the row nf_db); issue 25's
Pin-sweep rows (op1db_dbm, op1db_step_spread_db, vbe_shift_reduction_pct) as the
figures pipeline reads a sweep's result.

Each gate: just past and just inside its limit on each side, and one frequency point,
one corner or one view alone failing while the rest pass, through the figures pipeline
itself (kobias.figures.figures with every bench answered here) and the spec check.
"""
from __future__ import annotations

import copy
import math
from pathlib import Path

import numpy as np
import pytest

from kobias import benches as b
from kobias import crosscheck as xc
from kobias import figures as fg
from kobias import package as pk
from kobias.spec import check, load_spec

from kobias.largesignal import convergence as ls_convergence  # noqa: E402

GRID = np.linspace(100e6, 5e9, 197)  # the .sp grid: 25 MHz steps, 900 MHz on it
I_F0 = 32
EPS = 1e-9


def _k(s):
    """Rollett K, written out here apart from the module's."""
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    d = abs(s11 * s22 - s12 * s21)
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + d ** 2) / (2 * abs(s12) * abs(s21))


def block_s(f: np.ndarray = GRID) -> np.ndarray:
    """S (50 ohm) of a stable amplifier-like two-port from its Y: 200 ohm || 1 pF in,
    0.1 S out, 1 fF feedback, 300 ohm || 0.3 pF out (K >= 10, mu >= 1.13 on the grid)."""
    w = 2 * np.pi * f
    y = np.zeros((len(f), 2, 2), complex)
    y[:, 0, 0] = 1 / 200 + 1j * w * 1e-12
    y[:, 0, 1] = -1j * w * 1e-15
    y[:, 1, 0] = 0.1 - 1j * w * 1e-15
    y[:, 1, 1] = 1 / 300 + 1j * w * 0.3e-12
    z = np.linalg.inv(y)
    return (z - 50 * np.eye(2)) @ np.linalg.inv(z + 50 * np.eye(2))


def edge_point(alpha: float, eps: float, side: str = "source") -> np.ndarray:
    """One frequency point on the edge of stability: S11 = alpha (side 'source') or S22 =
    alpha ('load'), the other 0, |S12 S21| = (1 - alpha)(1 + eps). Then K, mu and mu'
    are all 1 at eps = 0, below 1 for eps > 0 and above 1 for eps < 0."""
    p = (1 - alpha) * (1 + eps)
    s = np.array([[0, p / 4], [4, 0]], complex)
    s[(0, 0) if side == "source" else (1, 1)] = alpha
    return s


def delta_point() -> np.ndarray:
    """K = 1.25 > 1 but |Delta| = 2: not stable (mu = mu' = 0.5). K alone misses it."""
    return np.array([[0, 0.5], [4, 0]], complex)


# ------------------------------------------------------------------ band_stability
def test_the_synthetic_block_is_stable_with_margin():
    st = fg.band_stability(GRID, block_s())
    assert st["kmin"] > 10 and 1.1 < st["mu_min"] < 1.2
    assert st["mu_min"] == min(st["mu_load_min"], st["mu_source_min"])


@pytest.mark.parametrize("index", [0, 100, 196], ids=["0.1GHz", "2.6GHz", "5GHz"])
@pytest.mark.parametrize("side", ["source", "load"])
def test_one_frequency_point_just_past_alone_fails_k_and_mu(index, side):
    """One grid point (either band edge, or inside) just past K = mu = 1, every other
    point far inside: the band's minima are that point's, below 1; just inside, above 1."""
    spec = load_spec()
    for eps, below in ((EPS, True), (-EPS, False)):
        s = block_s()
        s[index] = edge_point(0.5, eps, side)
        st = fg.band_stability(GRID, s)
        assert (st["kmin_f_hz"], st["mu_f_hz"]) == (GRID[index], GRID[index])
        assert abs(st["kmin"] - 1) < 1e-6 and abs(st["mu_min"] - 1) < 1e-6
        assert (st["kmin"] < 1, st["mu_min"] < 1) == (below, below), st
        assert abs(st["kmin"] - _k(s)[index]) < 1e-12
        for rid, key in (("kmin", "kmin"), ("mu_min", "mu_min")):
            assert spec.row(rid).inside(st[key]) is not below, (rid, st[key])


def test_k_above_one_with_delta_above_one_fails_mu_alone():
    """The point K alone passes (K = 1.25, |Delta| = 2): mu_min is 0.5 there."""
    s = block_s()
    s[150] = delta_point()
    st = fg.band_stability(GRID, s)
    assert st["kmin"] == pytest.approx(1.25, abs=1e-12) and st["kmin_f_hz"] == GRID[150]
    assert st["mu_min"] == pytest.approx(0.5, abs=1e-12) and st["mu_f_hz"] == GRID[150]
    spec = load_spec()
    assert spec.row("kmin").inside(st["kmin"]) and not spec.row("mu_min").inside(st["mu_min"])


@pytest.mark.parametrize("side,lower", [("source", "mu_source_min"), ("load", "mu_load_min")])
def test_mu_is_the_lower_of_the_load_and_the_source_side(side, lower):
    """S11 = 0.5, S22 = 0 (or the reverse), |S12 S21| = 0.45: the side with the reflection
    has mu = 1/(0.5 + 0.45) = 1.053, the other (1 - 0.5)/0.45 = 1.111; mu_min takes the
    lower (the synthetic block's own minimum is 1.13)."""
    s = block_s()
    s[60] = edge_point(0.5, 0.45 / 0.5 - 1, side)
    st = fg.band_stability(GRID, s)
    other = "mu_load_min" if lower == "mu_source_min" else "mu_source_min"
    assert st[lower] == pytest.approx(1 / 0.95, abs=1e-12) and st["mu_min"] == st[lower]
    assert st[other] == pytest.approx(0.5 / 0.45, abs=1e-12) and st["mu_f_hz"] == GRID[60]


def test_a_grid_that_is_not_the_band_is_refused():
    s = block_s()
    with pytest.raises(b.BenchError, match="not the band"):
        fg.band_stability(GRID[1:], s[1:])
    with pytest.raises(b.BenchError, match="not the band"):
        fg.band_stability(GRID[:-1], s[:-1])


# ------------------------------------------------------------------ the figures pipeline, every bench answered here
NF = 3.8  # dB, the synthetic block's NF at every corner and view


class Benches:
    """Every bench measure_view and figures() run, answered from block_s(); `plant`
    maps (corner, view) -> what differs there: an S point ('s': (index, 2x2 S)), the NF
    ('nf'), the second measure's offset ('nf_check_db')."""

    def __init__(self, monkeypatch, tmp: Path):
        self.plant: dict[tuple[str, str], dict] = {}
        self.noise_calls: list[tuple[str, float, str, float]] = []
        self.tmp = tmp
        mp = monkeypatch
        mp.setattr(b, "dc_supplies", lambda run, net, top, c: self.dc())
        mp.setattr(xc, "supplies_from_zero", lambda run, net, top, c: {**self.dc(), "iout_a": 9e-3})
        mp.setattr(b, "sparams", lambda run, net, top, c, **k: (GRID.copy(), self.at(c, net).get(
            "s_sp", self.s(c, net))))
        mp.setattr(b, "sparams_ac", lambda run, net, top, c, **k: (GRID.copy(), self.at(c, net).get(
            "s_ac", self.s(c, net))))
        mp.setattr(xc, "tran_gain_db", self.tran_gain)
        mp.setattr(xc, "tran_gain_through", lambda run, net, top, c, design: self.board(c, net, design))
        mp.setattr(b, "noise_figure", self.noise_figure)
        mp.setattr(xc, "nf_noise_parameters", self.nf_second)
        mp.setattr(b, "noise_band", lambda run, net, top, c, m, f0, f1, npts: (
            np.linspace(f0, f1, npts), np.full(npts, self.nf(c, net))))
        mp.setattr(b, "noise_parameters", lambda run, net, top, c, f0, f1, npts: {
            "f": np.linspace(f0, f1, npts), "nfmin_c_db": np.full(npts, 1.5)})
        mp.setattr(fg, "area_measure", lambda gds: {"area_um2": 1.0, "area_check_um2": 1.0,
                                                    "bbox_um": [0, 0, 1, 1], "bbox_check_um": [0, 0, 1, 1]})
        # the package sweep (issue 24): the block's 6-terminal Y is its two-port's at rfin and
        # rfout, the other terminals decoupled from it; the package deck answers the embedding
        mp.setattr(pk, "block_admittance", lambda run, net, top, c: (GRID.copy(), self.y6(c, net)))
        mp.setattr(pk, "sweep_sparams", lambda run, net, top, c, pts: (GRID.copy(), pk.embedded_sweep(
            GRID, self.y6(c, net), pts)))
        # the Pin sweep and the V_BE shift (issue 25): answered from `plant` ('op1db' per step
        # count, 'pae', 'ampm', 'vbe_red'); the figures pipeline's own reading of them is tested
        from kobias import largesignal as ls
        from kobias import vbe_shift as vs
        self.sweep_calls: list[tuple[str, str, str]] = []
        mp.setattr(ls, "extracted_probes", lambda net, nx: ls.SCHEMATIC_PROBES)
        mp.setattr(ls, "sweep", self.sweep)
        mp.setattr(vs, "reference_measure", lambda run, n, c, icq, grid: {
            "icq_a": icq, "vbias_v": 2.5, "kmin": 4.0, "points": {}})
        mp.setattr(vs, "reduction", lambda active, ref, n, pins: {
            "vbe_shift_reduction_pct": active["red"], "worst_ppc": 256, "by_ppc": {}, "hand": {}})

    @staticmethod
    def view(net) -> str:
        return "extracted" if Path(net).name.endswith(".pex.spice") else "schematic"

    def at(self, c, net) -> dict:
        return self.plant.get((c.name, self.view(net)), {})

    @staticmethod
    def dc() -> dict:
        return {"icq_a": 10e-3, "ichoke_a": 9e-3, "ibias_a": 0.3e-3, "icas_a": 0.0, "pdc_w": 16e-3}

    def y6(self, c, net) -> np.ndarray:
        """Y[f, 6, 6] whose rfin-rfout two-port is the block's S (the others' rows zero)."""
        s = self.at(c, net).get("s_sp", self.s(c, net))
        eye = np.eye(2)
        y2 = np.linalg.solve((eye + s).swapaxes(-1, -2), (eye - s).swapaxes(-1, -2)).swapaxes(-1, -2) / 50
        y = np.zeros((len(GRID), 6, 6), complex)
        y[:, :2, :2] = y2
        return y

    def s(self, c, net) -> np.ndarray:
        s = block_s()
        if "s" in self.at(c, net):
            i, point = self.at(c, net)["s"]
            s[i] = point
        return s

    def tran_gain(self, run, net, top, c, iout):
        m = b.design_match(self.s(c, net)[I_F0], b.F0, iout)
        design = {"z_in": [m.z_source.real, -m.z_source.imag], "l_out": m.l_out, "r_opt": m.r_load}
        return {"gain_db": m.gt_db, "gain_prev_db": m.gt_db, "design": design}

    def board(self, c, net, design):
        s0 = self.s(c, net)[I_F0]
        g = fg.gain_on_board(s0, {"f0": b.F0, "r_load": design["r_opt"], "l_out": design["l_out"],
                                  "z_source": [design["z_in"][0], -design["z_in"][1]]})
        return {"gain_db": g, "gain_prev_db": g}

    def sweep(self, run, net, top, c, match, probes, form, vbe_pins=(), where=""):
        """A Pin sweep's result: OP1dB 6.5 dBm at 64, 256 and 1024 points per cycle unless
        planted ('op1db': {ppc: dBm}), PAE 26 %, AM-PM -4 deg, V_BE-shift reduction 60 %."""
        self.sweep_calls.append((c.name, self.view(net), form))
        p = self.at(c, net)
        ops = {64: 6.5, 256: 6.5, 1024: 6.5, **p.get("op1db", {})}
        fine = {"pin_1db_dbm": -15.0, "gain_ref_db": 23.0, "pdc_w": 0.018, "pae_pct": p.get("pae", 26.0),
                "ampm_deg": p.get("ampm", -4.0)}
        conv = ls_convergence({q: {"op1db_dbm": v} for q, v in ops.items()})
        return {"form": form, "ppc": sorted(ops), "op1db": conv, "by_ppc": {"1024": fine}, "at_ppc": 1024,
                "pae_p1db_pct": fine["pae_pct"], "ampm_p1db_deg": fine["ampm_deg"], "gain_m30_tran_db": 23.0,
                "gain_ac_db": 23.01, "vbe_points": {"red": p.get("vbe_red", 60.0)}, "vbe_pins": list(vbe_pins),
                "points": {}}

    def nf(self, c, net) -> float:
        return self.at(c, net).get("nf", NF)

    def noise_figure(self, run, net, top, c, m):
        self.noise_calls.append((c.name, c.temp, self.view(net), m.f0))
        nf = self.nf(c, net)
        top5 = [["xb.xrfb.nr1", 20.0], ["xs.xrhs.nr1", 7.0], ["xb.xr4.nr1", 3.5], ["xu0.xq1.qnpn13g2", 3.1],
                ["xu1.xq1.qnpn13g2", 3.1]]
        return {"nf_db": nf, "nf_circuit_t_db": nf - 0.09, "t_circuit_k": 300.15, "gain_ac_db": m.gt_db,
                "source_pct": 42.0, "block_pct": 58.0, "top_noise": top5}

    def nf_second(self, run, net, top, c, design):
        nf = self.nf(c, net) + self.at(c, net).get("nf_check_db", 0.0)
        return {"nf_db": nf, "z_source": [design["z_in"][0], -design["z_in"][1]]}

    def figures(self) -> dict:
        sch = self.tmp / "driver_n8.spice"
        ext = self.tmp / "driver_n8.pex.spice"
        sch.write_text("* the schematic\n")
        ext.write_text("* an extraction\nR1 a b 1\nC1 b 0 1f\n")
        gds = self.tmp / "x.gds"
        gds.write_bytes(b"not read: the area is answered here")
        build = self.tmp / "build"
        build.mkdir(exist_ok=True)
        return fg.figures(8, build, {"schematic": sch, "extracted": ext}, load_spec(), gds)


@pytest.fixture
def benches(monkeypatch, tmp_path) -> Benches:
    return Benches(monkeypatch, tmp_path)


def _rows(figs: dict) -> dict:
    return {r.row.id: r for r in check(load_spec(), figs, 8).results}


COMBOS = [(c, v) for c in ("typ", "wcs", "bcs") for v in ("schematic", "extracted")]


def test_the_synthetic_build_passes_the_new_rows(benches):
    figs = benches.figures()
    rows = _rows(figs)
    for rid in ("kmin", "mu_min", "nf_db"):
        assert rows[rid].status == "PASS" and not rows[rid].missing, rid
    assert rows["nf_db"].value == NF and rows["nf_db"].margin == pytest.approx(6.0 - NF)
    assert rows["mu_min"].margin == pytest.approx(rows["mu_min"].value - 1)


def test_the_nf_bench_runs_at_the_nf_rows_combinations_and_frequency(benches):
    """The NF bench is called once for each (corner, temperature, view) the spec's NF
    rows name, at their frequency, and nowhere else."""
    spec = load_spec()
    want = set()
    for r in spec.rows_for(8):
        if r.measure == "nf_db":
            ax = r.axes()
            want |= {(c, float(t), v, r.frequency_hz) for c in ax["corner"] for t in ax["temp_c"] for v in ax["view"]}
    benches.figures()
    assert sorted(benches.noise_calls) == sorted(want) and len(want) == 6


@pytest.mark.parametrize("corner,view", COMBOS)
@pytest.mark.parametrize("index", [0, 196], ids=["0.1GHz", "5GHz"])
def test_one_point_of_one_corner_and_view_alone_fails_k_and_mu(benches, corner, view, index):
    """One band-edge point of one corner and view just past K = mu = 1: kmin and mu_min
    NOT-YET-MET, their worst at that corner, view and frequency; just inside: PASS."""
    benches.plant[(corner, view)] = {"s": (index, edge_point(0.5, EPS))}
    rows = _rows(figs := benches.figures())
    for rid in ("kmin", "mu_min"):
        assert rows[rid].status == "NOT-YET-MET", rid
        assert (rows[rid].worst["corner"], rows[rid].worst["view"]) == (corner, view)
        assert rows[rid].worst["f_min_hz"] == GRID[index]
    others = [m for m in figs["kmin"] if (m["conditions"]["corner"], m["conditions"]["view"]) != (corner, view)]
    assert len(others) == 5 and all(m["value"] > 10 for m in others)
    benches.plant[(corner, view)] = {"s": (index, edge_point(0.5, -EPS))}
    rows = _rows(benches.figures())
    assert rows["kmin"].status == rows["mu_min"].status == "PASS"


@pytest.mark.parametrize("corner,view", COMBOS)
def test_mu_alone_catches_delta_above_one_at_one_corner_and_view(benches, corner, view):
    benches.plant[(corner, view)] = {"s": (150, delta_point())}
    rows = _rows(benches.figures())
    assert rows["kmin"].status == "PASS"
    assert rows["mu_min"].status == "NOT-YET-MET" and rows["mu_min"].value == pytest.approx(0.5)
    assert (rows["mu_min"].worst["corner"], rows["mu_min"].worst["view"]) == (corner, view)


@pytest.mark.parametrize("corner,view", COMBOS)
def test_nf_just_past_at_one_corner_and_view_alone(benches, corner, view):
    """NF 6 dB passes (<=), the next float above fails, at one corner and view alone."""
    for nf, status in ((math.nextafter(6.0, math.inf), "NOT-YET-MET"), (6.0, "PASS")):
        benches.plant[(corner, view)] = {"nf": nf}
        rows = _rows(benches.figures())
        assert rows["nf_db"].status == status and rows["nf_db"].value == nf
        assert (rows["nf_db"].worst["corner"], rows["nf_db"].worst["view"]) == (corner, view)


@pytest.mark.parametrize("corner,view", COMBOS)
@pytest.mark.parametrize("offset_db,fails", [(0.101, True), (-0.101, True), (3.0103, True),
                                             (0.099, False), (-0.099, False)])
def test_nf_second_measure_held_to_a_tenth_of_a_db_at_one_corner_and_view(benches, corner, view,
                                                                          offset_db, fails):
    """The sp noise-parameter NF planted off the .noise one at one corner and view alone:
    1.01x of 0.1 dB either way (and a factor of 2 in F) stops the figures; 0.99x passes."""
    benches.plant[(corner, view)] = {"nf_check_db": offset_db}
    if fails:
        with pytest.raises(fg.AgreementError, match=rf"{view} NF, corner {corner} "):
            benches.figures()
    else:
        figs = benches.figures()
        (m,) = [m for m in figs["nf_db"] if (m["conditions"]["corner"], m["conditions"]["view"]) == (corner, view)]
        assert m["value"] == NF and m["conditions"]["check"]["sp_noise_parameters_db"] == NF + offset_db


@pytest.mark.parametrize("offset_db,fails", [(0.101, True), (-0.101, True), (0.099, False)])
def test_the_noise_decks_networks_must_give_the_matchs_gain(benches, monkeypatch, offset_db, fails):
    """The noise deck's 4 |v(q)|^2 against the match's GT: the NF is taken through the
    match the gain row states, or nothing is reported."""
    real = benches.noise_figure

    def off(*a):
        out = copy.deepcopy(real(*a))
        out["gain_ac_db"] += offset_db
        return out
    monkeypatch.setattr(b, "noise_figure", off)
    if fails:
        with pytest.raises(fg.AgreementError, match="noise deck's L-C networks"):
            benches.figures()
    else:
        benches.figures()


def _mu_p(s):
    """Edwards-Sinsky's source-side mu', written out here apart from the module's."""
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    d = s11 * s22 - s12 * s21
    return (1 - abs(s22) ** 2) / (abs(s11 - d * np.conj(s22)) + abs(s12 * s21))


@pytest.mark.parametrize("side", ["s_ac", "s_sp"])
@pytest.mark.parametrize("dmu,fails", [(-0.0101, True), (-0.0099, False), (-0.5, True)])
def test_mu_minimum_of_the_ac_runs_held_to_a_hundredth(benches, monkeypatch, tmp_path, side, dmu, fails):
    """mu's band minimum of one analysis planted 1.01x and 0.99x of 0.01 below the
    other's (S22 scaled at mu's minimum, by bisection): the .ac runs' below the .sp's,
    then the .sp's below the .ac runs'. The S and K gates are set aside so that the mu
    gate alone decides."""
    s = block_s()
    i = int(np.argmin(_mu_p(s)))
    target = float(_mu_p(s)[i]) + dmu

    def scaled(a):
        out = s.copy()
        out[i, 1, 1] *= a
        return out
    lo, hi = 1.0, 1.5  # mu' falls as |S22| grows
    for _ in range(200):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if _mu_p(scaled(mid))[i] > target else (lo, mid)
    planted = scaled((lo + hi) / 2)
    assert abs(float(np.min(_mu_p(planted))) - target) < 1e-12
    benches.plant[("typ", "schematic")] = {side: planted}
    monkeypatch.setattr(fg, "S_SELF_TOL", math.inf)
    monkeypatch.setattr(fg, "K_SELF_TOL", math.inf)
    sch = tmp_path / "driver_n8.spice"
    sch.write_text("* the schematic\n")
    run = lambda: fg.measure_view("schematic", sch, "driver_n8", tmp_path / "runs", tmp_path)
    if fails:
        with pytest.raises(fg.AgreementError, match="mu minimum"):
            run()
    else:
        v = run()
        got = {"s_sp": v["stability"]["mu_min"], "s_ac": v["mu_min_ac"]}
        assert got[side] == pytest.approx(target, abs=1e-9)
        assert got[({"s_ac", "s_sp"} - {side}).pop()] == pytest.approx(float(_mu_p(s)[i]), abs=1e-12)


def test_a_run_leaves_no_curves_of_an_earlier_one(benches, tmp_path):
    """The figures step removes the Touchstone and NF-over-band files it did not write
    (here of a corner the spec no longer names), so the report plots only this run's."""
    benches.figures()  # writes the netlists and the GDS
    build = tmp_path / "build"
    stale = [build / "sp_extracted_ff_27C.s2p", build / "nf_schematic_ff_27C.csv"]
    for p in stale:
        p.write_text("an earlier run\n")
    rc = fg.main(["--units", "8", "--build", str(build), "--netlist", str(tmp_path / "driver_n8.spice"),
                  "--pex", str(tmp_path / "driver_n8.pex.spice"), "--gds", str(tmp_path / "x.gds")])
    assert rc == 0 and not any(p.exists() for p in stale)
    assert sorted(p.name for p in build.glob("nf_*.csv")) == sorted(
        f"nf_{v}_{c}_27C.csv" for c, v in COMBOS)
    assert len(list(build.glob("sp_*.s2p"))) == 6


def test_a_plan_follows_the_rows_of_the_spec_it_is_given():
    """The full N=8 plan measures the gain (with its .tran second measure) on both views
    and runs the NF bench; the plan of the cut base feed's run (tests/test_fault_n8.py:
    the spec cut to the two agreement rows) keeps both views and the three corners but
    drops the NF bench, the extracted view's own-match gain and the area. The figures
    step itself has no option to plan for fewer rows than the spec's (no --rows)."""
    from kobias import figures as fgs
    from kobias.spec import load_spec as _load
    from tests.test_fault_n8 import FAULT_ROWS, fault_spec
    spec = _load()
    full = fgs.plan_from_spec(spec, 8)
    assert full.gain_views == {"schematic", "extracted"} and full.views == ("schematic", "extracted")
    assert {(c, v) for c, _, v in full.noise} == {(c, v) for c in ("typ", "wcs", "bcs")
                                                 for v in ("schematic", "extracted")}
    assert set(FAULT_ROWS) == {"n8_pex_icq_delta_pct", "n8_pex_gain_delta_db"}
    two = fault_spec(spec)
    fault = fgs.plan_from_spec(two, 8)
    assert fault.views == full.views and set(fault.corners) == set(full.corners) == {"typ", "wcs", "bcs"}
    assert fault.gain_views == {"schematic"} and not fault.noise
    assert fgs.layout_rows(two, 8) == () and fgs.layout_rows(spec, 8) == ("area_um2",)
    with pytest.raises(SystemExit) as e:
        fgs.main(["--units", "8", "--build", "unused", "--rows", ",".join(FAULT_ROWS)])
    assert e.value.code == 2


# ------------------------------------------------------------------ issue 25: the Pin sweep's rows
def test_the_pin_sweep_runs_at_every_combination_its_rows_name(benches):
    figs = benches.figures()
    assert sorted(benches.sweep_calls) == sorted((c, v, "short") for c, v in COMBOS)
    rows = _rows(figs)
    for rid in ("op1db_dbm", "op1db_step_spread_db", "vbe_shift_reduction_pct"):
        assert rows[rid].status == "PASS" and not rows[rid].missing, rid
    assert rows["op1db_dbm"].value == 6.5 and rows["vbe_shift_reduction_pct"].value == 60.0
    assert {m["conditions"]["pin_dbm"] == [-30.0, -10.0] for m in figs["vbe_shift_reduction_pct"]} == {True}


@pytest.mark.parametrize("corner, view", COMBOS)
@pytest.mark.parametrize("op1db, status", [(6.0 - 1e-6, "NOT-YET-MET"), (6.0, "PASS")])
def test_op1db_just_past_at_one_corner_and_view_alone(benches, corner, view, op1db, status):
    """The limit is inclusive (>= 6 dBm): 6.0 passes, a hair below fails, at one
    (corner, view) while the other five stand at 6.5."""
    benches.plant[(corner, view)] = {"op1db": {64: op1db, 256: op1db, 1024: op1db}}
    r = _rows(benches.figures())["op1db_dbm"]
    assert r.status == status and r.value == op1db
    assert (r.worst["corner"], r.worst["view"]) == (corner, view)


@pytest.mark.parametrize("ppc", [64, 256, 1024])
def test_op1db_is_the_lowest_over_the_step_counts(benches, ppc):
    """One step count alone below the limit takes the row: the figure is the lowest count's."""
    benches.plant[("wcs", "extracted")] = {"op1db": {ppc: 5.9}}
    r = _rows(benches.figures())["op1db_dbm"]
    assert r.status == "NOT-YET-MET" and r.value == 5.9


@pytest.mark.parametrize("corner, view", COMBOS)
@pytest.mark.parametrize("spread, status", [(0.1 + 1e-6, "NOT-YET-MET"), (0.1, "PASS")])
def test_not_converged_at_one_corner_and_view_alone(benches, corner, view, spread, status):
    """The two finest step counts 0.1 dB apart pass, a hair more fails (not converged), at one
    (corner, view) alone; the coarsest count's distance does not count."""
    benches.plant[(corner, view)] = {"op1db": {64: 9.0, 256: 6.5 + spread, 1024: 6.5}}
    rows = _rows(benches.figures())
    r = rows["op1db_step_spread_db"]
    assert r.status == status and r.value == pytest.approx(spread, abs=1e-12)
    assert rows["op1db_dbm"].status == "PASS"


@pytest.mark.parametrize("corner, view", COMBOS)
@pytest.mark.parametrize("red, status", [(25.0 - 1e-6, "NOT-YET-MET"), (25.0, "PASS")])
def test_vbe_shift_reduction_just_past_at_one_corner_and_view_alone(benches, corner, view, red, status):
    benches.plant[(corner, view)] = {"vbe_red": red}
    r = _rows(benches.figures())["vbe_shift_reduction_pct"]
    assert r.status == status and r.value == red


@pytest.mark.parametrize("signed", [-5.5, 5.5])
def test_ampm_row_holds_the_magnitude_and_keeps_the_sign(benches, signed):
    benches.plant[("bcs", "extracted")] = {"ampm": signed}
    figs = benches.figures()
    (m,) = [m for m in figs["ampm_p1db_deg"] if m["conditions"]["corner"] == "bcs"
            and m["conditions"]["view"] == "extracted"]
    assert m["value"] == 5.5 and m["conditions"]["signed_deg"] == signed
    assert _rows(figs)["ampm_p1db_deg"].value == 5.5
