"""The N=1 spine end to end: `make N=1` (the README's main command) builds and signs
off driver_n1 into build/n1, and every gate's verdict is read back here.

The build goes to the repository's build/n1 so that CI's spec check prints the
figures measured here.
"""
from __future__ import annotations

import hashlib
import json
import re
import subprocess
from pathlib import Path

import pytest

from kobias.spec import check, load_figures, load_spec
from tests import lvs_damage
from tests.report_steps import assert_every_step_passed

REPO = Path(__file__).resolve().parent.parent
BUILD = REPO / "build" / "n1"


@pytest.fixture(scope="module")
def built() -> Path:
    p = subprocess.run(["make", "-C", str(REPO), "N=1"], capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    (BUILD / "make.log").parent.mkdir(parents=True, exist_ok=True)
    (BUILD / "make.log").write_text(p.stdout + p.stderr)
    assert p.returncode == 0, f"make N=1 failed:\n{p.stdout[-4000:]}\n{p.stderr[-4000:]}"
    return BUILD


def test_views_and_run_folders_are_left(built):
    for rel in ("driver_n1.gds", "driver_n1.cdl", "driver_n1.spice", "pex/driver_n1.pex.spice",
                "pex/driver_n1.red.spice", "pex/reduce.json", "figures.json", "report.md",
                "sp_schematic_typ_27C.s2p", "sp_extracted_typ_27C.s2p"):
        assert (built / rel).is_file(), rel
    assert list((built / "drc").glob("*_full.lyrdb")), "DRC run folder has no report database"
    assert list((built / "lvs").glob("*.lvsdb")), "LVS run folder has no database"
    assert list((built / "xschem").glob("*.sch")), "no xschem schematics"


def test_report_passes_every_step_that_ran(built):
    """report.md has one row per step that left a verdict (the steps make ran), no
    other row, and each says PASS."""
    assert_every_step_passed(built)


def test_drc_zero(built):
    drc = json.loads((built / "drc" / "drc.json").read_text())
    assert drc["count"] == 0 and drc["clean"], drc


def test_lvs_match_with_sizes(built):
    lvs = json.loads((built / "lvs" / "lvs.json").read_text())
    assert lvs["match"] and not lvs["problems"], lvs
    assert lvs["run_mode"] == "deep"  # each own cell compared as a circuit, none black-boxed


def test_extraction_checked(built):
    pex = json.loads((built / "pex" / "pex.json").read_text())
    assert not pex["problems"], pex
    assert pex["mode"] == "RC", pex  # series R in the netlist, not the C-only fallback
    assert pex["checked_against"].endswith("driver_n1.cdl")
    text = (built / "pex" / "driver_n1.pex.spice").read_text()
    assert re.search(r"^\.subckt driver_n1 rfin rfout vcc vcas vbias vss\s*$", text, re.M)


def test_the_reduced_network_agrees_with_the_full_one(built):
    """pex/reduce.json: the reduced netlist (the one the extracted view ran) against the
    full extraction at every corner the spec's N=1 extracted rows name, each term within
    its limit (Icq 0.5 %, gain 0.05 dB, Kmin 0.02, mu 0.02, NF 0.05 dB); every device line
    of the full netlist is in the reduced one, and every pin; far fewer nodes."""
    doc = json.loads((built / "pex" / "reduce.json").read_text())
    assert doc["ok"] and not doc["problems"], doc["problems"]
    spec = load_spec()
    want = {(c, t) for r in spec.rows_for(1) if "extracted" in r.axes().get("view", ())
            for c in r.axes().get("corner", ("typ",)) for t in r.axes().get("temp_c", (27.0,))}
    assert {(x["corner"], x["temp_c"]) for x in doc["corners"]} == want == {("typ", 27.0), ("wcs", 27.0),
                                                                         ("bcs", 27.0)}
    for x in doc["corners"]:
        f, r = x["full"], x["reduced"]
        assert 100 * abs(r["icq_a"] - f["icq_a"]) / f["icq_a"] <= 0.5, x
        assert abs(r["gain_db"] - f["gain_db"]) <= 0.05 and abs(r["nf_db"] - f["nf_db"]) <= 0.05, x
        assert abs(r["kmin"] - f["kmin"]) <= 0.02 and abs(r["mu_min"] - f["mu_min"]) <= 0.02, x
    full = (built / "pex" / "driver_n1.pex.spice").read_text()
    red = (built / "pex" / "driver_n1.red.spice").read_text()
    assert doc["outputs"]["reduced"]["sha256"] == hashlib.sha256(red.encode()).hexdigest()
    dev = lambda t: sorted(ln.split()[0] for ln in t.splitlines() if ln.startswith("X"))  # noqa: E731
    # 60, decap_cell's RG and CD (issue 24), the stab_cell's RHP and CHP (issue 25)
    assert dev(red) == dev(full) and len(dev(full)) == 64
    assert re.search(r"^\.subckt driver_n1 rfin rfout vcc vcas vbias vss\s*$", red, re.M)
    assert doc["nodes"][1] * 20 < doc["nodes"][0], doc["nodes"]


# N=1 rows that stand in NOT-YET-MET today, each measured at every combination.
# n1_pex_gain_delta_db came inside in issue 16 (1.007 dB at bcs before; 0.55 dB at wcs
# with R_FB feeding the base line and rfin's wiring cut from 92 to 32 fF). A row that
# goes out must enter this set in the same commit, with its figure in docs/.
# Issue 24 left the package rows of the extracted view out (K 0.63, mu 0.92 at wcs, every
# pin at 3 nH with 0.3 nH on vss: docs/package_study.md); issue 25's high-pass damper in
# the stab_cell (RHP + CHP from rfout to vcc) brought them in (K 1.71, mu 1.014: the
# latter the ideal block's own at 0.1 GHz; docs/op1db_study.md).
N1_NOT_YET_MET: set[str] = set()


def test_spine_rows_met(built):
    """Every N=1 row (Icq, gain, extracted-vs-schematic agreement) measured at every
    corner and view the spec names, and inside its limit -- but the rows of
    N1_NOT_YET_MET, which must be measured whole and stand in the NOT-YET-MET list."""
    spec = load_spec()
    rep = check(spec, load_figures(built / "figures.json", 1), 1)
    rows = [r for r in rep.results if r.row.gates]
    assert rows, "the spec has no gating row for N=1"
    assert N1_NOT_YET_MET <= {r.row.id for r in rows}
    for r in rows:
        assert r.complete, "\n".join(rep.lines())
        want = "NOT-YET-MET" if r.row.id in N1_NOT_YET_MET else "PASS"
        assert r.status == want, "\n".join(rep.lines())
    assert sorted(rep.not_yet_met) == sorted(f"{i} (N=1)" for i in N1_NOT_YET_MET)


def _frames(build: Path) -> set[tuple]:
    """(hbt, mos, res, cap, temp, view) of every bench run folder, read from the deck
    ngspice actually ran."""
    out = set()
    for frame in build.glob("benches/**/models.inc"):  # benches/<corner>/<view>/<bench>/...
        t = frame.read_text()
        libs = dict(re.findall(r"^\.lib corner(\w+)\.lib (\w+)$", t, re.M))
        temp = float(re.search(r"^\.temp (\S+)$", t, re.M).group(1))
        view = frame.relative_to(build / "benches").parts[1]
        out.add((libs["HBT"], libs["MOShv"], libs["RES"], libs["CAP"], temp, view))
    return out


def test_benches_ran_what_the_spec_names(built):
    """The spec's corners (library sections), temperatures and extraction views for
    N=1, compared with the decks the benches ran: neither more nor fewer."""
    spec = load_spec()
    want = set()
    for row in spec.rows_for(1):
        if not row.gates:
            continue
        ax = row.axes()
        views = ax.get("view", ("schematic", "extracted"))  # agreement rows need both
        for c in ax["corner"]:
            lib = spec.corners[c]
            for t in ax["temp_c"]:
                for v in views:
                    want.add((lib["hbt"], lib["mos"], lib["res"], lib["cap"], float(t), v))
    ran = _frames(built)
    assert ran == want, f"ran but not in spec: {ran - want}; in spec but not run: {want - ran}"


def test_every_figure_has_its_independent_check(built):
    """Each figure in figures.json beside its second measure, held here to the brief's
    agreement numbers (literal): Icq, bias feed, DC power 1 %; gain 0.1 dB; K's minimum
    0.01 with |dS| <= 1e-3."""
    figs = json.loads((built / "figures.json").read_text())
    for measure in ("icq_ma", "ibias_ma", "pdc_mw"):
        assert figs[measure], measure
        for m in figs[measure]:
            second = m["conditions"]["check"]["tran_from_zero"]
            assert abs(second - m["value"]) <= 0.01 * m["value"], (measure, m)
    for m in figs["gain_db"]:
        assert abs(m["conditions"]["check"]["tran_lc_match"] - m["value"]) <= 0.1, m
    for m in figs["kmin"]:
        c = m["conditions"]["check"]
        assert c["max_ds"] <= 1e-3 and abs(c["ac_two_drives"] - m["value"]) <= 0.01, m
    # the extracted block on the schematic's board: .sp with the schematic's match
    # against the .tran through the schematic's L-C networks, 0.1 dB
    assert len(figs["pex_gain_delta_db"]) == 3
    for m in figs["pex_gain_delta_db"]:
        c = m["conditions"]
        assert abs(c["check"]["extracted_tran_schematic_networks_db"] - c["gain_extracted_db"]) <= 0.1, m


def test_icq_is_the_whole_collector_supply(built):
    """Icq counts the bias follower's collector too: more than the choke path alone,
    and the DC power at least VCC * Icq plus VBIAS * Ibias."""
    figs = json.loads((built / "figures.json").read_text())
    ib = {(m["conditions"]["corner"], m["conditions"]["view"]): m["value"] for m in figs["ibias_ma"]}
    pdc = {(m["conditions"]["corner"], m["conditions"]["view"]): m["value"] for m in figs["pdc_mw"]}
    for m in figs["icq_ma"]:
        key = (m["conditions"]["corner"], m["conditions"]["view"])
        assert m["value"] > 1.02 * m["conditions"]["ichoke_ma"], m
        assert pdc[key] == pytest.approx(1.5 * m["value"] + 2.5 * ib[key], rel=1e-3)


# A parasitic element of an extraction: R or C with a plain value (the test's own reading).
PARASITIC = re.compile(r"^[RC]\S*\s+\S+\s+\S+\s+[-+0-9.eE]+\s*$", re.M)


def test_each_view_ran_its_own_netlist(built):
    """Every bench run folder names the netlist it simulated (path and sha256): the
    extracted view ran the reduced extraction netlist, which holds parasitic R and C, and
    the schematic view ran the schematic netlist, which holds none; figures.json names
    the same files."""
    want = {"schematic": built / "driver_n1.spice", "extracted": built / "pex" / "driver_n1.red.spice"}
    sha = {v: hashlib.sha256(p.read_bytes()).hexdigest() for v, p in want.items()}
    count = {v: len(PARASITIC.findall(p.read_text())) for v, p in want.items()}
    assert count["extracted"] > 100 and count["schematic"] == 0, count  # N=1 reduced: 189 R, 88 C
    text = want["extracted"].read_text()
    assert re.search(r"^R", text, re.M) and re.search(r"^C", text, re.M)
    runs = list(built.glob("benches/*/*/**/provenance.json"))
    assert len(runs) >= 6 * 8, len(runs)  # 3 corners x 2 views x 8 decks
    for prov in runs:
        view = prov.relative_to(built / "benches").parts[1]
        rec = json.loads(prov.read_text())["netlist"]
        assert Path(rec["path"]) == want[view].resolve(), (prov, rec)
        assert rec["sha256"] == sha[view], prov
    figs = json.loads((built / "figures.json").read_text())
    assert {v: r["sha256"] for v, r in figs["_inputs"].items()} == sha


def _k(s11, s21, s12, s22):
    """Rollett K, written out here apart from the module's."""
    d = abs(s11 * s22 - s12 * s21)
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + d ** 2) / (2 * abs(s12) * abs(s21))


