"""The sign-off report reads a verdict only for the files it judged: a verdict whose
inputs have changed since, or that is missing, reads NOT RUN, and a report step that
fails leaves no report behind. Built on a small build folder made here (a real GDS
of one box, verdict files as the steps write them)."""
from __future__ import annotations

import hashlib
import json
from pathlib import Path

import klayout.db as kdb
import pytest

from kobias import report

REPO = Path(__file__).resolve().parent.parent


def _rec(**paths: Path) -> dict:
    """The verdicts' input record, written here with hashlib (not the module's)."""
    return {k: {"path": str(p.resolve()), "sha256": hashlib.sha256(p.read_bytes()).hexdigest()}
            for k, p in paths.items()}


@pytest.fixture
def build(tmp_path) -> Path:
    d = tmp_path / "n1"
    (d / "drc").mkdir(parents=True)
    (d / "layout").mkdir()
    (d / "lvs").mkdir()
    (d / "pex").mkdir()
    ly = kdb.Layout()
    top = ly.create_cell("driver_n1")
    top.shapes(ly.layer(8, 0)).insert(kdb.Box(0, 0, 1000, 1000))
    ly.write(str(d / "driver_n1.gds"))
    (d / "driver_n1.cdl").write_text(".subckt driver_n1 a\n.ends\n")
    (d / "driver_n1.spice").write_text(".subckt driver_n1 a\n.ends\n")
    (d / "pex" / "driver_n1.pex.spice").write_text(".subckt driver_n1 a\nR1 a b 1\nC1 b 0 1f\n.ends\n")
    gds, cdl = d / "driver_n1.gds", d / "driver_n1.cdl"
    (d / "layout" / "layout.json").write_text(json.dumps({
        "ok": True, "problems": [], "centroid_dx_um": 0.0, "centroid_dy_um": 0.0, "centroid_tol_x_um": 0.01,
        "pitch_um": 44.41, "width_um": 1.0, "height_um": 1.0, "area_um2": 1.0, "aspect": 1.0,
        "inputs": _rec(gds=gds)}))
    (d / "drc" / "drc.json").write_text(json.dumps({"clean": True, "count": 0, "by_rule": {},
                                                    "inputs": _rec(gds=gds)}))
    (d / "lvs" / "lvs.json").write_text(json.dumps({"match": True, "problems": [], "inputs": _rec(gds=gds, cdl=cdl)}))
    (d / "pex" / "pex.json").write_text(json.dumps({
        "mode": "RC", "problems": [], "summary": "RC", "inputs": _rec(gds=gds, cdl=cdl),
        "outputs": _rec(spice=d / "pex" / "driver_n1.pex.spice")}))
    (d / "pex" / "driver_n1.red.spice").write_text("* reduced (kobias.signoff.pex_reduce)\n"
                                                  ".subckt driver_n1 a\nR1 a 0 1\nC1 a 0 1f\n.ends\n")
    delta = {"icq_pct": 0.001, "gain_db": 0.0001, "kmin": 0.0003, "mu_min": 0.0, "nf_db": 0.0001}
    tol = {"icq_pct": 0.5, "gain_db": 0.05, "kmin": 0.02, "mu_min": 0.02, "nf_db": 0.05}
    (d / "pex" / "reduce.json").write_text(json.dumps({
        "ok": True, "problems": [], "wtau_max": 1e-3, "f_max_hz": 5e9, "r_short_ohm": 0.05, "merged": 0,
        "nodes": [3, 2], "res": [1, 1], "caps": [1, 1],
        "corners": [{"corner": c, "temp_c": 27.0, "delta": delta, "tol": tol, "problems": []}
                    for c in ("typ", "wcs", "bcs")],
        "tran_point": {"cycles": 30, "points_per_cycle": 64, "repeats": 3, "schematic_s": 0.5, "reduced_s": 1.5, "ratio": 3.0},
        "inputs": _rec(full=d / "pex" / "driver_n1.pex.spice"),
        "outputs": _rec(reduced=d / "pex" / "driver_n1.red.spice")}))
    cond = {"units": 1, "corner": "typ", "temp_c": 27.0, "view": "schematic", "ichoke_ma": 1.0}
    figs = {"icq_ma": [{"value": 1.1, "unit": "mA", "conditions": cond}],
            "ibias_ma": [{"value": 0.3, "unit": "mA", "conditions": cond}],
            "pdc_mw": [{"value": 2.4, "unit": "mW", "conditions": cond}],
            "_inputs": _rec(schematic=d / "driver_n1.spice", extracted=d / "pex" / "driver_n1.red.spice")}
    (d / "figures.json").write_text(json.dumps(figs))
    return d


