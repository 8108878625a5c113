"""The brief's planted fault "a cut base feed to one unit fails LVS and gain" at N=8,
through the flow's own steps: the N=8 GDS built by make's layout step, a copy of it with
the first unit's base feed cut (tests/faults/gds_open.py: the Via2 cuts joining that
unit's base riser to the unit at its leaf's edge removed), fails LVS against the 8-unit
schematic, and that copy's extraction, reduced and held against its full network by the
flow's reduction step, benched by the flow's figures function but on a plan of this
test's own for the two rows the fault must fail (fault_spec: the spec's rows cut to
those two, so both views, typ, wcs and bcs, the extracted block on the board designed
for the schematic; no NF bench and no second measure of the cut block's own-match gain,
which neither row asks), fails both N=8 agreement rows (n8_pex_gain_delta_db and
n8_pex_icq_delta_pct) at every corner on its own.

A file of its own so that `make test` runs it beside test_flow_n8.py (one worker each):
it builds only the views it needs (make's schematic and layout steps, into tmp).
"""
from __future__ import annotations

import dataclasses
import json
import shutil
import subprocess
from pathlib import Path

import pytest

from kobias import figures as fg
from kobias import reduction as rd
from kobias.signoff.lvs import run_lvs
from kobias.signoff.pex import run_pex_report
from kobias.spec import Spec, check, load_figures, load_spec
from kobias.tiler import PINS
from tests.faults import gds_open

REPO = Path(__file__).resolve().parent.parent
TOP = "driver_n8"
CORNERS = ("typ", "wcs", "bcs")
# the rows the cut base feed must fail, and the only rows its figures run is planned for
FAULT_ROWS = ("n8_pex_icq_delta_pct", "n8_pex_gain_delta_db")


def fault_spec(spec: Spec) -> Spec:
    """The spec with its rows cut to FAULT_ROWS (corners as the spec's): the plan of the
    fault's figures run is then fg.plan_from_spec's for those two rows alone."""
    rows = tuple(r for r in spec.rows if r.id in FAULT_ROWS)
    assert sorted(r.id for r in rows) == sorted(FAULT_ROWS), [r.id for r in rows]
    return dataclasses.replace(spec, rows=rows)


@pytest.fixture(scope="module")
def build(tmp_path_factory) -> Path:
    """driver_n8.spice, driver_n8.cdl and driver_n8.gds by make's own schematic and
    layout steps."""
    build = tmp_path_factory.mktemp("n8")
    p = subprocess.run(["make", "-C", str(REPO), "N=8", f"BUILD={build}", f"{build}/{TOP}.cdl",
                        f"{build}/{TOP}.spice", f"{build}/{TOP}.gds"], capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    assert p.returncode == 0, f"make N=8 schematic and layout failed:\n{p.stdout[-3000:]}\n{p.stderr[-3000:]}"
    return build


def _at(figs: dict, measure: str, corner: str, view: str | None = None) -> dict:
    ms = [m for m in figs[measure] if m["conditions"]["corner"] == corner
          and (view is None or m["conditions"].get("view") == view)]
    assert len(ms) == 1, (measure, corner, view, ms)
    return ms[0]


def test_base_feed_cut_to_one_unit_fails_lvs_and_the_agreement_rows(build, tmp_path):
    """The first unit's base feed cut in a copy of the built GDS: LVS fails; the flow's
    own figures function on that layout's extraction against the intact schematic fails
    both N=8 agreement rows (Icq 5 %, gain 1 dB), each corner past its limit on its own."""
    gds = gds_open.damage(build / f"{TOP}.gds", tmp_path / f"{TOP}.gds")
    res = run_lvs(str(gds), str(build / f"{TOP}.cdl"), str(tmp_path / "lvs"))
    assert not res.match and res.problems
    pex = run_pex_report(str(gds), str(tmp_path / "pex"), TOP, list(PINS))
    faulty = tmp_path / "build"
    (faulty / "pex").mkdir(parents=True)
    shutil.copy(pex.spice, faulty / "pex" / f"{TOP}.pex.spice")
    shutil.copy(build / f"{TOP}.spice", faulty / f"{TOP}.spice")
    # as make runs it: the reduced network, held against the faulty layout's full one
    assert rd.main(["--units", "8", "--build", str(faulty)]) == 0
    red = faulty / "pex" / f"{TOP}.red.spice"
    spec = fault_spec(load_spec(REPO / "spec" / "driver.yaml"))
    plan = fg.plan_from_spec(spec, 8)
    assert plan == fg.Plan(corners=("typ", "bcs", "wcs"), temps=(27.0,), views=("schematic", "extracted"),
                           noise=frozenset(), gain_views=frozenset({"schematic"})), plan
    assert fg.layout_rows(spec, 8) == ()
    figs = fg.figures(8, faulty, {"schematic": faulty / f"{TOP}.spice", "extracted": red}, spec, gds)
    (faulty / "figures.json").write_text(json.dumps(figs, indent=1, sort_keys=True) + "\n")
    for c in CORNERS:
        icq_s = _at(figs, "icq_ma", c, "schematic")["value"]
        icq = _at(figs, "icq_ma", c, "extracted")["value"]
        # one unit of eight off: about 1/8 of the units' current
        assert 8.0 <= 100 * (icq_s - icq) / icq_s <= 16.0, (c, icq, icq_s)
        dg, di = _at(figs, "pex_gain_delta_db", c), _at(figs, "pex_icq_delta_pct", c)
        assert dg["conditions"]["match_from"] == "schematic"
        assert dg["value"] > 1.0 and di["value"] > 5.0, (c, dg, di)
        own = abs(dg["conditions"]["gain_extracted_own_match_db"] - dg["conditions"]["gain_schematic_db"])
        print(f"cut base, {c}: gain delta {dg['value']:.3f} dB (own match {own:.3f} dB), Icq delta {di['value']:.2f} %")
    rep = check(load_spec(), load_figures(faulty / "figures.json", 8), 8)
    res = {r.row.id: r for r in rep.results}
    for rid in FAULT_ROWS:
        assert res[rid].status != "PASS", "\n".join(rep.lines())
