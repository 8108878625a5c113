"""The package bench (issue 24): the block with a series lead at each pin and at its
ground, swept over the spec's `package` section, measured twice (kobias.package's
ngspice deck and the block's admittance matrix with the package embedded in numpy) and
held together by kobias.figures; the rows pkg_kmin / pkg_mu_min (n1_pkg_kmin,
n1_pkg_mu_min at N=1) read the worst over the band and the sweep.

Real runs are of the N=1 schematic built by the project's own writers (as
tests/test_benches.py does); the rest of each view's benches is run once per corner and
replayed where a test needs the figures pipeline.
"""
from __future__ import annotations

import copy
import dataclasses
import inspect
import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from kobias import benches as b
from kobias import figures as fg
from kobias import package as pk
from kobias import spec as sp
from kobias.interface import GROUND, PORTS
from kobias.netlist import write_hierarchy
from kobias.tiler import driver

TOP = "driver_n1"
CORNERS = ("typ", "wcs", "bcs")
# The N=1 rows issue 24 added: the package rows and N=1's own K and mu.
PKG_ROWS_N1 = ("n1_pkg_kmin", "n1_pkg_mu_min")
ROWS_N1 = ("n1_kmin", "n1_mu_min", *PKG_ROWS_N1)


@pytest.fixture(scope="module")
def spec() -> sp.Spec:
    return sp.load_spec()


@pytest.fixture(scope="module")
def n1_netlist(tmp_path_factory) -> Path:
    p = tmp_path_factory.mktemp("n1") / "driver_n1.spice"
    p.write_text(write_hierarchy(driver(1), "sim"))
    return p


@pytest.fixture(scope="module")
def views(spec, n1_netlist, tmp_path_factory) -> dict:
    """measure_view of the N=1 schematic at each corner (real runs), to be replayed."""
    d = tmp_path_factory.mktemp("views")
    return {c: fg.measure_view("schematic", n1_netlist, TOP, d / "runs" / c, d, fg.corner_of(spec, c, 27.0))
            for c in CORNERS}


def n1_rows_spec(spec: sp.Spec, package: sp.PackageSweep | None = None) -> sp.Spec:
    """A copy of the spec cut to issue 24's N=1 rows, measured on the schematic view only
    (the suite builds no N=1 extraction), with the committed sweep or `package`."""
    rows = tuple(dataclasses.replace(r, conditions={**r.conditions, "extraction": ["schematic"]})
                 for r in spec.rows if r.id in ROWS_N1)
    assert sorted(r.id for r in rows) == sorted(ROWS_N1)
    return dataclasses.replace(spec, rows=rows, package=package or spec.package)


@pytest.fixture()
def replay(views, monkeypatch):
    """fg.measure_view answers the recorded view of its corner; the package bench runs."""
    def mv(view, netlist, top, run_root, out_dir, corner, noise=False, gain_check=True):
        assert view == "schematic" and not noise
        return copy.deepcopy(views[corner.name])
    monkeypatch.setattr(fg, "measure_view", mv)


def run_figures(s: sp.Spec, netlist: Path, build: Path) -> dict:
    build.mkdir(parents=True, exist_ok=True)
    return fg.figures(1, build, {"schematic": netlist}, s)


def rows_of(s: sp.Spec, figs: dict) -> dict[str, sp.RowResult]:
    return {r.row.id: r for r in sp.check(s, figs, 1).results}


# ------------------------------------------------------------------ the sweep's points
def test_the_grid_is_the_sparameter_benches_grid():
    """The package decks' grid is benches.sparams' own (the K row's band)."""
    d = inspect.signature(b.sparams).parameters
    assert (pk.FSTART_HZ, pk.FSTOP_HZ, pk.NPTS) == (d["fstart"].default, d["fstop"].default, d["npts"].default)
    assert (pk.FSTART_HZ, pk.FSTOP_HZ) == fg.SP_BAND_HZ


