"""The N=8 driver end to end (issue 7): `make N=8` builds and signs off driver_n8 into
build/n8 (layout check, DRC, LVS, extraction, benches at typ, wcs and bcs on both
views), and the brief's planted faults at N=8 fail their gates.

The build goes to the repository's build/n8 so that CI's spec check prints the N=8
figures. The planted faults run here too (one worker runs this file, one make).
"""
from __future__ import annotations

import dataclasses
import json
import re
import subprocess
from pathlib import Path

import pytest

from kobias import benches as b
from kobias.figures import corner_of, gain_with_match
from kobias.layout import build_gds
from kobias.signoff.lvs import run_lvs
from kobias.signoff.pex import run_pex_report
from kobias.spec import check, load_figures, load_spec
from kobias.tiler import PINS, driver

REPO = Path(__file__).resolve().parent.parent
BUILD = REPO / "build" / "n8"
TOP = "driver_n8"
CORNERS = ("typ", "wcs", "bcs")


@pytest.fixture(scope="module")
def built() -> Path:
    p = subprocess.run(["make", "-C", str(REPO), "N=8"], capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "make.log").write_text(p.stdout + p.stderr)
    assert p.returncode == 0, f"make N=8 failed:\n{p.stdout[-4000:]}\n{p.stderr[-4000:]}"
    return BUILD


def _figs(built: Path) -> dict:
    return json.loads((built / "figures.json").read_text())


def _at(figs: dict, measure: str, corner: str, view: str | None = None) -> dict:
    ms = [m for m in figs[measure] if m["conditions"]["corner"] == corner
          and (view is None or m["conditions"].get("view") == view)]
    assert len(ms) == 1, (measure, corner, view, ms)
    return ms[0]


def test_signoff_steps_pass(built):
    lay = json.loads((built / "layout" / "layout.json").read_text())
    assert lay["ok"] and lay["n_units"] == 8 and abs(lay["centroid_dx_um"]) <= 0.01, lay
    assert json.loads((built / "drc" / "drc.json").read_text())["count"] == 0
    lvs = json.loads((built / "lvs" / "lvs.json").read_text())
    assert lvs["match"] and not lvs["problems"] and lvs["run_mode"] == "deep", lvs
    pex = json.loads((built / "pex" / "pex.json").read_text())
    assert not pex["problems"] and pex["mode"] == "RC", pex
    report = (built / "report.md").read_text()
    assert report.count("| PASS |") == 5 and "(layout.png)" in report, report[:2000]


def test_base_feed_is_balanced(built):
    """The extracted resistance from the bias cell's output to each of the 8 units'
    bases (pex.json, every other node floating) within 10 % of the units' mean, and
    the report lists it per unit."""
    bf = json.loads((built / "pex" / "pex.json").read_text())["base_feed"]
    rs = [u["r_ohm"] for u in bf["units"]]
    assert len(rs) == 8
    mean = sum(rs) / 8
    assert max(abs(r - mean) for r in rs) <= 0.10 * mean, rs
    assert 0 < mean < 60.0, mean  # low: a few via stacks and the tracks, not a resistor
    xs = [u["x_um"] for u in bf["units"]]
    assert xs == sorted(xs) and sum(x < 0 for x in xs) == 4  # four each side of the reference
    report = (built / "report.md").read_text()
    assert "## Base feed" in report and report.count("\n| 8 | ") == 1


# A parasitic resistor of the extraction: 'R<name> <a> <b> <ohm>' (the test's own reading).
PARASITIC_R = re.compile(r"^R\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)\s*$", re.M)


def test_base_feed_agrees_with_a_dc_simulation(built, tmp_path):
    """The reported base-feed resistance against ngspice: every parasitic resistor of
    the extraction in one deck, 1 mA from the bias cell's output node to a unit's base
    node, the voltage read by .op. Innermost and outermost unit within 0.1 %."""
    bf = json.loads((built / "pex" / "pex.json").read_text())["base_feed"]
    text = (built / "pex" / f"{TOP}.pex.spice").read_text()
    rs = PARASITIC_R.findall(text)
    assert len(rs) > 1000, len(rs)
    for u in (bf["units"][0], bf["units"][3]):
        deck = ["* two-point resistance of the extraction's parasitic R network"]
        deck += [f"R{k} {a} {b} {r}" for k, (a, b, r) in enumerate(rs)]
        deck += [f"I1 {bf['out_node']} {u['node']} 1m", f"VREF {bf['out_node']} 0 0", ".option rshunt=1e12",
                 ".control", "set num_threads=1", "op", f"echo kobias_v $&v({u['node']})", ".endc", ".end"]
        cir = tmp_path / f"r_{u['device']}.cir"
        cir.write_text("\n".join(deck).replace("#", "_h_") + "\n")  # '#' of Magic's names: not for ngspice
        p = subprocess.run(["ngspice", "-b", str(cir)], capture_output=True, text=True, cwd=tmp_path,
                           stdin=subprocess.DEVNULL, timeout=300)
        m = re.search(r"^kobias_v (\S+)", p.stdout, re.M)
        assert p.returncode == 0 and m, p.stdout[-2000:] + p.stderr[-2000:]
        r_sim = float(m.group(1)) / 1e-3
        assert abs(r_sim - u["r_ohm"]) <= 1e-3 * u["r_ohm"], (u, r_sim)