def _report(build: Path, capsys, *extra: str) -> tuple[int, str]:
    rc = report.main(["--units", "1", "--build", str(build), *extra])
    capsys.readouterr()
    text = (build / "report.md").read_text() if (build / "report.md").exists() else ""
    return rc, text


def _status(text: str, step: str) -> str:
    row = next(l for l in text.splitlines() if l.startswith(f"| {step}"))
    return row.split("|")[2].strip()


STEPS = ("Layout check", "DRC", "LVS", "Extraction", "Reduction", "Benches")


def _step_rows(text: str) -> list[str]:
    """The rows of the report's step table (between its header and the first blank line)."""
    lines = text.splitlines()
    start = lines.index("| step | result | detail |") + 2
    return lines[start:lines.index("", start)]


def test_verdicts_of_these_files_pass(build, capsys):
    rc, text = _report(build, capsys)
    assert rc == 0, text
    rows = _step_rows(text)
    # every step the report lists passes, whatever their number, and each named one is there
    assert rows and all(r.split("|")[2].strip() == "PASS" for r in rows), rows
    assert all(_status(text, s) == "PASS" for s in STEPS), text
    # the quiescent point: Icq with its output share, bias feed and DC power
    assert "| typ | 27 | schematic | 1.1000 | 1.0000 | 0.3000 | 2.4000 |" in text


def test_a_changed_gds_leaves_drc_lvs_and_extraction_not_run(build, capsys):
    ly = kdb.Layout()
    ly.read(str(build / "driver_n1.gds"))
    ly.top_cells()[0].shapes(ly.layer(8, 0)).insert(kdb.Box(2000, 0, 3000, 1000))
    ly.write(str(build / "driver_n1.gds"))
    rc, text = _report(build, capsys)
    assert rc == 1
    assert [_status(text, s) for s in STEPS] == ["NOT RUN", "NOT RUN", "NOT RUN", "NOT RUN", "PASS", "PASS"], text
    assert "driver_n1.gds changed" in text


def test_a_changed_schematic_leaves_lvs_and_extraction_not_run(build, capsys):
    (build / "driver_n1.cdl").write_text(".subckt driver_n1 a b\n.ends\n")
    rc, text = _report(build, capsys)
    assert rc == 1
    assert [_status(text, s) for s in STEPS] == ["PASS", "PASS", "NOT RUN", "NOT RUN", "PASS", "PASS"], text


@pytest.mark.parametrize("gone,step", [("layout/layout.json", "Layout check"), ("drc/drc.json", "DRC"),
                                       ("lvs/lvs.json", "LVS"),
                                       ("pex/pex.json", "Extraction"), ("pex/reduce.json", "Reduction"),
                                       ("figures.json", "Benches")])
def test_a_missing_verdict_is_not_run(build, capsys, gone, step):
    (build / gone).unlink()
    rc, text = _report(build, capsys)
    assert rc == 1 and _status(text, step) == "NOT RUN", text
    if step == "Benches":
        assert "NOT RUN" in text.split("## Figures against the specification")[1]