def test_sweep_points_of_the_committed_spec(spec):
    """1 ideal + 5 pins x 4 values + 3 ground values + 4 pin values x (1 + 3) = 40 points,
    in that order, each with every lead's inductance."""
    s = spec.package
    pts = pk.sweep_points(s)
    nv, ng, npins = len(s.pin_nh), len(s.ground_nh), len(s.pins)
    assert len(pts) == 1 + npins * nv + ng + nv * (1 + ng) == 40
    assert pts[0].name == "ideal" and pts[0].as_dict() == dict.fromkeys(PORTS, 0.0)
    k = 1
    for pin in s.pins:
        for v in s.pin_nh:
            assert pts[k].as_dict() == {**dict.fromkeys(PORTS, 0.0), pin: v}, pts[k]
            k += 1
    for v in s.ground_nh:
        assert pts[k].as_dict() == {**dict.fromkeys(PORTS, 0.0), GROUND: v}, pts[k]
        k += 1
    for v in s.pin_nh:
        for g in (0.0, *s.ground_nh):
            assert pts[k].as_dict() == {**dict.fromkeys(s.pins, v), GROUND: g}, pts[k]
            k += 1
    assert k == len(pts) and len({p.name for p in pts}) == len(pts)


def test_sweep_points_follow_the_section_they_are_given():
    s = sp.PackageSweep(pins=("vcas", "rfin", "rfout", "vcc", "vbias"), pin_nh=(7.0,), ground_nh=(0.25, 0.5))
    pts = pk.sweep_points(s)
    assert [p.name for p in pts] == ["ideal", "vcas 7 nH", "rfin 7 nH", "rfout 7 nH", "vcc 7 nH", "vbias 7 nH",
                                     "vss 0.25 nH", "vss 0.5 nH", "pins 7 nH", "pins 7 nH, vss 0.25 nH",
                                     "pins 7 nH, vss 0.5 nH"]
    assert pts[1].lead_nh("vcas") == 7.0 and sum(pts[1].leads_nh) == 7.0
    assert pts[-1].as_dict() == {"rfin": 7.0, "rfout": 7.0, "vcc": 7.0, "vcas": 7.0, "vbias": 7.0, "vss": 0.5}


# ------------------------------------------------------------------ worst over the sweep
@pytest.mark.parametrize("values,worst", [([1.5, 0.8], 1), ([0.8, 1.5], 0), ([3.0, -0.4, 2.0], 1),
                                          ([2.0, 3.0, -0.4], 2), ([-0.4, 2.0, 3.0], 0)])
def test_worst_over_sweep_is_the_lowest_in_either_order(values, worst):
    assert pk.worst_over_sweep(values) == worst
    arr = np.array([[v, v + 1.0] for v in values])
    assert pk.worst_of_array(arr) == (worst, 0)
    assert pk.worst_of_array(arr[:, ::-1]) == (worst, 1)


def test_worst_over_sweep_refuses_a_non_figure():
    with pytest.raises(ValueError):
        pk.worst_over_sweep([])
    with pytest.raises(ValueError, match="not a figure"):
        pk.worst_over_sweep([1.2, float("nan")])


def _two_port(k_scale: float) -> np.ndarray:
    """S on the grid of a two-port whose K grows with k_scale (1 fF feedback over k_scale)."""
    f = pk.grid()
    w = 2 * np.pi * f
    y = np.zeros((len(f), 2, 2), complex)
    y[:, 0, 0] = 1 / 200 + 1j * w * 1e-12
    y[:, 0, 1] = -1j * w * 1e-15 / k_scale
    y[:, 1, 0] = 0.1
    y[:, 1, 1] = 1 / 300 + 1j * w * 0.3e-12
    z = np.linalg.inv(y)
    return (z - 50 * np.eye(2)) @ np.linalg.inv(z + 50 * np.eye(2))


