"""The N=8 driver end to end (issue 7): `make N=8` builds and signs off driver_n8 into
build/n8 (layout check, DRC, LVS, extraction, benches at typ, wcs and bcs on both
views), and the brief's planted faults at N=8 fail their gates.

The build goes to the repository's build/n8 so that CI's spec check prints the N=8
figures. The planted faults run here too (one worker runs this file, one make), but for
the cut base feed's, whose figures step runs beside this file (tests/test_fault_n8.py).
"""
from __future__ import annotations

import hashlib
import json
import math
import re
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from kobias import reduction as rd
from kobias.figures import corner_of, gain_with_match
from kobias.signoff.pex_reduce import R_SHORT_OHM, reduce_netlist
from kobias.signoff.lvs import run_lvs
from kobias.spec import check, load_figures, load_spec
from kobias.vbe_shift import VBIAS_SEARCH_V
from tests import lvs_damage
from tests.faults import HERE as FAULTS, run_module, source_copy
from tests.nf_runs import assert_nf_ran_where_the_spec_names_it
from tests.report_steps import assert_every_step_passed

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
    assert "(layout.png)" in report, report[:2000]
    # every step that left a verdict has its row, every row is a step that ran, all PASS
    assert_every_step_passed(built)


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
                           stdin=subprocess.DEVNULL)
        m = re.search(r"^kobias_v (\S+)", p.stdout, re.M)
        assert p.returncode == 0 and m, p.stdout[-2000:] + p.stderr[-2000:]
        r_sim = float(m.group(1)) / 1e-3
        assert abs(r_sim - u["r_ohm"]) <= 1e-3 * u["r_ohm"], (u, r_sim)


def test_n8_agreement_rows_measured_at_three_corners(built):
    """Extracted against schematic at typ, wcs and bcs: Icq within 5 % and gain within
    1 dB (spec rows n8_pex_*), each figure recomputed here: the gain agreement takes
    the extracted block on the board designed for the schematic (its match recorded,
    the schematic gain row's own), the gain row keeps each view's own match."""
    figs = _figs(built)
    rep = check(load_spec(), load_figures(built / "figures.json", 8), 8)
    res = {r.row.id: r for r in rep.results}
    for rid in ("n8_pex_icq_delta_pct", "n8_pex_gain_delta_db"):
        assert res[rid].status == "PASS", "\n".join(rep.lines())
    for c in CORNERS:
        s, e = _at(figs, "icq_ma", c, "schematic")["value"], _at(figs, "icq_ma", c, "extracted")["value"]
        assert _at(figs, "pex_icq_delta_pct", c)["value"] == pytest.approx(100 * abs(e - s) / s, abs=1e-9)
        assert 100 * abs(e - s) / s <= 5.0
        sch = _at(figs, "gain_db", c, "schematic")
        d = _at(figs, "pex_gain_delta_db", c)
        cond = d["conditions"]
        assert cond["match_from"] == "schematic" and cond["match"] == sch["conditions"]["match"], cond
        assert cond["gain_schematic_db"] == sch["value"]
        assert cond["gain_extracted_own_match_db"] == _at(figs, "gain_db", c, "extracted")["value"]
        assert d["value"] == pytest.approx(abs(cond["gain_extracted_db"] - sch["value"]), abs=1e-9)
        assert d["value"] <= 1.0
        # its second measure: the .tran through the schematic's own L-C networks, 0.1 dB
        assert abs(cond["check"]["extracted_tran_schematic_networks_db"] - cond["gain_extracted_db"]) <= 0.1, cond


def test_extracted_gain_on_the_schematics_board_reads_back(built, tmp_path):
    """The agreement row's extracted gain at typ, measured again here from a fresh .sp
    run of the extracted netlist between the match recorded for the schematic."""
    d = _at(_figs(built), "pex_gain_delta_db", "typ")
    g = gain_with_match(tmp_path / "gm", built / "pex" / f"{TOP}.pex.spice", TOP,
                        corner_of(load_spec(), "typ", 27.0), d["conditions"]["match"])
    assert abs(g - d["conditions"]["gain_extracted_db"]) <= 0.02, (g, d)


