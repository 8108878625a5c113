"""The reduction of an extracted network (kobias.signoff.pex_reduce) against a direct
solve: the reduced netlist's admittance between the kept nodes, at DC and at RF, against
the full network's by a dense Schur complement of its nodal admittance matrix in numpy
(no code shared with the reducer's node-by-node elimination). The agreement of the
reduced N=1 and N=8 netlists with their full ones on the benches is in test_flow*.py.
"""
from __future__ import annotations

import math

import numpy as np
import pytest

from kobias import reduction as rd
from kobias.signoff import pex_reduce as pr
from kobias.signoff.pex_geom import PexError
from kobias.signoff.spice import number

F_RF = 2e9


def _netlist(body: list[str], pins: str = "a b vss") -> str:
    return "* test network\n.subckt t " + pins + "\n" + "\n".join(body) + "\n.ends t\n"


def _elements(text: str) -> tuple[list, list]:
    rs, cs = [], []
    for ln in text.splitlines():
        t = ln.split()
        if t and t[0][0] in "RC" and len(t) == 4:
            (rs if t[0][0] == "R" else cs).append((t[1], t[2], number(t[3])))
    return rs, cs


def _y_between(text: str, keep: list[str], w: float) -> np.ndarray:
    """The admittance matrix between `keep` (vss the reference) of a netlist's R and C,
    every other node eliminated by a dense Schur complement."""
    rs, cs = _elements(text)
    nodes = sorted({n for a, b, _ in rs + cs for n in (a, b)} - {"vss"})
    ix = {n: i for i, n in enumerate(nodes)}
    y = np.zeros((len(nodes), len(nodes)), complex)
    for (a, b, v), adm in [(e, 1 / e[2]) for e in rs] + [(e, 1j * w * e[2]) for e in cs]:
        for p, q, s in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if p != "vss" and q != "vss":
                y[ix[p], ix[q]] += s * adm
    k = [ix[n] for n in keep]
    i = [ix[n] for n in nodes if n not in keep]
    if not i:
        return y[np.ix_(k, k)]
    return y[np.ix_(k, k)] - y[np.ix_(k, i)] @ np.linalg.solve(y[np.ix_(i, i)], y[np.ix_(i, k)])


def _mesh_network() -> str:
    """Two terminals a and b (pins), an rppd's two heads h1 h2 and a MIM's plate t (on a
    2 ohm path to vss), joined by a 3x3 resistor grid of internal nodes; a floating metal
    island f between a and b (C only); 0.63 fF spread over the grid's nodes to vss (tau
    below a femtosecond, as Magic's metal nodes)."""
    body = ["X1 h1 h2 vss rppd w=1u l=5u m=1 b=0", "X2 h2 vss cap_cmim w=5u l=5u m=1"]
    k = 0
    for r in range(3):
        for c in range(3):
            n = f"g{r}{c}"
            if c < 2:
                body.append(f"R{k} {n} g{r}{c + 1} {0.02 + 0.01 * r:g}")
                k += 1
            if r < 2:
                body.append(f"R{k} {n} g{r + 1}{c} {0.03 + 0.005 * c:g}")
                k += 1
            body.append(f"C{k} {n} vss {0.05 + 0.01 * (r + c):g}f")
            k += 1
    body += [f"R{k} a g00 0.5", f"R{k + 1} b g22 0.7", f"R{k + 2} h1 g02 1.1", f"R{k + 3} h2 g20 0.9",
             f"R{k + 4} t g11 0.3", f"R{k + 5} t vss 2.0", "X3 t vss cap_cmim w=1u l=1u m=1",
             f"C{k + 6} a f 3f", f"C{k + 7} f b 2f", f"C{k + 8} a b 0.5f"]
    return _netlist(body)


