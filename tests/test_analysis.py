"""The hand analysis (kobias/analysis.py, estimates.py, hand_report.py) and the sizing it
drives: the linearization-bias paper's equations against literal numbers, the kit's card
numbers against the installed card, the hand bias point against .op, the scaling to N,
the report kept current, and the brief's planted fault R2/R3 off by 4x (the damage script
tests/faults/netlist_r2r3.py on a copy of the N=8 netlist) caught by the spec check."""
from __future__ import annotations

import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from kobias import analysis as an
from kobias import estimates as est
from kobias import hand_report as hr
from kobias import spec as sp
from kobias.netlist import write_hierarchy
from kobias.sizing import I_E2_UNIT, N_MAX, N_MIN, sizes_for
from kobias.tiler import driver, driver_resbias
from tests.faults import netlist_r2r3 as r2r3

REPO = Path(__file__).resolve().parent.parent
# "Design of 900 MHz SiGe Power Amplifier with Linearization Bias Circuit", by its file
PAPER = REPO.parent / "shared" / "refs" / "zhang-900mhz-sige-pa-linearization-bias.txt"
PAPER_TITLE = "Design of 900 MHz SiGe Power Amplifier with Linearization Bias Circuit"
TABLE2 = REPO / "tests" / "fixtures" / "linearization_bias_paper_table2.tsv"
CARD = "libs.tech/ngspice/models/sg13g2_hbt_mod.lib"
RES = "libs.tech/ngspice/models/resistors_mod.lib"
CORNERS = ("typ", "wcs", "bcs")


# ------------------------------------------------------------------ the paper
def test_table2_fixture_is_cut_from_the_reference():
    """The committed fixture is exactly what `make fixtures` cuts from Table 2 of the
    linearization-bias paper, found by its file name and its title line."""
    assert PAPER.is_file(), f"the linearization-bias paper is missing: {PAPER} not found"
    lines = PAPER.read_text().splitlines()
    assert PAPER_TITLE in lines, f"{PAPER} has no title line {PAPER_TITLE!r}"
    cut = subprocess.run(["make", "-s", "-C", str(REPO), "-n", "fixtures"], capture_output=True,
                         text=True, check=True).stdout
    sed = "sed -n '/^Table 2\\./,/stability improvement/p' ../shared/refs/" + PAPER.name
    assert sed in cut and f"> tests/fixtures/{TABLE2.name}" in cut, cut
    start = next(i for i, l in enumerate(lines) if l.startswith("Table 2."))
    end = next(i for i, l in enumerate(lines) if "stability improvement" in l and i > start)
    want = "".join(l + "\n" for l in lines[start:end + 1] if "\t" in l)
    assert TABLE2.read_text() == want


def test_fixtures_without_the_paper_stop_with_one_line(tmp_path):
    """`make fixtures` with the paper missing: exit 2, one line on stderr, the fixture
    untouched (never an empty cut)."""
    before = TABLE2.read_bytes()
    p = subprocess.run(["make", "-s", "-C", str(REPO), "fixtures", f"LINBIAS_PAPER={tmp_path / 'none.txt'}"],
                       capture_output=True, text=True)
    assert p.returncode == 2, (p.returncode, p.stdout, p.stderr)
    assert [l for l in p.stderr.splitlines() if l.startswith("kobias:")] == [
        f"kobias: the linearization-bias paper is missing: {tmp_path / 'none.txt'} not found"], p.stderr
    assert TABLE2.read_bytes() == before


def test_table2_reads_as_the_paper_prints_it():
    t = hr.read_table2()
    assert t == {"dvbe_resistor_v": (pytest.approx(-5.174e-3, abs=1e-9), pytest.approx(-4.378e-3, abs=1e-9)),
                 "dvbe_active_v": (pytest.approx(3.279e-3, abs=1e-9), pytest.approx(2.896e-3, abs=1e-9)),
                 "improvement": (pytest.approx(0.366, abs=1e-9), pytest.approx(0.339, abs=1e-9))}