def test_area_is_measured_twice(built):
    """area_um2 (the spec's stretch row, N=8): the layout check's own figure, by
    klayout.db in the figures step, and by the GDSII stream reader, edge by edge within
    one 5 nm grid step; figures.json names the GDS it read by sha256."""
    figs = _figs(built)
    lay = json.loads((built / "layout" / "layout.json").read_text())
    (m,) = figs["area_um2"]
    assert m["unit"] == "um2" and m["conditions"]["units"] == 8
    assert m["value"] == pytest.approx(lay["area_um2"], abs=0.01), (m, lay["area_um2"])
    chk = m["conditions"]["check"]
    assert all(abs(a - b_) <= 0.005 for a, b_ in zip(m["conditions"]["bbox_um"], chk["bbox_um"])), m
    assert abs(chk["gds_stream_reader_um2"] - m["value"]) <= 0.005 * 2 * (lay["width_um"] + lay["height_um"])
    gds = built / f"{TOP}.gds"
    assert figs["_inputs"]["gds"]["sha256"] == hashlib.sha256(gds.read_bytes()).hexdigest()
    rep = check(load_spec(), load_figures(built / "figures.json", 8), 8)
    (row,) = [r for r in rep.results if r.row.id == "area_um2"]
    assert row.status == "MEASURED" and row.value == m["value"], "\n".join(rep.lines())


def test_ten_units_against_the_eight_unit_schematic_fails_lvs(built, tmp_path):
    """The compiler emitting 10 units against the 8-unit schematic: the layout step run
    on a copy of the source with tests/faults/src_ten_units.patch; LVS fails."""
    copy = source_copy(tmp_path / "src", FAULTS / "src_ten_units.patch")
    gds = tmp_path / f"{TOP}.gds"
    p = run_module(copy, "kobias.layout", "--units", "8", "--out", str(gds))
    assert p.returncode == 0, p.stderr
    ly = kdb.Layout()
    ly.read(str(gds))
    units = [i for i in ly.top_cells()[0].each_inst() if i.cell.name == "unit_cell"]
    assert [c.name for c in ly.top_cells()] == [TOP] and len(units) == 10
    res = run_lvs(str(gds), str(built / f"{TOP}.cdl"), str(tmp_path / "lvs"))
    assert not res.match and res.problems


# ------------------------------------------------ damage that LVS alone must fail (tests/lvs_damage.py)
def test_lvs_alone_fails_each_size_just_past_the_setups_tolerance(built, tmp_path):
    """As at N=1: each device kind's W or L 1.1 tolerances off alone fails LVS, all four
    0.9 tolerances off together match; the GDS is the build's, DRC-clean."""
    lvs_damage.check_size_edits(lvs_damage.size_edits(built, TOP, tmp_path))


def test_lvs_alone_fails_two_ports_swapped_in_the_subckt_line(built, tmp_path):
    lvs_damage.check_port_swaps(lvs_damage.port_swaps(built, TOP, tmp_path), TOP)


# ----------------------------------------------------------- what the benches ran, against the spec
def _runs(build: Path) -> list[tuple[Path, str, str]]:
    """(run folder, deck name, the deck ngspice ran) of every bench run."""
    out = []
    for prov in sorted(build.glob("benches/**/provenance.json")):
        deck = json.loads(prov.read_text())["deck"]
        out.append((prov.parent, deck, (prov.parent / deck).read_text()))
    return out


def _decks(build: Path, name: str) -> list[str]:
    return [text for _, deck, text in _runs(build) if deck == name]