def test_reduction_keeps_the_admittance_between_the_terminals():
    full = _mesh_network()
    red = pr.reduce_netlist(full, r_short_ohm=1e-9)
    keep = ["a", "b", "h1", "h2", "t"]
    kept = {n for a, b, _ in _elements(red.text)[0] + _elements(red.text)[1] for n in (a, b)}
    assert kept <= set(keep) | {"vss"} and red.kept_internal == 0, red.text
    assert red.nodes[1] < red.nodes[0]
    # near DC (1 kHz: the floating island needs an w to have a voltage): the R networks exact
    y0f, y0r = _y_between(full, keep, 2 * math.pi * 1e3), _y_between(red.text, keep, 2 * math.pi * 1e3)
    assert np.allclose(y0r.real, y0f.real, rtol=1e-6, atol=0), (y0f, y0r)
    w = 2 * math.pi * F_RF
    yf, yr = _y_between(full, keep, w), _y_between(red.text, keep, w)
    # at RF: the floating island's series C exactly, the grid's C to first order in w tau
    # (TICER keeps C to ground, not the negative mutual C of the exact first order, whose
    # size against the admittance is w tau: here below 1e-6)
    assert np.allclose(yr, yf, rtol=1e-5, atol=0), (yf, yr)
    # the grid's C to ground (0.63 fF in all) is all there: the kept nodes tied together
    # (first order in w tau: TICER gives each node's C to ground exactly to that order)
    c_gnd_f, c_gnd_r = yf.sum().imag / w, yr.sum().imag / w
    assert abs(c_gnd_f - 0.63e-15) <= 1e-4 * 0.63e-15 and abs(c_gnd_r - c_gnd_f) <= 1e-4 * c_gnd_f, (c_gnd_f, c_gnd_r)
    # and the island's series C plus the direct 0.5 fF between the pins: 1.7 fF
    c_ab_f, c_ab_r = -yf[0, 1].imag / w, -yr[0, 1].imag / w
    assert abs(c_ab_f - 1.7e-15) <= 0.05e-15 and abs(c_ab_r - 1.7e-15) <= 1e-6 * 1.7e-15, (c_ab_f, c_ab_r)


def test_a_floating_island_between_two_pins_is_its_series_capacitance():
    red = pr.reduce_netlist(_netlist(["C1 a f 3f", "C2 f b 6f", "R1 a vss 1", "R2 b vss 1"]), r_short_ohm=1e-9)
    _, cs = _elements(red.text)
    assert len(cs) == 1 and cs[0][:2] == ("a", "b") and abs(cs[0][2] - 2e-15) <= 1e-24, red.text


def test_a_slow_rc_node_stays():
    """A node whose time constant is past the tolerance (w tau 0.1 at 5 GHz) is kept
    as it is: TICER's first order would not hold there."""
    tau = 0.1 / (2 * math.pi * pr.F_MAX)
    body = ["R1 a m 100", "R2 m b 100", f"C1 m vss {tau / 50:.6e}"]
    red = pr.reduce_netlist(_netlist(body), r_short_ohm=1e-9)
    assert red.kept_internal == 1 and " m " in red.text, red.text
    fast = ["R1 a m 100", "R2 m b 100", f"C1 m vss {tau / 50 / 1000:.6e}"]
    assert pr.reduce_netlist(_netlist(fast), r_short_ohm=1e-9).kept_internal == 0


def test_a_hub_past_the_fill_bound_stays_and_the_network_is_exact():
    n = pr.DEGREE_MAX + 1
    body = [f"R{i} t{i} hub {1 + i % 5:g}" for i in range(n)]
    body += [f"X{i} t{i} vss cap_cmim w=1u l=1u m=1" for i in range(n)]
    full = _netlist(body, "vss")
    red = pr.reduce_netlist(full, r_short_ohm=1e-9)
    assert red.kept_internal == 1 and red.res == (n, n), red.summary()
    one_less = _netlist(body[:n - 1] + body[n:2 * n - 1], "vss")
    red2 = pr.reduce_netlist(one_less, r_short_ohm=1e-9)
    assert red2.kept_internal == 0 and red2.res[1] == (n - 1) * (n - 2) // 2, red2.summary()
    keep = [f"t{i}" for i in range(n - 1)]
    assert np.allclose(_y_between(red2.text, keep[:5], 0), _y_between(one_less, keep[:5], 0), rtol=1e-9)


def test_every_device_terminal_and_pin_is_kept():
    red = pr.reduce_netlist(_mesh_network())
    lines = red.text.splitlines()
    assert ".subckt t a b vss" in lines
    assert "X1 h1 h2 vss rppd w=1u l=5u m=1 b=0" in lines and "X2 h2 vss cap_cmim w=5u l=5u m=1" in lines
    assert "X3 t vss cap_cmim w=1u l=1u m=1" in lines


