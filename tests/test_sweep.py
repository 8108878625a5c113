"""kobias.sweep without the kit flows: each make step is replaced by a stand-in that
writes what the real step leaves (a GDS drawn here, drc.json / lvs.json written here),
so the table, the verdicts and the exit status are checked in a second or two."""
from __future__ import annotations

import json
from pathlib import Path

import klayout.db as kdb
import pytest

from kobias import provenance
from kobias import sweep as sw


def draw_gds(path: Path, w_um: float, h_um: float, top: str) -> None:
    """One top cell holding one Metal1 box of w x h um at an offset origin."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell(top)
    cell.shapes(ly.layer(8, 0)).insert(kdb.DBox(3.0, -7.0, 3.0 + w_um, -7.0 + h_um))
    ly.write(str(path))


def fake_steps(sizes: dict[int, tuple[float, float]], drc: dict[int, dict] | None = None,
               lvs: dict[int, list[str]] | None = None, fail: dict[tuple[int, str], int] | None = None,
               layout: dict[int, list[str]] | None = None, pex: dict[int, dict] | None = None):
    """A run_step stand-in: per N the GDS size, the DRC violations per rule ({} clean),
    the LVS problems ([] match), the extraction's pex.json fields (default: 10 s,
    150 MB, no problem), and (N, target) -> exit status of a step that breaks before
    it writes anything."""
    drc, lvs, fail, layout, pex = drc or {}, lvs or {}, fail or {}, layout or {}, pex or {}
    calls: list[tuple[int, str]] = []

    def run_step(n, target, build, log, env, keep=()):
        calls.append((n, target))
        assert list(keep) == ([] if target == "schematic" else [build / ".units"])
        log.write_text(f"fake {target}\n")
        top = f"driver_n{n}"
        gds, cdl = build / f"{top}.gds", build / f"{top}.cdl"
        if (n, target) in fail:
            log.write_text(f"fake {target}\n{target} broke for N={n}\nmake: *** [x] Error 2\n")
            return fail[(n, target)]
        if target == "schematic":
            cdl.write_text(f".SUBCKT {top} a b\n.ENDS\n")
        elif target == "gds":
            draw_gds(gds, *sizes[n], top)
        elif target == "layout-check":
            probs = layout.get(n, [])
            (build / "layout").mkdir(exist_ok=True)
            (build / "layout" / "layout.json").write_text(json.dumps(
                {"ok": not probs, "problems": probs, "centroid_dx_um": 0.0,
                 "inputs": provenance.record(gds=gds)}))
            return 0 if not probs else 1
        elif target == "drc":
            rules = drc.get(n, {})
            (build / "drc").mkdir(exist_ok=True)
            (build / "drc" / "drc.json").write_text(json.dumps(
                {"clean": not rules, "count": sum(rules.values()), "by_rule": rules,
                 "inputs": provenance.record(gds=gds)}))
            return 0 if not rules else 1
        elif target == "lvs":
            probs = lvs.get(n, [])
            (build / "lvs").mkdir(exist_ok=True)
            (build / "lvs" / "lvs.json").write_text(json.dumps(
                {"match": not probs, "problems": probs, "inputs": provenance.record(gds=gds, cdl=cdl)}))
            return 0 if not probs else 1
        elif target == "pex":
            v = {"seconds": 10.0, "peak_mb": 150.0, "problems": [], **pex.get(n, {})}
            (build / "pex").mkdir(exist_ok=True)
            (build / "pex" / "pex.json").write_text(json.dumps(
                {**v, "inputs": provenance.record(gds=gds, cdl=cdl)}))
            return 0 if not v["problems"] else 1
        return 0

    run_step.calls = calls
    return run_step


def run(monkeypatch, tmp_path, argv, **fake):
    step = fake_steps(**fake)
    monkeypatch.setattr(sw, "run_step", step)
    rc = sw.main(argv + ["--out", str(tmp_path / "out")])
    return rc, step


def rows_of(tmp_path) -> dict[int, dict]:
    doc = json.loads((tmp_path / "out" / "sweep.json").read_text())
    return {r["units"]: r for r in doc["rows"]}


def test_gds_bbox_of_a_drawn_box(tmp_path):
    draw_gds(tmp_path / "box.gds", 120.0, 40.0, "driver_n3")
    assert sw.gds_bbox(tmp_path / "box.gds") == {
        "top": "driver_n3", "width_um": 120.0, "height_um": 40.0, "area_um2": 4800.0, "aspect": 3.0}
    draw_gds(tmp_path / "tall.gds", 12.5, 50.125, "t")  # aspect is long side / short side
    b = sw.gds_bbox(tmp_path / "tall.gds")
    assert (b["width_um"], b["height_um"], b["area_um2"], b["aspect"]) == (12.5, 50.125, 626.5625, 4.01)


def test_clean_sweep_writes_the_table(monkeypatch, tmp_path, capsys):
    rc, step = run(monkeypatch, tmp_path, ["--units", "1,3", "--jobs", "2"],
                   sizes={1: (120.0, 40.0), 3: (200.0, 50.0)})
    assert rc == 0
    assert sorted(step.calls) == [(n, t) for n in (1, 3)
                                  for t in ("drc", "gds", "layout-check", "lvs", "pex", "schematic")]
    rows = rows_of(tmp_path)
    assert sorted(rows) == [1, 3]
    r1, r3 = rows[1], rows[3]
    assert (r1["width_um"], r1["height_um"], r1["area_um2"], r1["aspect"]) == (120.0, 40.0, 4800.0, 3.0)
    assert (r3["width_um"], r3["height_um"], r3["area_um2"], r3["aspect"]) == (200.0, 50.0, 10000.0, 4.0)
    for r in (r1, r3):
        assert r["ok"] and r["drc_clean"] and r["drc_count"] == 0 and r["lvs_match"] and r["failures"] == []
        assert all(r[k] is not None and r[k] >= 0 for k in ("schematic_s", "layout_s", "drc_s", "lvs_s",
                                                              "pex_make_s", "total_s"))
        assert (r["pex_s"], r["pex_peak_mb"], r["pex_problems"], r["pex_ratio"]) == (10.0, 150.0, [], 1.0)
    doc = json.loads((tmp_path / "out" / "sweep.json").read_text())
    assert doc["ok"] and doc["jobs"] == 2 and doc["cores"] >= 1 and doc["date"]
    assert [c["key"] for c in doc["columns"]] == [c.key for c in sw.COLUMNS]
    md = (tmp_path / "out" / "sweep.md").read_text()
    assert "cores" in md and doc["date"] in md
    lines = [ln for ln in md.splitlines() if ln.startswith("| 1 ") or ln.startswith("| 3 ")]
    assert lines[0].split(" | ")[1:7] == ["120.00 x 40.00", "4800.0", "3.00", "+0.000", "0 clean", "match"]
    assert lines[1].split(" | ")[1:7] == ["200.00 x 50.00", "10000.0", "4.00", "+0.000", "0 clean", "match"]
    out = capsys.readouterr().out
    assert "| 120.00 x 40.00 |" in out and "[sweep] N=3 DRC ... " in out


def test_a_drc_fail_is_a_row_and_a_nonzero_exit(monkeypatch, tmp_path):
    rc, _ = run(monkeypatch, tmp_path, ["--units", "1-2"], sizes={1: (10.0, 10.0), 2: (20.0, 10.0)},
                drc={2: {"M1.b": 2, "V1.a": 1}})
    assert rc == 1
    rows = rows_of(tmp_path)
    assert rows[1]["ok"] and not rows[2]["ok"]
    assert rows[2]["drc_count"] == 3 and rows[2]["drc_clean"] is False and rows[2]["lvs_match"] is True
    assert rows[2]["failures"] == ["DRC: 3 violation(s) [M1.b 2, V1.a 1]"]
    md = (tmp_path / "out" / "sweep.md").read_text()
    assert "| 2 | 20.00 x 10.00 | 200.0 | 2.00 | +0.000 | 3 FAIL | match |" in md and "1 of 2" in md


def test_a_layout_check_fail_is_a_row_and_a_nonzero_exit(monkeypatch, tmp_path):
    rc, _ = run(monkeypatch, tmp_path, ["--units", "1-2"], sizes={1: (10.0, 10.0), 2: (20.0, 10.0)},
                layout={2: ["guard ring: no closed p+ (Activ+pSD) ring in the top cell"]})
    assert rc == 1
    rows = rows_of(tmp_path)
    assert rows[1]["ok"] and not rows[2]["ok"]
    assert rows[2]["drc_clean"] is True and rows[2]["lvs_match"] is True and rows[2]["layout_ok"] is False
    assert rows[2]["failures"] == ["layout check: guard ring: no closed p+ (Activ+pSD) ring in the top cell"]


def test_an_lvs_fail_is_a_row_and_a_nonzero_exit(monkeypatch, tmp_path):
    rc, _ = run(monkeypatch, tmp_path, ["--units", "4"], sizes={4: (10.0, 10.0)},
                lvs={4: ["driver_n4: net vcc / vcc: Mismatch"]})
    assert rc == 1
    r = rows_of(tmp_path)[4]
    assert r["drc_clean"] and r["lvs_match"] is False and not r["ok"]
    assert "LVS: 1 problem(s): driver_n4: net vcc / vcc: Mismatch" in r["failures"]


def test_a_broken_step_is_a_row_with_its_failure(monkeypatch, tmp_path):
    """The layout breaks for N=2: DRC and LVS are not run, the row says why, and N=1 is
    still built and reported."""
    rc, step = run(monkeypatch, tmp_path, ["--units", "1,2"], sizes={1: (10.0, 10.0)},
                   fail={(2, "gds"): 2})
    assert rc == 1
    assert (2, "drc") not in step.calls and (2, "lvs") not in step.calls
    rows = rows_of(tmp_path)
    assert rows[1]["ok"] and not rows[2]["ok"]
    assert rows[2]["drc_clean"] is None and rows[2]["lvs_match"] is None
    assert rows[2]["failures"] == ["layout: exit 2: gds broke for N=2", "layout check: not run (layout failed)",
                                   "DRC: not run (layout failed)",
                                   "LVS: not run (layout failed)", "extraction: not run (LVS not run)"]
    md = (tmp_path / "out" / "sweep.md").read_text()
    assert "| 2 | - | - | - | - | not run | not run | not run |" in md


def test_a_missing_or_stale_verdict_is_a_failure(tmp_path):
    """A verdict of other files (the GDS changed since) must not read as a pass."""
    b = tmp_path / "n1"
    (b / "drc").mkdir(parents=True)
    gds = b / "driver_n1.gds"
    draw_gds(gds, 5.0, 5.0, "driver_n1")
    assert "no drc/drc.json" in sw.read_drc(b, gds)["drc_error"]
    (b / "drc" / "drc.json").write_text(json.dumps(
        {"clean": True, "count": 0, "inputs": provenance.record(gds=gds)}))
    assert sw.read_drc(b, gds) == {"drc_count": 0, "drc_clean": True, "drc_by_rule": {}}
    draw_gds(gds, 6.0, 5.0, "driver_n1")
    assert "does not judge the files on disk" in sw.read_drc(b, gds)["drc_error"]
    row = sw.judge({"units": 1, "steps": {s: {"exit": 0} for s, _, _ in sw.STEPS},
                    **sw.read_drc(b, gds), "lvs_match": True, "lvs_problems": []})
    assert not row["ok"] and row["failures"][0].startswith("DRC: drc.json does not judge")


# each N written plainly, 1..16 (kobias/units_input.py): no blank, sign, point or
# leading zero in any part, no empty part
@pytest.mark.parametrize("units", ["0", "17", "x", "1,17", "3-1", "", "1 x", " 8", "8 ", "08",
                                   "1, 4", "1 -4", "1-04", "1.0", "+8", "-1", "1,", "1-", "1,,4"])
def test_bad_units_one_line_exit_2_and_write_nothing(monkeypatch, tmp_path, capsys, units):
    step = fake_steps({})
    monkeypatch.setattr(sw, "run_step", step)
    assert sw.main(["--units", units, "--out", str(tmp_path / "out")]) == 2
    captured = capsys.readouterr()
    lines = [l for l in captured.err.splitlines() if l.strip()]
    assert len(lines) == 1 and lines[0].startswith("kobias.sweep: units"), captured.err
    assert captured.out == ""
    assert step.calls == [] and list(tmp_path.iterdir()) == []


def test_parse_units():
    assert sw.parse_units("1-16") == list(range(1, 17))
    assert sw.parse_units("8,1,4,4") == [1, 4, 8]
    assert sw.parse_units("1-3,8") == [1, 2, 3, 8]
    assert sw.parse_units("16") == [16] and sw.parse_units("1") == [1]


def test_a_folder_the_sweep_did_not_make_is_left_alone(monkeypatch, tmp_path):
    own = tmp_path / "out" / "n8"
    own.mkdir(parents=True)
    (own / "driver_n8.gds").write_text("not ours")
    rc, step = run(monkeypatch, tmp_path, ["--units", "8"], sizes={8: (1.0, 1.0)})
    assert rc == 2 and step.calls == []
    assert (own / "driver_n8.gds").read_text() == "not ours"
    assert not (tmp_path / "out" / "sweep.json").exists()


def test_sources_edited_during_the_sweep_are_named(monkeypatch, tmp_path):
    states = iter([{"kobias/a.py": "1", "Makefile": "m"}, {"kobias/a.py": "2", "Makefile": "m"}])
    monkeypatch.setattr(sw, "source_hashes", lambda: next(states))
    rc, _ = run(monkeypatch, tmp_path, ["--units", "1"], sizes={1: (2.0, 1.0)})
    assert rc == 0
    assert json.loads((tmp_path / "out" / "sweep.json").read_text())["sources_changed"] == ["kobias/a.py"]
    assert "WARNING: sources changed while the sweep ran" in (tmp_path / "out" / "sweep.md").read_text()


def test_extraction_time_ratio_to_n1_and_peak_memory(monkeypatch, tmp_path):
    """The extraction's own time and peak memory come from pex.json; each row's ratio
    is its time over N=1's of the same sweep."""
    rc, _ = run(monkeypatch, tmp_path, ["--units", "1,8,16"],
                sizes={1: (10.0, 10.0), 8: (20.0, 10.0), 16: (40.0, 10.0)},
                pex={1: {"seconds": 20.0, "peak_mb": 200.4}, 8: {"seconds": 50.0, "peak_mb": 260.0},
                     16: {"seconds": 121.0, "peak_mb": 336.6}})
    assert rc == 0
    rows = rows_of(tmp_path)
    assert [(rows[n]["pex_s"], rows[n]["pex_ratio"], rows[n]["pex_peak_mb"]) for n in (1, 8, 16)] == [
        (20.0, 1.0, 200.4), (50.0, 2.5, 260.0), (121.0, 6.05, 336.6)]
    md = (tmp_path / "out" / "sweep.md").read_text()
    head = next(ln for ln in md.splitlines() if ln.startswith("| N |")).split(" | ")
    row16 = next(ln for ln in md.splitlines() if ln.startswith("| 16 |")).split(" | ")
    got = {h: row16[head.index(h)] for h in ("extraction", "extraction (s)", "extraction / N=1",
                                             "extraction peak (MB)")}
    assert got == {"extraction": "pass", "extraction (s)": "121.0", "extraction / N=1": "6.05",
                   "extraction peak (MB)": "337"}