def test_paper_equations_at_the_paper_values():
    """Against the products written out here: 43.87 uA x 100 ohm; 43.87/111 uA x 13.1 k x 3/2."""
    ev = an.paper_evaluation()
    assert ev["area_ratio_eq1"] == pytest.approx(13.1e3 / (111 * 100), rel=1e-12)
    assert ev["di_be1_a"] == pytest.approx(43.87e-6 / 111, rel=1e-12)
    assert ev["dvbe_resistor_v"] == pytest.approx(-4.387e-3, abs=1e-9)
    assert ev["dvbe_active_v"] == pytest.approx(1.5 * 43.87e-6 / 111 * 13.1e3 - 4.387e-3, abs=1e-9)
    assert ev["dvbe_active_v"] == pytest.approx(3.3792e-3, abs=1e-7)
    assert ev["dvbe2_eq18_v"] == pytest.approx(-7.7662e-3, abs=1e-7)
    assert ev["improvement"] == pytest.approx(1 - 3.3792 / 4.387, abs=1e-4)


def test_each_equation_alone():
    assert an.r3_eq1(13.1e3, 110, an.area_ratio_eq1(13.1e3, 100, 110)) == pytest.approx(100)
    assert an.vref_eq3(1e-3, 1e-16, 0.025) == pytest.approx(2 * 0.025 * math.log(1e13))
    assert an.i_r1_eq8(3.3, 1.6, 1e-6, 10e3, 1e3) == pytest.approx((3.3 - 1.6 - 0.01) / 1e3)
    assert an.vref2_eq20(1.0, 10e-6, 100, 40e-6) == pytest.approx(1.0 - 1e-3 - 4e-3)
    assert an.vref2_eq21(1.0, 10e-6, 13.1e3, 100, 0.4e-6, 40e-6) == pytest.approx(
        1.0 - 1e-3 + 1.5 * 0.4e-6 * 13.1e3 - 4e-3)
    # Eq. (18): the drive term alone, and its sign (V_be2 falls as di_be1 grows)
    a = an.vbe2_eq18(1.7, 3.3, 5e3, 13.1e3, 100, 1e-17, 0.0259, 0.85, 0.0)
    bb = an.vbe2_eq18(1.7, 3.3, 5e3, 13.1e3, 100, 1e-17, 0.0259, 0.85, 1e-6)
    assert bb - a == pytest.approx(-1.5e-6 * 13.1e3)
    assert an.vbe_stability_improvement(-4e-3, 1e-3) == pytest.approx(0.75)
    assert an.vbe_stability_improvement(-4e-3, -1e-3) == pytest.approx(0.75)


# ------------------------------------------------------------ the kit's card
def _card_value(text: str, name: str) -> str:
    m = re.search(rf"^\+\s*{name}\s*=\s*'?([^'\s]+)", text, re.M)
    assert m, name
    return m.group(1)


def test_card_numbers_are_the_installed_cards(pdk_root):
    """The numbers the hand analysis takes from the npn13G2 card and the rppd model."""
    card = (pdk_root / "ihp-sg13g2" / CARD).read_text(encoding="latin-1")
    card = card[card.index(".model npn13G2_NX_vbic"):]
    assert _card_value(card, "is").startswith("4.81E-17*(Nx*0.25)")
    assert float(_card_value(card, "nf")) == an.NPN.n_f == 1.018
    assert _card_value(card, "ibei").startswith("1.9E-19*(Nx*0.25)")
    assert float(_card_value(card, "nei")) == an.NPN.n_ei == 1.066
    assert _card_value(card, "ikf") == "0.009*(Nx*0.25)"
    assert _card_value(card, "re").startswith("7.13E+00*(4/Nx)")
    assert _card_value(card, "rbx").startswith("6.93E+00") and _card_value(card, "rbi").startswith("2.20E+01")
    assert (an.NPN.i_s4, an.NPN.i_bei4, an.NPN.i_kf4, an.NPN.r_e4) == (4.81e-17, 1.9e-19, 0.009, 7.13)
    assert an.NPN.r_b4 == pytest.approx(6.93 + 22.0)
    assert _card_value(card, "tf").startswith("2.08E-13") and est.TAU_F == 2.08e-13
    assert _card_value(card, "cje").startswith("8.418E-15") and est.CJE4 == 8.418e-15
    assert float(_card_value(card, "xis")) == est.XIS and float(_card_value(card, "ea")) == est.EA
    res = (pdk_root / "ihp-sg13g2" / RES).read_text(encoding="latin-1")
    rppd = res[res.index(".model res_rppd"):]
    assert float(_card_value(rppd, "tc1")) == est.RPPD_TC1 == 170e-6


@pytest.fixture(scope="module")
def pdk_root() -> Path:
    from kobias.kit import require_kit
    return Path(require_kit()["PDK_ROOT"])