def _num(x: str) -> float:
    """A SPICE number as the decks write them (plain or with one scale letter)."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", x)
    return float(m.group(1)) * (scale[m.group(2).lower()] if m.group(2) else 1.0)


def test_benches_ran_what_the_spec_names(built):
    """The spec's corners (library sections), temperatures and views for N=8 against
    the decks the benches ran, neither more nor fewer (as for N=1)."""
    spec = load_spec()
    want = set()
    for row in spec.rows_for(8):
        if not row.gates:
            continue
        ax = row.axes()
        for c in ax["corner"]:
            lib = spec.corners[c]
            for t in ax["temp_c"]:
                for v in ax.get("view", ("schematic", "extracted")):  # agreement rows need both
                    want.add((lib["hbt"], lib["mos"], lib["res"], lib["cap"], float(t), v))
    ran = set()
    for frame in built.glob("benches/**/models.inc"):  # benches/<corner>/<view>/<bench>/...
        t = frame.read_text()
        libs = dict(re.findall(r"^\.lib corner(\w+)\.lib (\w+)$", t, re.M))
        temp = float(re.search(r"^\.temp (\S+)$", t, re.M).group(1))
        view = frame.relative_to(built / "benches").parts[1]
        ran.add((libs["HBT"], libs["MOShv"], libs["RES"], libs["CAP"], temp, view))
    assert ran == want, f"ran but not in spec: {ran - want}; in spec but not run: {want - ran}"


def _supply(text: str, name: str) -> float:
    """The final value of a supply source of a deck: 'VCC vcc 0 1.5' or a ramp
    'VCC vcc_s 0 PWL(0 0 t 1.5)'."""
    (m,) = re.findall(rf"^{name}\s+\S+\s+0\s+(?:PWL\(0 0 \S+ (\S+)\)|(\S+))\s*$", text, re.M)
    return _num(m[0] or m[1])


def test_benches_ran_the_specs_frequency_supplies_and_band(built):
    """900 MHz, the 1.5 V collector supply and the K row's band, read from the spec's
    rows for N=8, against every deck that ran: the single-frequency decks (.ac
    impedances, the small-signal .tran) at the rows' frequency, the S-parameter decks
    over the K row's band with that frequency on their grid; every deck on the spec's
    VCC, and on the cascode and bias-feed supplies figures.json states."""
    spec = load_spec()
    rows = spec.rows_for(8)
    spot = {r.frequency_hz for r in rows if isinstance(r.frequency_hz, float)}
    (f0,) = spot
    (band,) = {tuple(r.frequency_hz) for r in rows if r.measure == "kmin"}
    (vcc,) = {r.conditions["vcc_v"] for r in rows if "vcc_v" in r.conditions}
    figs = _figs(built)
    stated = {(m["conditions"]["vcc_v"], m["conditions"]["vcas_v"], m["conditions"]["vbias_v"])
              for k, ms in figs.items() if not k.startswith("_") for m in ms if "vcc_v" in m["conditions"]}
    (supplies,) = stated
    assert supplies[0] == vcc
    runs = _runs(built)
    assert len(runs) >= 6 * 8, len(runs)  # 3 corners x 2 views x 8 decks
    ref_feed = {(m["conditions"]["corner"], m["conditions"]["view"]): m["conditions"]["reference_vbias_v"]
                for m in figs["vbe_shift_reduction_pct"]}
    for folder, deck, text in runs:
        if re.search(r"^\.include frame\.inc$", text, re.M):
            text += (folder / "frame.inc").read_text()
        got = tuple(_supply(text, name) for name in ("VCC", "VCAS", "VBIAS"))
        if "vbe_reference" in folder.parts:  # the resistor-biased reference: its feed set to the driver's Icq
            corner, view = folder.relative_to(built / "benches").parts[0].split("_")[0], \
                folder.relative_to(built / "benches").parts[1]
            assert got[:2] == supplies[:2], (folder, got)
            if "trim" in folder.parts:  # the .op runs of the trim itself: the search's own feeds
                assert VBIAS_SEARCH_V[0] <= got[2] <= VBIAS_SEARCH_V[1], (folder, got)
            else:
                assert got[2] == pytest.approx(ref_feed[(corner, view)], abs=1e-6), (folder, got)
        else:
            assert got == supplies, (folder, got)
    single = 0
    for deck in ("z_in.sp", "z_out.sp"):
        for text in _decks(built, deck):
            (f_a, f_b), = re.findall(r"^ac lin 1 (\S+) (\S+)$", text, re.M)
            assert _num(f_a) == _num(f_b) == f0, text
            single += 1
    for text in _decks(built, "tran_gain.sp"):
        (f_s,) = re.findall(r"^VS src 0 dc 0 sin\(0 \S+ (\S+)\)$", text, re.M)
        assert _num(f_s) == f0, text
        single += 1
    assert single >= 6 * 3, single  # z_in, z_out and the .tran of each corner and view
    swept = 0
    for deck, pattern in (("sp.sp", r"^sp lin (\d+) (\S+) (\S+)$"), ("ac_s.sp", r"^ac lin (\d+) (\S+) (\S+)$")):
        for text in _decks(built, deck):
            (npts, fa, fb), = re.findall(pattern, text, re.M)
            fa, fb, npts = _num(fa), _num(fb), int(npts)
            assert (fa, fb) == band, (deck, fa, fb)
            k = (f0 - fa) / ((fb - fa) / (npts - 1))
            assert abs(k - round(k)) < 1e-9, (deck, npts)  # f0 a grid point
            swept += 1
    assert swept >= 6 * 3, swept  # .sp and two .ac drives per corner and view


def _pin_dbm(text: str) -> float | None:
    """Available power (dBm) of a deck's sine source behind its 50 ohm, or None."""
    m = re.search(r"^VS src 0 dc 0 sin\(0 (\S+) \S+\)$", text, re.M)
    if not m:
        return None
    (rs,) = re.findall(r"^RS src s0 (\S+)$", text, re.M)
    return 10 * math.log10(_num(m.group(1)) ** 2 / (8 * _num(rs)) / 1e-3)