def test_terminals_joined_below_the_tolerance_are_one_node():
    body = ["R1 a t 0.04", "R2 t b 10", "X1 t vss cap_cmim w=1u l=1u m=1"]
    red = pr.reduce_netlist(_netlist(body), r_short_ohm=0.05)
    assert red.merged == 1 and "X1 a vss cap_cmim" in red.text and ("R0 a b 10" in red.text), red.text
    assert pr.reduce_netlist(_netlist(body), r_short_ohm=0.039).merged == 0  # just inside: kept apart
    with pytest.raises(PexError, match="pins a and b"):
        pr.reduce_netlist(_netlist(["R1 a b 0.01"]), r_short_ohm=0.05)


@pytest.mark.parametrize("line", ["R1 a b 0", "R1 a b -2", "L1 a b 1n", "X1 a b nokit_device w=1u"])
def test_what_the_reducer_cannot_read_is_an_error(line):
    with pytest.raises(PexError):
        pr.reduce_netlist(_netlist([line]))


# ------------------------------------------------------------ the agreement verdict
def _m(icq=10e-3, gain=23.0, kmin=2.3, mu=1.07, nf=4.6) -> dict:
    return {"icq_a": icq, "gain_db": gain, "kmin": kmin, "mu_min": mu, "nf_db": nf}


@pytest.mark.parametrize("key,inside,past", [
    ("icq_a", 10e-3 * 1.00499, 10e-3 * 1.00501), ("icq_a", 10e-3 * 0.99501, 10e-3 * 0.99499),
    ("gain_db", 23.0499, 23.0501), ("gain_db", 22.9501, 22.9499),
    ("kmin", 2.3199, 2.3201), ("kmin", 2.2801, 2.2799),
    ("mu_min", 1.0899, 1.0901), ("mu_min", 1.0501, 1.0499),
    ("nf_db", 4.6499, 4.6501), ("nf_db", 4.5501, 4.5499)])
def test_each_agreement_term_just_inside_and_just_past(key, inside, past):
    assert rd.compare(_m(), {**_m(), key: inside})["problems"] == []
    probs = rd.compare(_m(), {**_m(), key: past})["problems"]
    assert len(probs) == 1 and probs[0].startswith({"icq_a": "icq_pct"}.get(key, key)), probs


@pytest.mark.parametrize("side", ["full", "reduced"])
@pytest.mark.parametrize("key", ["icq_a", "gain_db", "kmin", "mu_min", "nf_db"])
@pytest.mark.parametrize("bad", [math.nan, math.inf, None])
def test_a_measure_that_is_no_number_fails_its_corner(side, key, bad):
    """NaN compares False, so `delta > limit` would pass it: a measure that is NaN,
    infinite or missing, on either netlist's side, is a problem of its corner (the
    DC agreement, Icq, and the gain at 900 MHz as much as K, mu and NF)."""
    full, red = _m(), _m()
    (full if side == "full" else red)[key] = bad
    probs = rd.compare(full, red)["problems"]
    name = {"icq_a": "icq_pct"}.get(key, key)
    assert any(f"{side} {key} is" in p for p in probs) and any(p.startswith(name) for p in probs), probs


@pytest.mark.parametrize("icq", [0.0, -10e-3])
def test_a_full_icq_that_is_no_current_into_the_block_fails(icq):
    """The relative Icq difference's base: zero or negative is refused (before: a
    division by zero, or a negative difference that passes every limit)."""
    probs = rd.compare(_m(icq=icq), _m(icq=icq))["problems"]
    assert any("no current into the block" in p for p in probs) and any(p.startswith("icq_pct") for p in probs)


def test_the_agreement_limits_are_the_written_ones_and_no_option_moves_them(capsys):
    """Icq 0.5 %, gain 0.05 dB, K and mu 0.02, NF 0.05 dB (the README's figures, typed
    here apart from the module); the command has no option for them or for the
    reduction's own tolerances (argparse refuses each: exit 2)."""
    assert (rd.ICQ_TOL_PCT, rd.GAIN_TOL_DB, rd.KMIN_TOL, rd.MU_TOL, rd.NF_TOL_DB) == (0.5, 0.05, 0.02, 0.02, 0.05)
    for opt in (["--wtau", "1"], ["--r-short", "1"], ["--tol", "1"]):
        with pytest.raises(SystemExit) as e:
            rd.main(["--units", "1", "--build", "/nokit/n1", *opt])
        assert e.value.code == 2 and opt[0] in capsys.readouterr().err