# ---------------------------------------------------------------- the sizing
def test_every_n_sizes_and_scales():
    """R3 = R2 / ((h+1) N) (Eq. (1), area ratio N) between e2 and e3, T2 one emitter per
    unit in devices of at most 8, the bleed at e3 a fixed current per unit, the feed
    resistor R_FB 1/N up to its cap at small N, R4 and the stab_cell's ROS and RHS 1/N,
    C2's and CHS's area N, the clamp and its bypasses fixed, every rppd drawable."""
    from kobias.sizing import L_MIN_DRAWN, R3_W_MAX, R_FEED_MAX, R_FEED_UNIT, rppd_ohm
    s1 = sizes_for(1)
    for n in range(N_MIN, N_MAX + 1):
        s = sizes_for(n)
        assert sum(s.t2_parts) == n and max(s.t2_parts) <= 8 and len(s.t2_parts) == math.ceil(n / 8)
        assert s.r3_ohm == pytest.approx(s.r2_ohm / ((s.hfe_t2 + 1) * n), rel=1e-12)
        assert s.r3_ohm * n == pytest.approx(s1.r3_ohm, rel=1e-12)
        assert s.rb_ohm * n == pytest.approx(s1.rb_ohm, rel=0.01)
        assert s.r_feed_ohm == pytest.approx(min(R_FEED_UNIT / n, R_FEED_MAX), rel=1e-12)
        assert rppd_ohm(*s.rfb) == pytest.approx(s.r_feed_ohm, rel=0.01)
        assert rppd_ohm(s.r4_w, s.r4_l) * n == pytest.approx(rppd_ohm(s1.r4_w, s1.r4_l), rel=0.01)
        assert s.c2_w == s.c2_l and s.c2_w ** 2 / n == pytest.approx(s1.c2_w ** 2, rel=0.01)
        assert rppd_ohm(*s.ros) * n == pytest.approx(rppd_ohm(*s1.ros), rel=0.01)
        assert rppd_ohm(*s.rhs) * n == pytest.approx(rppd_ohm(*s1.rhs), rel=0.01)
        assert s.chs_side ** 2 / n == pytest.approx(s1.chs_side ** 2, rel=0.01)
        assert (s.t1_nx, s.t3_nx, s.rf_w, s.rf_l) == (1, 1, s1.rf_w, s1.rf_l)
        assert (s.ca_w, s.ca_l, s.cr_w, s.c1_w, s.c1_l, s.cf_w) == (s1.ca_w, s1.ca_l, s1.cr_w, s1.c1_w,
                                                                    s1.c1_l, s1.cf_w)
        # R1 from the loop: the same wherever R_FB scales as 1/N (N I_b4 R_FB the same)
        s16 = sizes_for(N_MAX)
        assert s.r2_ohm == s1.r2_ohm
        if R_FEED_UNIT / n <= R_FEED_MAX:
            assert s.r1_ohm == pytest.approx(s16.r1_ohm, rel=0.02)
        # the hand loop holds the units at the target with the base current on R_FB
        p = s.bias_point
        assert p.lift == pytest.approx(p.i_b1 * s.r2_ohm - n * I_E2_UNIT * s.r3_ohm
                                       - n * p.i_b4 * s.r_feed_ohm, rel=1e-9)
        for w, l in (s.r1, s.r2, s.r3, s.rb, s.rfb, s.ros, s.rhs, s.rt, s.rd, s.rs):
            assert l >= 0.5e-6 and w >= 0.5e-6
    # R2 is the smallest on its step that keeps R3 drawable at N=16 (64 um rppd at its
    # 0.5 um minimum: 3.06 ohm, with 1 % to spare)
    from kobias.sizing import R2_STEP
    r3_min = rppd_ohm(R3_W_MAX, L_MIN_DRAWN) * 1.01
    s16 = sizes_for(16)
    assert s16.r3_ohm >= r3_min > (s16.r2_ohm - R2_STEP) / ((s16.hfe_t2 + 1) * 16)
    assert s16.r3_ohm > 3.06 and s16.r3[0] == 64e-6


# ------------------------------------------------------ hand against .op
def _ops(jobs, tmp_path):
    """hand_report.dc_point for each (n, kind, corner), three at a time."""
    with ThreadPoolExecutor(max_workers=3) as ex:
        return list(ex.map(lambda j: hr.dc_point(j[0], j[1], tmp_path, j[2]), jobs))