def test_nf_bench_ran_where_the_spec_names_it(built):
    """The NF bench of `make N=8`: every (corner, temperature, view) of the NF rows, on
    the netlist of its view, with its second measure and its contributions."""
    assert_nf_ran_where_the_spec_names_it(
        built, {"schematic": built / f"{TOP}.spice", "extracted": built / "pex" / f"{TOP}.red.spice"},
        load_spec(), 8)


def test_no_figure_claims_pin_points_no_deck_ran(built):
    """The spec's Pin points (the vbe_shift row's pin_dbm) against the Pin levels of
    the decks that ran: a figure of a row with Pin points stands only beside decks
    that ran each of them, and a row whose Pin points no deck ran has no figure."""
    spec = load_spec()
    pin_rows = [r for r in spec.rows_for(8) if r.conditions.get("pin_dbm")]
    assert pin_rows, "the spec names no Pin points for N=8"
    ran = {round(p, 2) for _, _, text in _runs(built) if (p := _pin_dbm(text)) is not None}
    assert ran, "no deck with an RF source ran"
    figs = _figs(built)
    for r in pin_rows:
        points = {round(float(p), 2) for p in r.conditions["pin_dbm"]}
        if r.measure in figs:
            assert points <= ran, (r.id, points, ran)
        else:
            assert not points & ran, (r.id, points, ran)
    assert not _decks(built, "pin_sweep.sp") or any(r.measure in figs for r in pin_rows)