def _build_with_full_netlist(tmp_path, n: int):
    """A build folder with the test network as driver_nN's full extraction."""
    build = tmp_path / f"n{n}"
    (build / "pex").mkdir(parents=True)
    net = _mesh_network().replace(".subckt t a b vss", f".subckt driver_n{n} a b vss")
    (build / "pex" / f"driver_n{n}.pex.spice").write_text(net.replace(".ends t", f".ends driver_n{n}"))
    (build / f"driver_n{n}.spice").write_text("* schematic\n")
    return build


def test_one_corner_alone_past_fails_the_reduction(tmp_path, monkeypatch, capsys):
    """kobias.reduction's verdict over three corners: one corner's Kmin alone past
    its limit fails it, deletes the reduced netlist and writes the failing corner."""
    import json

    build = _build_with_full_netlist(tmp_path, 1)

    def fake_agreement(full, red, top, corners, run_root):
        rows = []
        for c in corners:
            r = {**_m(), "kmin": 2.3 + (0.0201 if c.name == "wcs" else 0.0199)}
            rows.append({"corner": c.name, "temp_c": c.temp, "full": _m(), "reduced": r, **rd.compare(_m(), r)})
        return rows

    monkeypatch.setattr(rd, "agreement", fake_agreement)
    monkeypatch.setattr(rd, "tran_point_seconds", lambda *a: {"cycles": 30, "points_per_cycle": 64,
                                                             "schematic_s": 1.0, "reduced_s": 2.0, "ratio": 2.0})
    assert rd.main(["--units", "1", "--build", str(build)]) == 1
    doc = json.loads((build / "pex" / "reduce.json").read_text())
    assert doc["ok"] is False and [p.split(":")[0] for p in doc["problems"]] == ["wcs 27 C"], doc["problems"]
    assert not (build / "pex" / "driver_n1.red.spice").exists()
    assert "FAILED" in capsys.readouterr().err


@pytest.mark.parametrize("how", ["missing", "empty", "no subckt", "cut before its .ends", "cut inside a line"])
def test_a_full_netlist_missing_or_cut_fails_with_no_verdict(tmp_path, monkeypatch, capsys, how):
    """The full extraction is the reduction's input and its reference: missing, empty,
    without its subcircuit or cut (the reducer and the parser read a subcircuit
    without its .ends as whole), the command fails (exit 1) before any bench, leaves
    no reduced netlist and no verdict, and an earlier run's are deleted."""
    build = _build_with_full_netlist(tmp_path, 1)
    full = build / "pex" / "driver_n1.pex.spice"
    text = full.read_text()
    ran = []
    monkeypatch.setattr(rd, "agreement", lambda *a: ran.append("agreement") or [])
    monkeypatch.setattr(rd, "tran_point_seconds", lambda *a: ran.append("tran") or {})
    # the intact netlist passes this step (the fake agreement then gives no corner)
    assert rd.whole_netlist(full, "driver_n1") == text
    if how == "missing":
        full.unlink()
    elif how == "empty":
        full.write_text("")
    elif how == "no subckt":
        full.write_text(text.replace(".subckt driver_n1", "* .subckt driver_n1"))
    elif how == "cut before its .ends":
        full.write_text(text[:text.index(".ends")])
    else:
        full.write_text(text[:text.index(".ends") + 3])
    for old in ("driver_n1.red.spice", "reduce.json"):
        (build / "pex" / old).write_text("from an earlier run\n")
    assert rd.main(["--units", "1", "--build", str(build)]) == 1
    assert ran == []
    assert not (build / "pex" / "driver_n1.red.spice").exists() and not (build / "pex" / "reduce.json").exists()
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "FAILED: the full netlist" in err[0], err