def test_no_ratio_without_n1(monkeypatch, tmp_path):
    rc, _ = run(monkeypatch, tmp_path, ["--units", "2,4"], sizes={2: (10.0, 10.0), 4: (20.0, 10.0)})
    assert rc == 0
    rows = rows_of(tmp_path)
    assert rows[2]["pex_s"] == 10.0 and rows[2]["pex_ratio"] is None and rows[4]["pex_ratio"] is None


def test_an_extraction_with_a_problem_is_a_row_and_a_nonzero_exit(monkeypatch, tmp_path):
    rc, _ = run(monkeypatch, tmp_path, ["--units", "1-2"], sizes={1: (10.0, 10.0), 2: (20.0, 10.0)},
                pex={2: {"problems": ["npn13G2 at (1, 2) um: emitter not on its net"]}})
    assert rc == 1
    rows = rows_of(tmp_path)
    assert rows[1]["ok"] and not rows[2]["ok"]
    assert rows[2]["drc_clean"] and rows[2]["lvs_match"] and rows[2]["pex_s"] == 10.0
    assert rows[2]["failures"] == ["extraction: 1 problem(s): npn13G2 at (1, 2) um: emitter not on its net"]
    assert "| FAIL (1) |" in (tmp_path / "out" / "sweep.md").read_text()