# ----------------------------------------------------------- the reduced network and its planted faults
def test_the_reduced_network_agrees_and_the_benches_ran_it(built):
    """pex/reduce.json: the reduced N=8 netlist against the full extraction at typ, wcs
    and bcs (the corners the spec's N=8 extracted rows name), each term within its limit;
    every extracted-view bench ran that reduced file (by sha256), none the full one; one
    .tran point's time on both was measured side by side and is in the report."""
    doc = json.loads((built / "pex" / "reduce.json").read_text())
    assert doc["ok"] and not doc["problems"], doc["problems"]
    assert sorted(x["corner"] for x in doc["corners"]) == sorted(CORNERS)
    for x in doc["corners"]:
        f, r = x["full"], x["reduced"]
        assert 100 * abs(r["icq_a"] - f["icq_a"]) / f["icq_a"] <= 0.5, x
        assert abs(r["gain_db"] - f["gain_db"]) <= 0.05 and abs(r["nf_db"] - f["nf_db"]) <= 0.05, x
        assert abs(r["kmin"] - f["kmin"]) <= 0.02 and abs(r["mu_min"] - f["mu_min"]) <= 0.02, x
    red = built / "pex" / f"{TOP}.red.spice"
    sha = hashlib.sha256(red.read_bytes()).hexdigest()
    assert doc["outputs"]["reduced"]["sha256"] == sha
    ext_prov = [p for p in built.glob("benches/*/extracted/**/provenance.json")]
    ext_runs = [json.loads(p.read_text())["netlist"] for p in ext_prov if "vbe_reference" not in p.parts]
    assert len(ext_runs) >= 3 * 8 and all(r["sha256"] == sha for r in ext_runs), len(ext_runs)
    # the V_BE shift's resistor-biased reference (bench only, never laid out) runs its own schematic
    ref_runs = [json.loads(p.read_text())["netlist"] for p in ext_prov if "vbe_reference" in p.parts]
    assert ref_runs and all(r["sha256"] != sha and "driver_res_n8" in r["path"] for r in ref_runs)
    t = doc["tran_point"]
    assert t["cycles"] == 30 and t["points_per_cycle"] == 64 and len(t["reduced_all_s"]) == 3
    assert abs(t["reduced_gain_db"] - t["schematic_gain_db"]) <= 1.0, t  # the same board, both views
    assert f"reduced extracted {t['reduced_s']:.2f} s, {t['ratio']:.2f}x" in (built / "report.md").read_text()


@pytest.fixture(scope="module")
def full_typ(built, tmp_path_factory) -> dict:
    """The full extraction's figures at typ (the agreement's reference), measured once."""
    return rd.measure(tmp_path_factory.mktemp("full_typ"), built / "pex" / f"{TOP}.pex.spice", TOP,
                      corner_of(load_spec(), "typ", 27.0), None)


def test_a_reduction_ten_times_too_coarse_fails_the_agreement(built, full_typ, tmp_path):
    """R_SHORT_OHM x 10 merges the vss network's hubs into the vss pin: the agreement at
    typ fails (measured: Icq 0.68 %, gain 0.076 dB against 0.5 % and 0.05 dB)."""
    coarse = reduce_netlist((built / "pex" / f"{TOP}.pex.spice").read_text(), r_short_ohm=10 * R_SHORT_OHM)
    path = tmp_path / f"{TOP}.red.spice"
    path.write_text(coarse.text)
    m = rd.measure(tmp_path / "coarse", path, TOP, corner_of(load_spec(), "typ", 27.0), full_typ["match"])
    probs = rd.compare(full_typ, m)["problems"]
    assert any(p.startswith("icq_pct") for p in probs) and any(p.startswith("gain_db") for p in probs), probs


def _drop_terminal_resistance(text: str, node: str) -> str:
    """Deliberate test bug, on a copy of the netlist text: `node`'s lowest resistor
    removed and the node joined to the other end (that terminal's series resistance
    dropped)."""
    lines = text.splitlines()
    rs = [(i, ln.split()) for i, ln in enumerate(lines) if ln.startswith("R") and node in ln.split()[1:3]]
    i0, toks = min(rs, key=lambda x: float(x[1][3]))
    other = toks[2] if toks[1] == node else toks[1]
    out = []
    for i, ln in enumerate(lines):
        if i == i0:
            continue
        if ln[:1] in "RCX":
            t = [other if x == node else x for x in ln.split()]
            if ln[0] in "RC" and t[1] == t[2]:
                continue
            ln = " ".join(t)
        out.append(ln)
    return "\n".join(out) + "\n"