def test_a_verdict_without_its_inputs_is_not_run(build, capsys):
    """A verdict of the old format (no sha256 of its inputs) cannot be tied to the files."""
    d = json.loads((build / "drc" / "drc.json").read_text())
    del d["inputs"]
    (build / "drc" / "drc.json").write_text(json.dumps(d))
    rc, text = _report(build, capsys)
    assert rc == 1 and _status(text, "DRC") == "NOT RUN"


def test_figures_of_another_schematic_netlist_are_not_run(build, capsys):
    (build / "driver_n1.spice").write_text(".subckt driver_n1 a\nR9 a 0 1k\n.ends\n")
    rc, text = _report(build, capsys)
    assert rc == 1
    assert [_status(text, s) for s in STEPS] == ["PASS", "PASS", "PASS", "PASS", "PASS", "NOT RUN"], text
    assert "not this build's figures" in text


def test_figures_of_other_netlists_are_not_run(build, capsys):
    (build / "pex" / "driver_n1.pex.spice").write_text(".subckt driver_n1 a\nR1 a b 2\nC1 b 0 1f\n.ends\n")
    rc, text = _report(build, capsys)
    assert rc == 1
    # the extraction's own output changed too: its verdict and the reduction's both fall
    assert _status(text, "Extraction") == "NOT RUN" and _status(text, "Reduction") == "NOT RUN", text


def test_figures_of_another_reduced_netlist_are_not_run(build, capsys):
    """The benches ran a reduced netlist that is not the one on disk now: neither the
    reduction's verdict nor the figures stand for it."""
    red = build / "pex" / "driver_n1.red.spice"
    red.write_text(red.read_text().replace("R1 a 0 1", "R1 a 0 2"))
    rc, text = _report(build, capsys)
    assert rc == 1
    assert _status(text, "Reduction") == "NOT RUN" and _status(text, "Benches") == "NOT RUN", text
    assert _status(text, "Extraction") == "PASS", text


def test_the_reduction_table_and_the_tran_point(build, capsys):
    rc, text = _report(build, capsys)
    assert rc == 0, text
    sec = text.split("## Extracted network: reduced against full")[1].split("##")[0]
    assert "| limit | 0.5 | 0.05 | 0.02 | 0.02 | 0.05 | |" in sec, sec
    assert sum(1 for l in sec.splitlines() if l.endswith("| PASS |")) == 3, sec
    assert "schematic 0.50 s, reduced extracted 1.50 s, 3.00x" in sec, sec


@pytest.mark.parametrize("verdict,key,value", [("layout/layout.json", "ok", False),
                                               ("drc/drc.json", "count", 1), ("lvs/lvs.json", "match", False),
                                               ("pex/pex.json", "problems", ["rppd size differs"]),
                                               ("pex/reduce.json", "ok", False),
                                               ("pex/reduce.json", "problems", ["typ 27 C: kmin differs"])])
def test_a_failed_verdict_of_these_files_fails(build, capsys, verdict, key, value):
    d = json.loads((build / verdict).read_text())
    d[key] = value
    (build / verdict).write_text(json.dumps(d))
    rc, text = _report(build, capsys)
    assert rc == 1 and "FAIL" in text


def test_a_failed_report_step_leaves_no_report(build, capsys, tmp_path):
    rc, text = _report(build, capsys)
    assert rc == 0 and (build / "report.md").exists()
    bad = tmp_path / "bad.yaml"
    bad.write_text((REPO / "spec" / "driver.yaml").read_text().replace("schema: kobias-spec/1", "schema: x"))
    rc, text = _report(build, capsys, "--spec", str(bad))
    assert rc == 2 and not (build / "report.md").exists() and text == ""