def test_a_broken_extraction_is_a_row_with_its_failure(monkeypatch, tmp_path):
    """make pex breaks before it writes pex.json: the row says so and has no time."""
    rc, _ = run(monkeypatch, tmp_path, ["--units", "1,3"], sizes={1: (10.0, 10.0), 3: (20.0, 10.0)},
                fail={(3, "pex"): 2})
    assert rc == 1
    r = rows_of(tmp_path)[3]
    assert not r["ok"] and r["pex_s"] is None and r["pex_ratio"] is None and r["drc_clean"] and r["lvs_match"]
    assert r["failures"] == ["extraction: exit 2: pex broke for N=3", "extraction: no pex/pex.json"]


def test_extraction_waits_for_lvs(monkeypatch, tmp_path):
    """An LVS mismatch: make pex (which needs the match) is not run."""
    rc, step = run(monkeypatch, tmp_path, ["--units", "5"], sizes={5: (10.0, 10.0)},
                   lvs={5: ["driver_n5: net vcc / vcc: Mismatch"]})
    assert rc == 1 and (5, "pex") not in step.calls
    assert "extraction: not run (LVS failed)" in rows_of(tmp_path)[5]["failures"]


@pytest.mark.parametrize("edit", [{"seconds": None}, {"seconds": -1.0}, {"peak_mb": "a lot"}, {"problems": "none"}])
def test_an_inconsistent_or_stale_pex_verdict_is_a_failure(tmp_path, edit):
    b = tmp_path / "n1"
    (b / "pex").mkdir(parents=True)
    gds, cdl = b / "driver_n1.gds", b / "driver_n1.cdl"
    draw_gds(gds, 5.0, 5.0, "driver_n1")
    cdl.write_text(".SUBCKT driver_n1 a\n.ENDS\n")
    good = {"seconds": 18.0, "peak_mb": 200.0, "problems": [], "inputs": provenance.record(gds=gds, cdl=cdl)}
    (b / "pex" / "pex.json").write_text(json.dumps(good))
    assert sw.read_pex(b, gds, cdl) == {"pex_s": 18.0, "pex_peak_mb": 200.0, "pex_problems": []}
    (b / "pex" / "pex.json").write_text(json.dumps({**good, **edit}))
    assert "pex.json is inconsistent" in sw.read_pex(b, gds, cdl)["pex_error"]
    (b / "pex" / "pex.json").write_text(json.dumps(good))
    cdl.write_text(".SUBCKT driver_n1 a b\n.ENDS\n")
    assert "does not judge the files on disk" in sw.read_pex(b, gds, cdl)["pex_error"]