def test_n8_agreement_rows_measured_at_three_corners(built):
    """Extracted against schematic at typ, wcs and bcs: Icq within 5 % and gain within
    1 dB (spec rows n8_pex_*), each figure recomputed here from the two views'."""
    figs = _figs(built)
    rep = check(load_spec(), load_figures(built / "figures.json", 8), 8)
    res = {r.row.id: r for r in rep.results}
    for rid in ("n8_pex_icq_delta_pct", "n8_pex_gain_delta_db"):
        assert res[rid].status == "PASS", "\n".join(rep.lines())
    for c in CORNERS:
        s, e = _at(figs, "icq_ma", c, "schematic")["value"], _at(figs, "icq_ma", c, "extracted")["value"]
        assert _at(figs, "pex_icq_delta_pct", c)["value"] == pytest.approx(100 * abs(e - s) / s, abs=1e-9)
        assert 100 * abs(e - s) / s <= 5.0
        gs, ge = _at(figs, "gain_db", c, "schematic")["value"], _at(figs, "gain_db", c, "extracted")["value"]
        assert _at(figs, "pex_gain_delta_db", c)["value"] == pytest.approx(abs(ge - gs), abs=1e-9)
        assert abs(ge - gs) <= 1.0


def test_gain_with_a_given_match_is_the_figure_with_its_own(built, tmp_path):
    """gain_with_match on the intact extracted netlist with its own match gives the
    reported gain back (typ): the fault bench below measures what the figure does."""
    m = _at(_figs(built), "gain_db", "typ", "extracted")
    g = gain_with_match(tmp_path / "gm", built / "pex" / f"{TOP}.pex.spice", TOP,
                        corner_of(load_spec(), "typ", 27.0), m["conditions"]["match"])
    assert abs(g - m["value"]) <= 0.02, (g, m["value"])


def test_ten_units_against_the_eight_unit_schematic_fails_lvs(built, tmp_path):
    wrong = dataclasses.replace(driver(10), name=TOP)
    gds = tmp_path / f"{TOP}.gds"
    build_gds(wrong, str(gds))
    res = run_lvs(str(gds), str(built / f"{TOP}.cdl"), str(tmp_path / "lvs"))
    assert not res.match and res.problems


def test_base_feed_cut_to_one_unit_fails_lvs_and_the_agreement_rows(built, tmp_path):
    """The first unit's base feed cut: LVS fails; the layout's extraction, benched with
    the match designed for the intact extracted block at each corner, fails both
    N=8 agreement rows (Icq 5 %, gain 1 dB) at typ, wcs and bcs."""
    gds = tmp_path / f"{TOP}.gds"
    build_gds(driver(8), str(gds), "open")
    res = run_lvs(str(gds), str(built / f"{TOP}.cdl"), str(tmp_path / "lvs"))
    assert not res.match and res.problems
    pex = run_pex_report(str(gds), str(tmp_path / "pex"), TOP, list(PINS))
    spec = load_spec()
    figs = _figs(built)
    faulty: dict[str, list] = {"pex_icq_delta_pct": [], "pex_gain_delta_db": []}
    for c in CORNERS:
        corner = corner_of(spec, c, 27.0)
        icq = b.dc_supplies(tmp_path / c / "dc_op", pex.spice, TOP, corner)["icq_a"] * 1e3
        ext = _at(figs, "gain_db", c, "extracted")
        gain = gain_with_match(tmp_path / c / "sp", pex.spice, TOP, corner, ext["conditions"]["match"])
        icq_s = _at(figs, "icq_ma", c, "schematic")["value"]
        gain_s = _at(figs, "gain_db", c, "schematic")["value"]
        cond = {"units": 8, "corner": c, "temp_c": 27.0, "vcc_v": 1.5, "f_hz": 9e8}
        faulty["pex_icq_delta_pct"].append({"value": 100 * abs(icq - icq_s) / icq_s, "unit": "%",
                                            "conditions": cond})
        faulty["pex_gain_delta_db"].append({"value": abs(gain - gain_s), "unit": "dB", "conditions": cond})
        # one unit of eight off: about 1/8 of the units' current and 20 log(7/8) of gain
        assert 8.0 <= 100 * (icq_s - icq) / icq_s <= 16.0, (c, icq, icq_s)
        assert gain < ext["value"] - 0.8, (c, gain, ext["value"])
    rep = check(spec, {**figs, **faulty}, 8)
    res = {r.row.id: r for r in rep.results}
    for rid in ("n8_pex_icq_delta_pct", "n8_pex_gain_delta_db"):
        assert res[rid].status != "PASS", "\n".join(rep.lines())