def test_kmin_is_the_band_minimum_of_the_touchstone(built):
    """The reported K is the lowest over 0.1-5 GHz of the written S-parameters (not
    the highest, not at one frequency)."""
    figs = json.loads((built / "figures.json").read_text())
    for m in figs["kmin"]:
        c = m["conditions"]
        lines = (built / f"sp_{c['view']}_{c['corner']}_27C.s2p").read_text().splitlines()
        rows = [[float(x) for x in l.split()] for l in lines if l and l[0] not in "!#"]
        ks = [_k(complex(r[1], r[2]), complex(r[3], r[4]), complex(r[5], r[6]), complex(r[7], r[8]))
              for r in rows if 1e8 - 1 <= r[0] <= 5e9 + 1]
        assert abs(min(ks) - m["value"]) <= 1e-6 * max(1.0, abs(m["value"])), m
        assert max(ks) - min(ks) > 0.01  # K varies over the band: min and max differ


def test_touchstone_file_reads_back(built):
    lines = (built / "sp_schematic_typ_27C.s2p").read_text().splitlines()
    opt = [l for l in lines if l.startswith("#")]
    assert opt == ["# Hz S RI R 50"]
    data = [l.split() for l in lines if l and l[0] not in "!#"]
    assert len(data) > 30 and all(len(r) == 9 for r in data)
    f = [float(r[0]) for r in data]
    assert f[0] == pytest.approx(100e6) and f[-1] == pytest.approx(5e9)  # the K row's band
    assert min(abs(x - 900e6) for x in f) < 1.0  # f0 on the grid, not interpolated