@pytest.mark.parametrize("mode", ["C-only", None, "rc"])
def test_an_extraction_that_is_not_r_c_does_not_pass(build, capsys, mode):
    """A C-only verdict (no series R, so nothing about the wiring was checked; the pex
    step refuses one, this verdict is written by the test): the report must not read it
    as PASS; neither a verdict naming no mode, nor one spelled otherwise than "RC"."""
    d = json.loads((build / "pex" / "pex.json").read_text())
    if mode is None:
        del d["mode"]
    else:
        d["mode"] = mode
    assert d["problems"] == []
    (build / "pex" / "pex.json").write_text(json.dumps(d))
    rc, text = _report(build, capsys)
    assert rc == 1 and _status(text, "Extraction") == "FAIL", text
    assert "sign-off needs an R-C extraction" in text
    assert [_status(text, s) for s in ("Layout check", "DRC", "LVS", "Reduction", "Benches")] == ["PASS"] * 5, text


def test_small_signal_plot_and_the_noise_and_stability_tables(build, capsys):
    """With the Touchstone files of both views at three corners and NF over the band: a
    PNG of K, mu, |S21| and NF under 100 kB, linked from the report; the NF table holds
    each corner and view with its second measure and five largest contributions, the
    stability table K's and both mu's minima with where they are."""
    import numpy as np

    from kobias import benches as b
    from tests.test_gates import GRID, block_s

    figs = json.loads((build / "figures.json").read_text())
    top5 = [["xb.xrfb.nr1", 36.7], ["xb.xr4.nr1", 4.4], ["xb.xqt2.qnpn13g2", 3.3],
            ["xref.xqt1.qnpn13g2", 1.9], ["xref.xqt3.qnpn13g2", 1.8]]
    figs["nf_db"], figs["mu_min"] = [], []
    for k, corner in enumerate(("typ", "wcs", "bcs")):
        for view in ("schematic", "extracted"):
            b.write_touchstone(build / f"sp_{view}_{corner}_27C.s2p", GRID, block_s())
            f = np.linspace(100e6, 5e9, 99)
            (build / f"nf_{view}_{corner}_27C.csv").write_text(
                "# test\nf_hz,nf_db,nfmin_db\n" + "\n".join(f"{x:.6e},{4 + abs(x - 9e8) / 1e9:.4f},3.0" for x in f))
            cond = {"units": 1, "corner": corner, "temp_c": 27.0, "view": view}
            figs["nf_db"].append({"value": 4.0 + k / 10, "unit": "dB", "conditions": {
                **cond, "check": {"sp_noise_parameters_db": 4.001 + k / 10}, "nfmin_db": 3.0,
                "source_noise_pct": 37.2, "top_noise_pct": top5}})
            figs["mu_min"].append({"value": 1.08, "unit": "1", "conditions": {
                **cond, "f_min_hz": 1e8, "mu_load_min": 1.257, "mu_load_f_hz": 3.075e9, "mu_source_min": 1.08,
                "mu_source_f_hz": 1e8}})
    (build / "figures.json").write_text(json.dumps(figs))
    rc, text = _report(build, capsys)
    assert rc == 0, text
    png = build / "small_signal.png"
    assert "](small_signal.png)" in text
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and 10_000 < png.stat().st_size < 100_000
    nf = [l for l in text.splitlines() if l.startswith("| ") and "xb.xrfb.nr1 36.7" in l]
    assert len(nf) == 6, text
    assert "| wcs | extracted | 4.100 | 4.101 | 3.000 | 37.2 % | xb.xrfb.nr1 36.7, xb.xr4.nr1 4.4, " \
           "xb.xqt2.qnpn13g2 3.3, xref.xqt1.qnpn13g2 1.9, xref.xqt3.qnpn13g2 1.8 |" in text
    assert "290 K" in text.split("## Noise figure at 900 MHz")[1]
    assert "| bcs | schematic | - | 1.257 (3.075) | 1.080 (0.100) |" in text