@pytest.mark.parametrize("order", [(1.0, 4.0), (4.0, 1.0)])
def test_the_agreement_reports_the_lower_point_in_either_order(order):
    """Two sweep points of unequal K: the figure is the lower one's, whichever comes first,
    by both measures' own readings."""
    s = np.stack([_two_port(x) for x in order])
    out = fg.package_agreement("synthetic", ["a", "b"], pk.grid(), s, s.copy())
    k = [b.rollett_k(x).min() for x in s]
    low = int(np.argmin(k))
    assert k[0] != k[1] and out["kmin"]["point"] == out["kmin"]["check"]["point"] == low
    assert out["kmin"]["value"] == pytest.approx(min(k), abs=1e-12)


def test_min_for_max_in_the_first_measure_is_caught(monkeypatch):
    """A copy of worst_over_sweep taking the highest point (the planted bug, applied here
    only) disagrees with the second measure's own argmin."""
    s = np.stack([_two_port(1.0), _two_port(4.0)])
    monkeypatch.setattr(pk, "worst_over_sweep", lambda v: max(range(len(v)), key=lambda i: v[i]))
    with pytest.raises(fg.AgreementError, match="worst K"):
        fg.package_agreement("synthetic", ["a", "b"], pk.grid(), s, s.copy())


@pytest.mark.parametrize("k,tol", [(0.5, 0.01), (1.0, 0.01), (-2.0, 0.02), (45.0, 0.45)])
def test_the_tolerance_is_absolute_near_one_and_relative_above(k, tol):
    assert fg.pkg_tol(k) == pytest.approx(tol)


# ------------------------------------------------------------------ real runs, N=1 schematic
FEW = ("ideal", "vcas 2 nH", "vss 0.3 nH", "pins 1 nH, vss 0.2 nH", "rfin 3 nH", "rfout 0.5 nH", "vcc 3 nH")


@pytest.fixture(scope="module")
def measured(spec, n1_netlist, tmp_path_factory) -> dict:
    """The package deck and the admittance deck at wcs on a few points of the sweep."""
    d = tmp_path_factory.mktemp("pkg")
    pts = [p for p in pk.sweep_points(spec.package) if p.name in FEW]
    c = fg.corner_of(spec, "wcs", 27.0)
    f, s = pk.sweep_sparams(d / "sp", n1_netlist, TOP, c, pts)
    fy, y = pk.block_admittance(d / "y", n1_netlist, TOP, c)
    return {"points": pts, "f": f, "s": s, "fy": fy, "y": y}


def test_the_embedding_agrees_with_the_package_deck(measured):
    """The block's Y with the package embedded in numpy against ngspice's package deck at
    a few points: S within PKG_S_TOL relative (seen 4e-4), K and mu within 1e-4."""
    pts, f, s, y = measured["points"], measured["f"], measured["s"], measured["y"]
    assert sorted(p.name for p in pts) == sorted(FEW) and np.array_equal(f, measured["fy"])
    s2 = pk.embedded_sweep(f, y, pts)
    for i, p in enumerate(pts):
        assert fg.s_rel_diff(s[i], s2[i]) <= fg.PKG_S_TOL, p.name
        assert abs(b.rollett_k(s[i]).min() - b.rollett_k(s2[i]).min()) <= 1e-4, p.name
        mu1, mu2 = (np.minimum(*b.edwards_sinsky_mu(x)).min() for x in (s[i], s2[i]))
        assert abs(mu1 - mu2) <= 1e-4, p.name
    out = fg.package_agreement("N=1 wcs", [p.name for p in pts], f, s, s2)
    assert out["max_dk"] <= 1e-4 and out["max_ds_rel"] <= fg.PKG_S_TOL
    # the leads are there: 3 nH in series with rfin (94 ohm at 5 GHz against the 50 ohm
    # port) moves S11 by far more than the tolerance, and the ground's 0.3 nH moves K
    at = {p.name: i for i, p in enumerate(pts)}
    assert np.max(np.abs(s[at["rfin 3 nH"]] - s[at["ideal"]])) > 0.1
    k = {p.name: x[1] for p, x in zip(pts, out["points"])}
    assert abs(k["vss 0.3 nH"] - k["ideal"]) > 3 * fg.pkg_tol(k["ideal"])