def test_extra_unit_in_layout_fails_lvs(built, tmp_path):
    """The compiler emitting two units more than asked (tests/faults/src_ten_units.patch
    on a copy of the source: 3 units in driver_n1) against the 1-unit schematic: LVS
    must fail."""
    from kobias.signoff.lvs import run_lvs
    from tests.faults import HERE, run_module, source_copy

    copy = source_copy(tmp_path / "src", HERE / "src_ten_units.patch")
    gds = tmp_path / "driver_n1.gds"
    p = run_module(copy, "kobias.layout", "--units", "1", "--out", str(gds))
    assert p.returncode == 0, p.stderr
    res = run_lvs(str(gds), str(built / "driver_n1.cdl"), str(tmp_path / "lvs"))
    assert not res.match
    assert any("unit_cell" in p or "subcircuit" in p or "net" in p for p in res.problems), res.problems


# ------------------------------------------------ damage that LVS alone must fail (tests/lvs_damage.py)
def test_lvs_alone_fails_each_size_just_past_the_setups_tolerance(built, tmp_path):
    """One device's W or L in a copy of the CDL 1.1 tolerances off (npn13G2 le, rppd l,
    cap_cmim l, sg13_hv_nmos l), each alone: LVS fails on that device; all four 0.9
    tolerances off together: LVS matches. The GDS is the build's, DRC-clean."""
    res = lvs_damage.size_edits(built, "driver_n1", tmp_path)
    lvs_damage.check_size_edits(res)