def test_the_package_section_and_the_n1_stability_rows(build, capsys):
    """With the package figures of three corners and two views (as figures.py writes
    them) and their curves: the report tabulates the worst K and mu over the sweep per
    corner and view with the point, its leads and the frequency and the second measure,
    every point's minima, and links package.png; N=1's K, mu and package rows are rows
    of its spec check (no longer UNUSED figures)."""
    import numpy as np

    figs = json.loads((build / "figures.json").read_text())
    sweep = {"pins": ["rfin", "rfout", "vcc", "vcas", "vbias"], "pin_nh": [0.5, 3.0], "ground_nh": [0.2],
             "ground": "vss"}
    names = ["ideal", "vcas 3 nH", "pins 3 nH, vss 0.2 nH"]
    leads = {"rfin": 3.0, "rfout": 3.0, "vcc": 3.0, "vcas": 3.0, "vbias": 3.0, "vss": 0.2}
    for m in ("kmin", "mu_min", "pkg_kmin", "pkg_mu_min"):
        figs[m] = []
    f = np.linspace(1e8, 5e9, 197)
    for k, corner in enumerate(("typ", "wcs", "bcs")):
        for view in ("schematic", "extracted"):
            cond = {"units": 1, "corner": corner, "temp_c": 27.0, "view": view}
            figs["kmin"].append({"value": 8.0, "unit": "1", "conditions": {**cond, "f_min_hz": 5e9}})
            figs["mu_min"].append({"value": 1.02, "unit": "1", "conditions": {
                **cond, "mu_load_min": 1.1, "mu_load_f_hz": 1e8, "mu_source_min": 1.02, "mu_source_f_hz": 1e8}})
            worst = 0.62 + k / 100 if view == "extracted" else 7.1
            for measure, value in (("pkg_kmin", worst), ("pkg_mu_min", worst / 2 + 0.5)):
                figs[measure].append({"value": value, "unit": "1", "conditions": {
                    **cond, "f_min_hz": 4.875e9, "band_hz": [1e8, 5e9], "worst_point": names[2],
                    "worst_leads_nh": leads, "sweep_points_run": 3, "sweep": sweep,
                    "per_point": [[names[0], 9.5, 5e9], [names[1], 8.25, 5e9], [names[2], value, 4.875e9]],
                    "check": {"y_embedding": value + 1e-7, "worst_point": names[2], "f_min_hz": 4.875e9}}})
            (build / f"pkg_{view}_{corner}_27C.csv").write_text(
                "# test\nf_hz,k,mu\n" + "\n".join(f"{x:.6e},{worst + x / 1e9:.4f},1.0" for x in f))
    (build / "figures.json").write_text(json.dumps(figs))
    rc, text = _report(build, capsys)
    assert rc == 0, text
    sec = text.split("## Stability in a package: worst over the lead sweep and 0.1-5 GHz")[1].split("\n## ")[0]
    assert "| wcs | extracted | 3 | 0.6300 | pins 3 nH, vss 0.2 nH; 3/3/3/3/3/0.2 | 4.875 | 0.6300 | 0.8150 | " \
           "pins 3 nH, vss 0.2 nH | 4.875 | 0.8150 |" in sec, sec
    assert sum(1 for l in sec.splitlines() if l.startswith("| typ |") or l.startswith("| wcs |")
               or l.startswith("| bcs |")) == 6, sec
    assert "pins rfin, rfout, vcc, vcas, vbias at 0.5, 3 nH" in sec and "vss at 0.2 nH" in sec, sec
    assert "| vcas 3 nH | " + " | ".join(["8.250 (8.250)"] * 6) + " |" in sec, sec
    png = build / "package.png"
    assert f"]({png.name})" in sec and png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and png.stat().st_size < 100_000
    spec_part = text.split("## Figures against the specification")[1].split("\n## ")[0]
    for rid in ("n1_kmin", "n1_mu_min", "n1_pkg_kmin", "n1_pkg_mu_min"):
        assert sum(l.startswith(rid + " ") for l in spec_part.splitlines()) == 1, spec_part
    assert "UNUSED" not in spec_part, spec_part
    line = next(l for l in spec_part.splitlines() if l.startswith("n1_pkg_kmin "))
    assert "0.62" in line and "NOT-YET-MET" in line and "corner=typ" in line and "view=extracted" in line, line