def test_the_admittance_is_the_blocks_alone(measured):
    """Every current into the block comes back out of it (no path to the bench's ground
    inside the block): each column of Y sums to about 0."""
    y = measured["y"]
    assert np.max(np.abs(y.sum(axis=1))) <= 1e-3 * np.max(np.abs(y))


def _swapped(a: str, c: str, factor: float = 1.0):
    """A copy of the embedding with the leads of ports a and c exchanged (and a's scaled
    by factor): the planted bug lives in this test only."""
    real = pk.embed

    def embed(f, y, leads_nh):
        planted = dict(leads_nh)
        planted[c] = leads_nh[a]
        planted[a] = leads_nh[c] * factor
        return real(f, y, planted)
    return embed


# Planted in the embedding: leads exchanged, or one at twice its value. Each pair has a
# lead that moves the block's S or K on its own (the ground's, an RF port's); a lead the
# block is decoupled from (vcas through decap_cell, vbias through the feed filter) moves
# nothing worth catching, swapped or not.
PLANTED = [("vcas", GROUND, 1.0), ("vcc", GROUND, 1.0), ("rfin", "rfout", 1.0), (GROUND, GROUND, 2.0),
           ("rfin", "rfin", 2.0)]


@pytest.mark.parametrize("a,c,factor", PLANTED, ids=["vcas-vss", "vcc-vss", "rfin-rfout", "vss-twice", "rfin-twice"])
def test_a_swapped_or_doubled_lead_in_the_embedding_is_caught(measured, monkeypatch, a, c, factor):
    pts, f = measured["points"], measured["f"]
    monkeypatch.setattr(pk, "embed", _swapped(a, c, factor))
    with pytest.raises(fg.AgreementError):
        fg.package_agreement("planted", [p.name for p in pts], f, measured["s"],
                             pk.embedded_sweep(f, measured["y"], pts))


def planted_deck(tmp: Path) -> Path:
    """A copy of the bench folder whose package deck hangs the vcas lead on the ground pin
    and the ground's lead on vcas (each lead keeps its name and its value; DC unchanged)."""
    d = tmp / "benches"
    shutil.copytree(b.BENCH_DIR, d)
    deck = d / "package_sp.sp"
    text = deck.read_text()
    swapped = "\n".join(
        f"LPK_{p.upper()} pk_{q} {pk.BOARD_NODE[q]} 0" for p, q in
        ((p, {"vcas": GROUND, GROUND: "vcas"}.get(p, p)) for p in PORTS))
    assert text.count("%{leads}\n") == 1
    deck.write_text("* DELIBERATE TEST BUG: the vcas and vss leads on each other's pin (tests/test_package.py)\n"
                    + text.replace("%{leads}\n", swapped + "\n"))
    return d


def test_a_swapped_pin_in_a_copy_of_the_deck_is_caught(spec, views, n1_netlist, tmp_path, monkeypatch):
    """The deck's leads report their own values (so the deck's lead check passes), but two
    of them sit on each other's pin: only the second measure sees it."""
    monkeypatch.setattr(b, "BENCH_DIR", planted_deck(tmp_path))
    v = views["wcs"]
    with pytest.raises(fg.AgreementError, match="package sweep"):
        fg.package_measure("schematic", n1_netlist, TOP, tmp_path / "runs", tmp_path, fg.corner_of(spec, "wcs", 27.0),
                           spec.package, v["sp_f"], v["sp_s"])


def test_the_intact_deck_passes_where_the_copy_fails(spec, views, n1_netlist, tmp_path):
    v = views["wcs"]
    out = fg.package_measure("schematic", n1_netlist, TOP, tmp_path / "runs", tmp_path,
                             fg.corner_of(spec, "wcs", 27.0), spec.package, v["sp_f"], v["sp_s"])
    assert len(out["names"]) == 40 and out["max_dk"] <= 1e-4
    assert (tmp_path / "pkg_schematic_wcs_27C.csv").is_file()