def test_one_terminals_resistance_dropped_fails_the_agreement(built, full_typ, tmp_path):
    """The bias cell's follower T2 (the npn13G2 whose collector is on vcc) with its
    emitter terminal's resistance (1.5 ohm into the base line) dropped from the reduced
    netlist: the agreement at typ fails on Icq (measured 1.03 % against 0.5 %)."""
    red = (built / "pex" / f"{TOP}.red.spice").read_text()
    (t2,) = [ln.split() for ln in red.splitlines()
             if ln.startswith("X") and " npn13G2 " in ln and ln.split()[1].split(".")[0] == "vcc"]
    emitter = t2[3]
    dropped = _drop_terminal_resistance(red, emitter)
    body = [ln for ln in dropped.splitlines() if not ln.startswith("*")]
    assert dropped.count("\nR") == red.count("\nR") - 1 and not any(emitter in ln.split() for ln in body)
    path = tmp_path / f"{TOP}.red.spice"
    path.write_text(dropped)
    m = rd.measure(tmp_path / "dropped", path, TOP, corner_of(load_spec(), "typ", 27.0), full_typ["match"])
    probs = rd.compare(full_typ, m)["problems"]
    assert any(p.startswith("icq_pct") for p in probs), probs
    # and the flow's own reduced netlist at typ, against the same reference: inside
    m0 = rd.measure(tmp_path / "flow", built / "pex" / f"{TOP}.red.spice", TOP,
                    corner_of(load_spec(), "typ", 27.0), full_typ["match"])
    assert rd.compare(full_typ, m0)["problems"] == []


# ----------------------------------------------------------- the Pin sweep (issue 25)
def _sweeps(built: Path) -> dict:
    return {(d["corner"], d["view"]): d for d in (json.loads(p.read_text()) for p in built.glob("pinsweep_*.json"))}