def test_icq_per_unit_holds_over_n_and_the_hand_point(tmp_path):
    """Icq/N at N = 1, 4, 8, 16 (typ, .op) within +-5 % of N=1 (the issue's figure;
    measured +0.3 % at most); the hand unit current within 3 % of .op's (measured -0.1 to
    +0.3 %); the resistor-biased reference's units within 5 % of the active version's
    (measured -2.1 to -2.9 %)."""
    ns = (1, 4, 8, 16)
    act = _ops([(n, "active", "typ") for n in ns], tmp_path / "a")
    ref = _ops([(n, "resistor", "typ") for n in ns], tmp_path / "r")
    per = [a["icq_a"] / n for a, n in zip(act, ns)]
    for n, p, a, r in zip(ns, per, act, ref):
        assert abs(p / per[0] - 1) <= 0.05, (n, p, per[0])
        hand = sizes_for(n).bias_point.i_u * n
        assert abs(a["ichoke_a"] / hand - 1) <= 0.03, (n, a["ichoke_a"], hand)
        assert abs(r["ichoke_a"] / a["ichoke_a"] - 1) <= 0.05, (n, r["ichoke_a"], a["ichoke_a"])


# ------------------------------------- the brief's planted fault: the damage script
# tests/faults/netlist_r2r3.py draws R2 and/or R3 of the bias cell off their sized
# values in a COPY of a simulation netlist (a deliberate test bug; nothing in kobias/)
FAULT_SCRIPT = REPO / "tests" / "faults" / "netlist_r2r3.py"
FAULT_CASES = ({"r2": 4.0}, {"r2": 0.25}, {"r3": 4.0}, {"r3": 0.25}, {"r2": 4.0, "r3": 4.0})
_RPPD = re.compile(r"^X(R2|R3) (\S+ \S+ \S+) rppd w=([0-9.]+)u l=([0-9.]+)u m=1 b=0$")


def _bias_r2r3(text: str) -> dict[str, tuple[str, float, float]]:
    """R2 and R3 of the bias cell in a simulation netlist, read here (not by the damage
    script): name -> (nets, w, l)."""
    body = text.split("\n.subckt bias_cell ", 1)[1].split("\n.ends bias_cell", 1)[0]
    out: dict[str, tuple[str, float, float]] = {}
    for line in body.splitlines():
        m = _RPPD.match(line)
        if m:
            assert m.group(1) not in out, line
            out[m.group(1)] = (m.group(2), float(m.group(3)) * 1e-6, float(m.group(4)) * 1e-6)
    assert set(out) == {"R2", "R3"}, out
    return out


def _tag(faults: dict) -> str:
    return "_".join(f"{k}x{v:g}" for k, v in sorted(faults.items()))


def _damage(src: Path, dst: Path, faults: dict) -> Path:
    """The damage script with both factors given (a resistor not named keeps its own)."""
    return r2r3.damage(src, dst, r2=faults.get("r2", 1.0), r3=faults.get("r3", 1.0))


def test_fault_moves_only_the_drawn_resistor(tmp_path):
    """The damage script on a copy of each N's simulation netlist (N = 1..16, each fault
    of FAULT_CASES): only the bias cell's R2 / R3 lines change, each to its factor times
    its own resistance by sizing's rppd relation (within 1e-6), on the same nets; the
    length is changed, or the width where the length would fall under the kit's 0.5 um
    minimum (R3 / 4 at every N); the other resistor and the source netlist untouched."""
    from kobias.sizing import RPPD_L_MIN, RPPD_REND, RPPD_RSH, rppd_ohm
    assert FAULT_SCRIPT.read_text().startswith("# DELIBERATE TEST BUG: ")
    by_width = set()
    for n in range(N_MIN, N_MAX + 1):
        src = tmp_path / f"driver_n{n}.spice"
        text = write_hierarchy(driver(n), "sim")
        src.write_text(text)
        ok = _bias_r2r3(text)
        for faults in FAULT_CASES:
            dst = _damage(src, tmp_path / "bad" / f"n{n}_{_tag(faults)}.spice", faults)
            assert src.read_text() == text
            bad_text = dst.read_text()
            old, new = text.split("\n"), bad_text.split("\n")
            assert len(old) == len(new)
            assert {o.split()[0] for o, b in zip(old, new) if o != b} == {f"X{k.upper()}" for k in faults}
            bad = _bias_r2r3(bad_text)
            for name in ("R2", "R3"):
                k = faults.get(name.lower(), 1.0)
                (nets0, w0, l0), (nets1, w1, l1) = ok[name], bad[name]
                assert nets1 == nets0
                assert rppd_ohm(w1, l1) == pytest.approx(k * rppd_ohm(w0, l0), rel=1e-6), (n, name, faults)
                if k == 1.0:
                    assert (w1, l1) == (w0, l0)
                    continue
                l_same_w = (k * rppd_ohm(w0, l0) - 2 * RPPD_REND / w0) * (w0 + 6e-9) / RPPD_RSH
                if l_same_w >= RPPD_L_MIN:
                    assert w1 == w0 and l1 != l0, (n, name, faults)
                else:
                    assert l1 == l0 and w1 > w0, (n, name, faults)
                    by_width.add((name, k))
    assert by_width == {("R3", 0.25)}