# ------------------------------------------------------------------ broken output
def _garble(name: str, how: str):
    """A run_deck that runs the deck and then breaks one file it wrote."""
    real = b.run_deck

    def run_deck(deck, run_dir, *a, **k):
        v = real(deck, run_dir, *a, **k)
        p = Path(run_dir) / name
        if not p.exists():
            return v
        lines = p.read_text().splitlines()
        if how == "missing":
            p.unlink()
        elif how == "columns":
            p.write_text("\n".join(" ".join(ln.split()[:-1]) for ln in lines) + "\n")
        elif how == "nan":
            tok = lines[50].split()
            tok[4] = "nan"
            lines[50] = " ".join(tok)
            p.write_text("\n".join(lines) + "\n")
        elif how == "truncated":
            text = p.read_text()
            p.write_text(text[: len(text) // 2])
        elif how == "grid":
            tok = lines[10].split()
            tok[0] = f"{float(tok[0]) * 1.01:.8e}"
            lines[10] = " ".join(tok)
            p.write_text("\n".join(lines) + "\n")
        elif how == "lead":
            text = p.read_text()
            assert text.count(" vcas 2E-09") == 1, text
            p.write_text(text.replace(" vcas 2E-09", " vcas 1E-09"))
        return v
    return run_deck


BROKEN = [("pkg_1.txt", "missing"), ("pkg_1.txt", "columns"), ("pkg_1.txt", "nan"), ("pkg_1.txt", "truncated"),
          ("pkg_1.txt", "grid"), ("leads.txt", "missing"), ("leads.txt", "lead"), ("y_vd_vcas.txt", "missing"),
          ("y_vd_vcas.txt", "nan"), ("y_vd_rfin.txt", "truncated"), ("y_vd_vss.txt", "columns")]


@pytest.mark.parametrize("name,how", BROKEN, ids=[f"{n}-{h}" for n, h in BROKEN])
def test_broken_output_is_a_bench_error(spec, n1_netlist, tmp_path, monkeypatch, name, how):
    pts = [p for p in pk.sweep_points(spec.package) if p.name in ("ideal", "vcas 2 nH", "pins 1 nH")]
    c = fg.corner_of(spec, "typ", 27.0)
    monkeypatch.setattr(b, "run_deck", _garble(name, how))
    with pytest.raises(b.BenchError) as e:
        if name.startswith("y_"):
            pk.block_admittance(tmp_path / "y", n1_netlist, TOP, c)
        else:
            pk.sweep_sparams(tmp_path / "sp", n1_netlist, TOP, c, pts)
    assert ("lead lpk_vcas" if how == "lead" else name) in str(e.value), e.value


def test_an_ngspice_error_is_a_bench_error(spec, n1_netlist, tmp_path):
    """The block's subcircuit renamed in a copy of the netlist: ngspice reports an unknown
    subcircuit, and the run is a failure."""
    bad = tmp_path / "driver_n1.spice"
    bad.write_text(n1_netlist.read_text().replace(".subckt driver_n1 ", ".subckt driver_nx "))
    pts = pk.sweep_points(spec.package)[:2]
    with pytest.raises(b.BenchError, match="ngspice failed"):
        pk.sweep_sparams(tmp_path / "sp", bad, TOP, fg.corner_of(spec, "typ", 27.0), pts)
    with pytest.raises(b.BenchError, match="ngspice failed"):
        pk.block_admittance(tmp_path / "y", bad, TOP, fg.corner_of(spec, "typ", 27.0))


@pytest.mark.parametrize("how", ["nan", "missing"])
def test_broken_output_leaves_the_rows_not_yet_met(spec, n1_netlist, tmp_path, monkeypatch, replay, how):
    """Through the figures step itself: the step fails (exit 1), leaves no figures.json
    (an earlier one that passed is gone too), and the package rows stand NOT-YET-MET."""
    s = n1_rows_spec(spec)
    build = tmp_path / "build"
    build.mkdir()
    pex = tmp_path / "unused.red.spice"
    pex.write_text("* not run: the copy of the spec asks for the schematic view only\n")
    monkeypatch.setattr(fg, "load_spec", lambda path: s)
    # a passing figures file of an earlier run
    rc = fg.main(["--units", "1", "--build", str(build), "--netlist", str(n1_netlist), "--pex", str(pex)])
    assert rc == 0
    figs = json.loads((build / "figures.json").read_text())
    assert all(r.status == "PASS" for r in rows_of(s, figs).values() if r.row.id == "n1_kmin")
    monkeypatch.setattr(b, "run_deck", _garble("pkg_3.txt", how))
    rc = fg.main(["--units", "1", "--build", str(build), "--netlist", str(n1_netlist), "--pex", str(pex)])
    assert rc == 1 and not (build / "figures.json").exists()
    rows = rows_of(s, sp.load_figures(build / "figures.json", 1))
    for rid in PKG_ROWS_N1:
        assert rows[rid].status == "NOT-YET-MET" and rows[rid].value is None, rid


# ------------------------------------------------------------------ the pipeline and the spec
def test_the_plan_runs_the_package_bench_where_its_rows_ask(spec):
    for n in (1, 8):
        want = {(c, float(t), v) for r in spec.rows_for(n) if r.measure in sp.PACKAGE_MEASURES
                for c in r.axes()["corner"] for t in r.axes()["temp_c"] for v in r.axes()["view"]}
        assert fg.plan_from_spec(spec, n).package == want and len(want) == 6
    assert fg.plan_from_spec(n1_rows_spec(spec), 1).package == {(c, 27.0, "schematic") for c in CORNERS}
    assert not fg.plan_from_spec(dataclasses.replace(spec, rows=tuple(
        r for r in spec.rows if r.measure not in sp.PACKAGE_MEASURES)), 1).package


def test_figures_record_the_sweep_of_the_spec(spec, n1_netlist, tmp_path, replay):
    """figures.json's package figures name the spec's sweep values as run, the number of
    points, the worst point with each lead's inductance and the frequency, every point's
    minimum, and the second measure's reading; the worst is the lowest of the points."""
    s = n1_rows_spec(spec)
    figs = run_figures(s, n1_netlist, tmp_path / "build")
    figs = json.loads(json.dumps(figs))  # as written
    names = [p.name for p in pk.sweep_points(spec.package)]
    for measure in sp.PACKAGE_MEASURES:
        ms = figs[measure]
        assert sorted(m["conditions"]["corner"] for m in ms) == sorted(CORNERS)
        for m in ms:
            c = m["conditions"]
            assert c["sweep"] == {"pins": list(spec.package.pins), "pin_nh": list(spec.package.pin_nh),
                                  "ground_nh": list(spec.package.ground_nh), "ground": GROUND}
            assert c["sweep_points_run"] == len(names) == 40
            assert [p[0] for p in c["per_point"]] == names
            assert m["value"] == min(p[1] for p in c["per_point"])
            worst = next(p for p in pk.sweep_points(spec.package) if p.name == c["worst_point"])
            assert c["worst_leads_nh"] == worst.as_dict()
            assert c["f_min_hz"] in list(pk.grid()) and c["band_hz"] == [1e8, 5e9]
            assert abs(c["check"]["y_embedding"] - m["value"]) <= fg.pkg_tol(m["value"])
    rows = rows_of(s, figs)
    assert all(r.complete for r in rows.values()), rows


# ------------------------------------------------------------------ just past the edge
def _edge_spec(spec: sp.Spec, port: str, value_nh: float) -> sp.Spec:
    """The N=1 rows' copy whose sweep holds only `value_nh` on `port`'s side: the pins'
    value when port is a pin, the ground's when it is the ground; the other list keeps
    the committed spec's smallest value (the loader wants both lists)."""
    p = spec.package
    if port == GROUND:
        sweep = dataclasses.replace(p, pin_nh=(min(p.pin_nh),), ground_nh=(value_nh,))
    else:
        sweep = dataclasses.replace(p, pin_nh=(value_nh,), ground_nh=(min(p.ground_nh),))
    return n1_rows_spec(spec, sweep)


def _worst_k(spec: sp.Spec, netlist: Path, port: str, value_nh: float, tmp: Path) -> float:
    """The row's figure for the edge copy at value_nh: the worst K over the sweep and the
    band, lowest of the three corners (kobias.package's first measure alone)."""
    pts = pk.sweep_points(_edge_spec(spec, port, value_nh).package)
    worst = math.inf
    for c in CORNERS:
        _, s = pk.sweep_sparams(tmp / f"{c}_{value_nh:.6f}", netlist, TOP, fg.corner_of(spec, c, 27.0), pts)
        worst = min(worst, min(x["kmin"] for x in pk.point_stability(s)))
    return worst


# Where to look for an edge on the N=1 schematic: the ground up to 2 nH first (the
# issue's own), then the pins up to 50 nH, then the ground up to 200 nH. The first
# bracket whose low end passes and high end fails is bisected. Seen: before decap_cell
# the ground alone at 2 nH kept K at 3.8 and the vcas lead crossed between 10 and 20 nH;
# with decap_cell no pin crosses up to 100 nH (vcas 100 nH: K 3.5) and the ground alone
# crosses near 10 nH at wcs (K 1.02 at 10 nH, 0.60 at 20 nH).
EDGE_BRACKETS = ((GROUND, 0.05, 2.0), ("vcas", 3.0, 50.0), (GROUND, 2.0, 200.0))


@pytest.fixture(scope="module")
def edge(spec, n1_netlist, tmp_path_factory) -> tuple[str, float]:
    """(port, L* in nH): the lead inductance at which the n1_pkg_kmin figure of the edge
    copy crosses 1 on the N=1 schematic, by bisection to 0.2 %."""
    tmp = tmp_path_factory.mktemp("edge")
    tried = []
    for port, lo, hi in EDGE_BRACKETS:
        k_lo, k_hi = _worst_k(spec, n1_netlist, port, lo, tmp), _worst_k(spec, n1_netlist, port, hi, tmp)
        tried.append(f"{port}: K {k_lo:.3f} at {lo} nH, {k_hi:.3f} at {hi} nH")
        if k_lo > 1 >= k_hi:
            while hi / lo > 1.002:
                mid = math.sqrt(lo * hi)
                if _worst_k(spec, n1_netlist, port, mid, tmp) > 1:
                    lo = mid
                else:
                    hi = mid
            print(f"package edge on the N=1 schematic: {port} at {lo:.4f}-{hi:.4f} nH")
            return port, math.sqrt(lo * hi)
    pytest.fail("no edge of n1_pkg_kmin on the N=1 schematic in " + "; ".join(tried)
                + ": plant an element in a copy of the netlist to make one")


@pytest.mark.parametrize("factor,status", [(1.02, "NOT-YET-MET"), (0.98, "PASS")])
def test_the_package_row_just_past_and_just_inside_its_edge(spec, n1_netlist, tmp_path, replay, edge, factor,
                                                            status):
    """A copy of the spec whose sweep holds only 1.02 L* fails n1_pkg_kmin, one holding
    0.98 L* passes it: through the figures step (both measures, their agreement) and the
    spec check, schematic view, three corners."""
    port, l_star = edge
    s = _edge_spec(spec, port, factor * l_star)
    figs = run_figures(s, n1_netlist, tmp_path / "build")
    row = rows_of(s, figs)["n1_pkg_kmin"]
    assert row.complete and row.status == status, (port, l_star, row.value, row.worst)
    assert figs["pkg_kmin"][0]["conditions"]["sweep"] == s.package.as_dict()
    if status == "NOT-YET-MET":
        assert row.value <= 1.0 and (port in row.worst["worst_point"] or "pins" in row.worst["worst_point"])