def test_lvs_alone_fails_two_ports_swapped_in_the_subckt_line(built, tmp_path):
    """vcas/vbias and rfin/rfout swapped in the CDL's top .subckt line: the deck pairs
    the pins by name and matches; the verdict fails on the block's interface alone."""
    lvs_damage.check_port_swaps(lvs_damage.port_swaps(built, "driver_n1", tmp_path), "driver_n1")

# ---- the package rows just past and just inside their edge, extracted view (issue 24) ----
EDGE_CORNERS = ("typ", "wcs", "bcs")
# row -> the package_measure figure it reads (kobias.package.point_stability's key)
EDGE_ROWS = {"n1_pkg_kmin": "kmin", "n1_pkg_mu_min": "mu_min"}


def _edge_rows(spec, row_id: str, ground_nh: float):
    """The spec cut to one package row on the extracted view alone, with a sweep that
    holds the committed pins' smallest value and `ground_nh` on the ground."""
    import dataclasses

    row = spec.row(row_id)
    row = dataclasses.replace(row, conditions={**row.conditions, "extraction": ["extracted"]})
    sweep = dataclasses.replace(spec.package, pin_nh=(min(spec.package.pin_nh),), ground_nh=(ground_nh,))
    return dataclasses.replace(spec, rows=(row,), package=sweep)