def test_damage_script_refuses_a_netlist_without_r2(tmp_path):
    """A netlist without the bias cell (the resistor-biased reference), without R2, with
    R2 twice or in another form, factors that are no fault, a copy onto its source: each
    raises DamageError and writes nothing; `python tests/faults/netlist_r2r3.py` says so
    in one line with exit 2, and on the N=8 netlist writes what damage() writes."""
    import sys
    text = write_hierarchy(driver(8), "sim")
    r2 = next(l for l in text.split("\n") if l.startswith("XR2 "))
    bad_netlists = {
        "resistor_biased": write_hierarchy(driver_resbias(8), "sim"),
        "no_r2": text.replace(r2 + "\n", ""),
        "two_r2": text.replace(r2 + "\n", r2 + "\n" + r2 + "\n"),
        "r2_in_metres": text.replace(r2, re.sub(r"w=([0-9.]+)u", lambda m: f"w={float(m.group(1)) * 1e-6:g}", r2)),
    }
    assert all(t != text for t in bad_netlists.values())
    for name, t in bad_netlists.items():
        src, dst = tmp_path / f"{name}.spice", tmp_path / "out" / f"{name}.spice"
        src.write_text(t)
        with pytest.raises(r2r3.DamageError):
            r2r3.damage(src, dst)
        assert not dst.exists(), name
    good = tmp_path / "driver_n8.spice"
    good.write_text(text)
    for faults in ({"r2": 1.0, "r3": 1.0}, {"r2": 0.0}, {"r2": -4.0}, {"r3": float("nan")}):
        with pytest.raises(r2r3.DamageError):
            r2r3.damage(good, tmp_path / "out" / "f.spice", **faults)
    with pytest.raises(r2r3.DamageError):
        r2r3.damage(good, good)
    assert good.read_text() == text and not (tmp_path / "out" / "f.spice").exists()
    p = subprocess.run([sys.executable, str(FAULT_SCRIPT), str(tmp_path / "no_r2.spice"), str(tmp_path / "c.spice")],
                       capture_output=True, text=True)
    assert p.returncode == 2 and len(p.stderr.splitlines()) == 1, (p.returncode, p.stderr)
    assert "XR2" in p.stderr and not (tmp_path / "c.spice").exists()
    p = subprocess.run([sys.executable, str(FAULT_SCRIPT), str(good), str(tmp_path / "c.spice")],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    assert (tmp_path / "c.spice").read_text() == r2r3.damage_text(text, r2=4.0, r3=1.0) != text


def _icq_figures(results, corners) -> dict:
    return {"icq_ma": [{"value": r["icq_a"] * 1e3, "unit": "mA",
                        "conditions": {"units": 8, "corner": c, "temp_c": 27, "view": "schematic"}}
                       for r, c in zip(results, corners)]}


@pytest.mark.parametrize("faults, row_id", [
    ({}, None),
    ({"r2": 4.0}, "icq_ma"),  # R2 x4: Eq. (1)'s drops unbalanced, Icq over 12 mA
    ({"r2": 0.25}, "icq_floor_ma"),  # R2 / 4: Icq under the OP1dB floor
    ({"r2": 4.0, "r3": 4.0}, "icq_ma"),  # both x4
])
def test_r2_off_by_4x_moves_icq_past_its_row(tmp_path, faults, row_id):
    """Through the spec check at N=8, typ/wcs/bcs (.op, dc_op.sp): the nominal netlist is
    inside both Icq rows; each fault, the damage script on a copy of it, puts the worst
    corner past the named row (the value, not coverage). Measured (typ/wcs/bcs, mA):
    nominal 10.44/10.62/10.51; R2 x4 16.89/19.45/14.77; R2 / 4 8.77/8.15/9.45; both x4
    15.16/17.78/12.97. (R3 x4 alone: 9.00/9.28/8.95, R3 / 4 alone: 10.81/10.95/10.94,
    inside both rows: that item stays unbuilt in NOT-YET-MET.)"""
    src = tmp_path / "driver_n8.spice"
    src.write_text(write_hierarchy(driver(8), "sim"))
    net = _damage(src, tmp_path / "damaged" / src.name, faults) if faults else src
    with ThreadPoolExecutor(max_workers=3) as ex:
        res = list(ex.map(lambda c: hr.dc_op(net, "driver_n8", tmp_path / f"op_{c}", c), CORNERS))
    rep = sp.check(sp.load_spec(), _icq_figures(res, CORNERS), 8)
    by = {r.row.id: r for r in rep.results}
    for rid in ("icq_ma", "icq_floor_ma"):
        r = by[rid]
        assert r.value is not None and r.missing  # schematic only: extracted not run here
        assert r.row.inside(r.value) == (rid != row_id), (rid, r.value, faults)
        assert r.status == sp.NOT_MET  # never PASS with a view missing


# ------------------------------------------------------------ the milestone
def test_spec_estimates_are_the_analysis():
    """Each row's milestone estimate in the spec is what kobias/estimates.py computes now."""
    s = sizes_for(8)
    now = {"gain_db": est.gain_db(s)[0], "op1db_dbm": est.op1db_dbm(s)[0],
           "nf_db": est.nf_db(s)[0], "icq_ma": est.icq_ma(s)[0],
           "kmin": est.kmin_with_shunt(s)[0], "vbe_shift_reduction_pct": est.vbe_shift_reduction_pct(s)[0],
           "pae_p1db_pct": est.pae_p1db_pct(s)[0], "ampm_p1db_deg": est.ampm_p1db_deg(s)[0],
           "icq_drift_pct": est.icq_drift_pct(s)[0], "area_um2": est.area_um2(s)[0]}
    spec = sp.load_spec()
    for rid, v in now.items():
        e = spec.row(rid).milestone.estimate
        assert e == pytest.approx(v, rel=0.01, abs=0.06), (rid, e, v)
    # and the OP1dB estimate is what the Icq floor rests on: 2 P / (VCC - V_knee) + T2
    p = 1e-3 * 10 ** (6.0 / 10)
    floor = (2 * p / (1.5 - 0.5) + 8 * 95e-6) * 1e3
    assert floor == pytest.approx(8.72, abs=0.01) and spec.row("icq_floor_ma").limit == 8.8


def test_hand_gain_and_nf_agree_with_the_survey():
    """The hand gain and NF of the network as sized against the committed N=8 survey
    (schematic, typ): gain within 1.0 dB, NF within 0.5 dB (measured 24.92 against 24.66
    dB and 4.23 against 4.35 dB), and the largest noise generator after the source is the
    feed resistor R_FB in both."""
    import json
    rec = json.loads((REPO / "docs" / "survey_n8.json").read_text())
    s = sizes_for(8)
    assert abs(est.gain_db(s)[0] - rec["gain_db"]) <= 1.0, (est.gain_db(s)[0], rec["gain_db"])
    assert abs(est.nf_db(s)[0] - rec["nf_db"]) <= 0.5, (est.nf_db(s)[0], rec["nf_db"])
    terms = est.noise_terms(s)
    assert max(terms, key=terms.get) == "R_FB", terms
    shares = {k: v for k, v in rec["noise_share_pct"].items() if k != "rs"}
    assert max(shares, key=shares.get).endswith(".xrfb.nr1"), shares


def test_network_terms_and_the_gain_recomputed_from_them():
    """The input network's pieces and the gain formula recomputed from them here: the
    feed is R_FB plus e3's small impedance (RF-low), CHS keeps RHS off the band, ROS
    takes 20 log(1 + R_L/R_OS) of the gain, and the shares of the input power add to 1."""
    from kobias.sizing import rppd_ohm
    s = sizes_for(8)
    net = est.input_network(s)
    r_fb = rppd_ohm(*s.rfb)
    assert abs(net.z_e3) < 0.2 * r_fb and abs(1 / net.y_fb - r_fb) < 0.2 * r_fb
    assert abs(1 / net.y_hs) > 5 * rppd_ohm(*s.rhs)
    assert sum(net.shares().values()) == pytest.approx(1.0, abs=1e-9)
    u = est.unit_model(s, s.bias_point.i_u)
    w = 2 * math.pi * est.F0
    r_l, r_os = est.load_line(s), est.r_os(s)
    y_base = s.n * u.y_in(w) + net.y_fb + net.y_c1
    y_in = net.y_hs + 1 / (net.z_ser + 1 / y_base)
    t = 1 / (1 + net.z_ser * y_base)
    g = abs(s.n * u.y21(w) * t) ** 2 * r_l / y_in.real * (r_os / (r_os + r_l)) ** 2
    assert est.gain_db(s)[0] == pytest.approx(10 * math.log10(g), abs=1e-9)
    no_ros = 10 * math.log10(g / (r_os / (r_os + r_l)) ** 2)
    assert no_ros - est.gain_db(s)[0] == pytest.approx(20 * math.log10(1 + r_l / r_os), abs=1e-9)
    assert est.nf_db(s)[0] == pytest.approx(10 * math.log10(1 + sum(est.noise_terms(s).values())), abs=1e-12)


def test_committed_report_is_current(tmp_path):
    """docs/hand_analysis.md is what `make analysis` writes now (it runs the .op and the
    DC check again)."""
    text = hr.build(tmp_path, 3)
    assert (REPO / "docs" / "hand_analysis.md").read_text() == text + "\n"
    for must in ("Table 2 calculated", "| 16 | 8+8 |", "| 8 | 10.5", "## 5. Gain and NF", "## 6. First milestone"):
        assert must in text, must


def test_analysis_without_the_kit_says_nokit(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert hr.main(["--run-dir", str(tmp_path / "run")]) == 2
    assert "nokit" in capsys.readouterr().err
    assert not (tmp_path / "run").exists()


def test_committed_survey_is_of_the_current_design(tmp_path):
    """docs/survey_n8.json (make survey) simulated the N=8 netlist the sizing writes now."""
    import json

    from kobias.provenance import sha256_file
    rec = json.loads((REPO / "docs" / "survey_n8.json").read_text())
    for key, cell in (("netlist", driver(8)), ("netlist_resistor", driver_resbias(8))):
        p = tmp_path / f"{cell.name}.spice"
        p.write_text(write_hierarchy(cell, "sim"))
        assert rec[key]["sha256"] == sha256_file(p), f"{key}: run `make survey`"
    assert (rec["units"], rec["view"], rec["corner"]["name"], rec["short"]) == (8, "schematic", "typ", False)


def test_kobias_analysis_command_is_the_report(tmp_path, monkeypatch, capsys):
    """`kobias analysis` runs the same report (here: stops on a missing kit, exit 2)."""
    from kobias import cli
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert cli.main(["analysis", "--run-dir", str(tmp_path / "run")]) == 2
    assert "nokit" in capsys.readouterr().err


def test_hand_op1db_is_the_smaller_swing_term_by_term(monkeypatch):
    """estimates.op1db_terms (issue 25): the knee is the sum of its three terms, OP1dB the
    power of the smaller of the two swings, and a lower cascode gate puts the cascode's
    triode drop up (the knee term the bench's VCAS moved)."""
    s = sizes_for(8)
    t = est.op1db_terms(s)
    assert t["v_knee_v"] == pytest.approx(t["v_ce_sat_v"] + t["v_ballast_v"] + t["v_cascode_v"], abs=1e-12)
    assert t["op1db_dbm"] == min(t["p_current_dbm"], t["p_knee_dbm"]) == est.op1db_dbm(s)[0]
    p = lambda v: 10 * math.log10(v ** 2 / (2 * t["r_load_ohm"]) / 1e-3)  # noqa: E731
    assert t["p_current_dbm"] == pytest.approx(p(t["v_swing_current_v"]), abs=1e-12)
    assert t["p_knee_dbm"] == pytest.approx(p(1.5 - t["v_knee_v"]), abs=1e-12)
    monkeypatch.setattr(est, "VCAS", 1.8)
    low = est.op1db_terms(s)
    assert low["v_cascode_v"] > t["v_cascode_v"] and low["v_knee_v"] > t["v_knee_v"]