def test_pin_sweep_ran_as_the_spec_names_it(built):
    """Every (corner, view) of the Pin-sweep rows has its sweep, at the rows' frequency,
    at 64, 256 and 1024 points per cycle (the decks' own step and source), every point
    settled; the figures are the sweep's (the lowest OP1dB over the counts, the spread of
    the two finest); the V_BE shift at the spec's Pin points, the reference at the
    driver's Icq within 1 % and stable."""
    spec = load_spec()
    rows = {r.id: r for r in spec.rows_for(8)}
    f0 = rows["op1db_dbm"].frequency_hz
    pins = [float(p) for p in rows["vbe_shift_reduction_pct"].conditions["pin_dbm"]]
    figs, sweeps = _figs(built), _sweeps(built)
    combos = {(c, v) for c in rows["op1db_dbm"].axes()["corner"] for v in rows["op1db_dbm"].axes()["view"]}
    assert set(sweeps) == combos
    for (c, v), d in sweeps.items():
        sw = d["sweep"]
        assert sw["ppc"] == [64, 256, 1024] and sw["vbe_pins"] == pins, (c, v)
        ops = {int(q): x for q, x in sw["op1db"]["by_ppc"].items()}
        assert _at(figs, "op1db_dbm", c, v)["value"] == min(ops.values())
        assert _at(figs, "op1db_step_spread_db", c, v)["value"] == pytest.approx(abs(ops[1024] - ops[256]), abs=1e-12)
        for q, pts in sw["points"].items():
            for p in pts:
                assert p["ppc"] == int(q) and p["cycles"] in (30, 60, 120), p
                ch = p["last_change"]
                assert abs(ch["pout_db"]) <= 0.01 and abs(ch["vline_v"]) <= 1e-4 and abs(ch["vbe_v"]) <= 1e-4, p
                assert abs(p["pout_dbm"] - p["fourier_db"]) <= 0.05, p
        assert abs(sw["gain_m30_tran_db"] - sw["gain_ac_db"]) <= 0.1
        ref = d["vbe"]["reference"]
        icq = _at(figs, "icq_ma", c, v)["value"] * 1e-3
        assert abs(ref["icq_a"] / icq - 1) <= 0.01 and ref["kmin"] > 1 and ref["mu_min"] > 1, (c, v, ref["icq_a"], icq)
        assert {round(p["pin_dbm"], 3) for q in ("64", "256") for p in d["vbe"]["reference"]["points"][q]} >= set(pins)
    decks = [(folder, text) for folder, deck, text in _runs(built) if deck == "pin_tran.sp"]
    assert decks
    for folder, text in decks:
        (vamp, f_s), = re.findall(r"^VS src 0 dc 0 sin\(0 (\S+) (\S+)\)$", text, re.M)
        assert _num(f_s) == f0, folder
        (step, tstop, tmax), = re.findall(r"^tran (\S+) (\S+) 0 (\S+)$", text, re.M)
        q = int(folder.parts[-3].removeprefix("ppc"))
        assert _num(step) == _num(tmax) == pytest.approx(1 / (f0 * q), rel=1e-6), folder
        ncyc = _num(tstop) * f0
        assert abs(ncyc - round(ncyc)) < 1e-6 and round(ncyc) in (30, 60, 120), folder
        pin = float(folder.parts[-2].removeprefix("pin").removesuffix("dBm"))
        assert _pin_dbm(text) == pytest.approx(pin, abs=1e-6), folder


def test_op1db_against_a_sweep_on_its_own_board(built, tmp_path):
    """OP1dB of the schematic at typ, a second time on a board of crosscheck's own design
    (its .ac impedances, not the .sp match) through the survey's .tran deck (pin_sweep.sp,
    a single-bin DFT on ngspice's interpolated grid, its own settling): within 0.15 dB of
    the pipeline's 64 points per cycle. A factor of 2 in power is 3 dB, min for max or a
    swapped port far more."""
    from kobias import benches as b
    from kobias import crosscheck as xc
    from kobias import survey as sv

    figs, sweeps = _figs(built), _sweeps(built)
    d = sweeps[("typ", "schematic")]["sweep"]
    lo, hi = d["by_ppc"]["64"]["bracket_dbm"]
    net = built / f"{TOP}.spice"
    corner = corner_of(load_spec(), "typ", 27.0)
    ichoke = _at(figs, "icq_ma", "typ", "schematic")["conditions"]["ichoke_ma"] * 1e-3
    des = xc.design_networks(tmp_path / "design", net, TOP, corner, ichoke)
    w = 2 * math.pi * b.F0
    x_blk = -1 / (w * xc.C_BLOCK)
    nets = {"net_in": "\n".join(xc.l_section("s0", "s9", complex(*des["z_in"]).conjugate() - 1j * x_blk, w, "IN")),
            "net_out": "\n".join([f"LFEED out fv {des['l_out']:.9e}", "RFEED fv vcc 1e-3 noisy=0",
                                  *xc.l_section("q", "o1", des["r_opt"] - 1j * x_blk, w, "OUT")]),
            "c_block": f"{xc.C_BLOCK:.6e}"}
    pts = [sv.tran_point(tmp_path / f"p{p:+g}", net, TOP, corner, nets, p) for p in (-30.0, lo, hi)]
    assert all(p["settled"] for p in pts), pts
    second = sv._cross(pts[0]["gain_db"], pts[1], pts[2])
    first = d["by_ppc"]["64"]["op1db_dbm"]
    assert abs(second - first) <= 0.15, (first, second)