def _edge_worst(s, key: str, red: Path, tmp: Path) -> float:
    """The worst K (key kmin) or mu (mu_min) over the edge copy's sweep and the band,
    lowest of the three corners (the package deck alone: kobias.package's first measure)."""
    from kobias import figures as fg
    from kobias import package as pk

    pts = pk.sweep_points(s.package)
    worst = float("inf")
    for c in EDGE_CORNERS:
        _, sw = pk.sweep_sparams(tmp / f"{key}_{c}_{s.package.ground_nh[0]:.6f}", red, "driver_n1",
                                 fg.corner_of(s, c, 27.0), pts)
        worst = min(worst, min(x[key] for x in pk.point_stability(sw)))
    return worst


@pytest.fixture(scope="module")
def extracted_edges(built, tmp_path_factory) -> dict[str, float]:
    """Row -> L* (nH) on the ground lead at which the row's figure crosses 1 on the reduced
    extracted N=1 netlist, by bisection to 0.2 % (issue 24's design at wcs: K 2.2 at 0.1 nH,
    0.63 at 0.3 nH; mu 1.012 at 0.1 nH, 0.96 at 0.3 nH; since issue 25's high-pass damper
    both rows hold the spec's whole sweep, so the edges lie past its 0.3 nH)."""
    spec, red = load_spec(), built / "pex" / "driver_n1.red.spice"
    tmp = tmp_path_factory.mktemp("edge_extracted")
    edges = {}
    for row_id, key in EDGE_ROWS.items():
        lo, hi = 0.05, 0.6
        f_lo, f_hi = (_edge_worst(_edge_rows(spec, row_id, v), key, red, tmp) for v in (lo, hi))
        assert f_lo > 1 >= f_hi, f"{row_id}: no edge on the ground lead in {lo}-{hi} nH: {f_lo:.4f}, {f_hi:.4f}"
        while hi / lo > 1.002:
            mid = (lo * hi) ** 0.5
            if _edge_worst(_edge_rows(spec, row_id, mid), key, red, tmp) > 1:
                lo = mid
            else:
                hi = mid
        edges[row_id] = (lo * hi) ** 0.5
    return edges


@pytest.mark.parametrize("row_id", list(EDGE_ROWS))
@pytest.mark.parametrize("factor,status", [(1.02, "NOT-YET-MET"), (0.98, "PASS")])
def test_the_extracted_package_row_just_past_and_just_inside_its_edge(built, extracted_edges, tmp_path, row_id,
                                                                      factor, status):
    """A copy of the spec whose sweep holds 1.02 L* on the ground fails the package row on
    the extracted view, one holding 0.98 L* passes it (K's row and mu's, each at its own
    edge): each corner's package bench through kobias.figures.package_measure (both
    measures and their agreement, the ideal point held to the .sp bench's S) and the spec
    check."""
    from kobias import benches as b
    from kobias import figures as fg

    spec, red = load_spec(), built / "pex" / "driver_n1.red.spice"
    s = _edge_rows(spec, row_id, factor * extracted_edges[row_id])
    figs: dict = {}

    def put(measure, value, unit, **cond):
        figs.setdefault(measure, []).append({"value": float(value), "unit": unit,
                                             "conditions": {"units": 1, **cond}})

    for c in EDGE_CORNERS:
        corner = fg.corner_of(s, c, 27.0)
        f, sw = b.sparams(tmp_path / c / "sp", red, "driver_n1", corner)
        pkg = fg.package_measure("extracted", red, "driver_n1", tmp_path / c, tmp_path, corner, s.package, f, sw)
        fg.put_package(put, pkg, {"corner": c, "temp_c": 27.0, "view": "extracted"})
    (r,) = check(s, figs, 1).results
    assert r.row.id == row_id and r.complete and r.status == status, (extracted_edges, r.value, r.worst)
    assert figs[s.row(row_id).measure][0]["conditions"]["sweep"] == s.package.as_dict()