# ------------------------------------------------------------ the benches use a reduction only where it agreed
def _reduced_with_verdict(tmp_path, ok=True):
    import json

    from kobias.provenance import record

    red = tmp_path / "pex" / "driver_n1.red.spice"
    red.parent.mkdir(parents=True, exist_ok=True)
    red.write_text(pr.reduce_netlist(_mesh_network()).text)
    (tmp_path / "pex" / "reduce.json").write_text(json.dumps(
        {"ok": ok, "problems": [] if ok else ["typ 27 C: kmin differs by 0.03 (limit 0.02)"],
         "outputs": record(reduced=red)}))
    return red


def test_the_extracted_view_runs_a_reduction_only_where_it_agreed(tmp_path):
    from kobias import benches as b
    from kobias import figures as fg

    red = _reduced_with_verdict(tmp_path)
    assert fg.reduction_verdict_problems(red) == []
    fg.check_view_netlist("extracted", red)  # R and C, a passing verdict of this very file
    red.write_text(red.read_text().replace("R0 ", "R0 ", 1) + "* edited after its verdict\n")
    with pytest.raises(b.BenchError, match="changed since it was judged"):
        fg.check_view_netlist("extracted", red)
    red = _reduced_with_verdict(tmp_path, ok=False)
    with pytest.raises(b.BenchError, match="agreement with the full network failed: typ 27 C: kmin"):
        fg.check_view_netlist("extracted", red)
    (tmp_path / "pex" / "reduce.json").unlink()
    with pytest.raises(b.BenchError, match="is missing"):
        fg.check_view_netlist("extracted", red)
    full = tmp_path / "pex" / "driver_n1.pex.spice"  # the full extraction (make pex-full) needs no verdict
    full.write_text(_mesh_network())
    assert fg.reduction_verdict_problems(full) == []
    fg.check_view_netlist("extracted", full)


def test_make_runs_the_benches_on_the_reduced_network_and_pex_full_on_the_full_one():
    import subprocess

    repo = __import__("pathlib").Path(__file__).resolve().parent.parent
    dry = subprocess.run(["make", "-n", "-C", str(repo), "N=8", "BUILD=/nokit/n8", "/nokit/n8/figures.json",
                          "-W", "/nokit/n8/pex/driver_n8.pex.spice"], capture_output=True, text=True,
                         stdin=subprocess.DEVNULL)
    lines = [ln for ln in dry.stdout.splitlines() if "-m kobias." in ln]
    assert any("-m kobias.reduction --units 8 --build /nokit/n8" in ln for ln in lines), dry.stdout
    fig = [ln for ln in lines if "-m kobias.figures" in ln]
    assert len(fig) == 1 and "--pex" not in fig[0], fig  # figures' default: the reduced netlist
    full = subprocess.run(["make", "-n", "-C", str(repo), "N=8", "BUILD=/nokit/n8", "pex-full"],
                          capture_output=True, text=True, stdin=subprocess.DEVNULL).stdout
    fig = [ln for ln in full.splitlines() if "-m kobias.figures" in ln]
    assert len(fig) == 1 and "--pex /nokit/n8/pex/driver_n8.pex.spice" in fig[0] and "--build /nokit/n8/pex-full" \
        in fig[0], full


def test_an_n_without_extracted_rows_is_held_at_typ(tmp_path, monkeypatch, capsys):
    """N=4 (no row names the extracted view): make N=4 still reduces its extraction, and
    the reduction is held against the full network at typ 27 C (not skipped)."""
    import json

    build = _build_with_full_netlist(tmp_path, 4)
    seen = []

    def fake_agreement(full, red, top, corners, run_root):
        seen.extend((c.name, c.temp, c.hbt) for c in corners)
        return [{"corner": c.name, "temp_c": c.temp, "full": _m(), "reduced": _m(), **rd.compare(_m(), _m())}
                for c in corners]

    monkeypatch.setattr(rd, "agreement", fake_agreement)
    monkeypatch.setattr(rd, "tran_point_seconds", lambda *a: {"cycles": 30, "points_per_cycle": 64,
                                                             "schematic_s": 1.0, "reduced_s": 2.0, "ratio": 2.0})
    assert rd.main(["--units", "4", "--build", str(build)]) == 0, capsys.readouterr().err
    assert seen == [("typ", 27.0, "hbt_typ")]
    doc = json.loads((build / "pex" / "reduce.json").read_text())
    assert doc["ok"] and [x["corner"] for x in doc["corners"]] == ["typ"]
    assert (build / "pex" / "driver_n4.red.spice").is_file()
