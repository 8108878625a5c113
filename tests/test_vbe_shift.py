"""The V_BE-shift reduction against the resistor-biased reference (kobias/vbe_shift.py).

(a) the reduction on synthetic points: known numbers, the lowest over the step counts
    (unequal counts in both orders), and the hold refusing a flipped sign or no shift;
(b) the planted fault tests/faults/src_vbe_sign.patch (the measured dV_BE's sign
    flipped in a copy of the source) fails the hold, where the unpatched source passes;
(c) ngspice on the N=8 schematic reference: its Icq trimmed within 1 % of the driver's
    at typ and wcs, K and mu above 1, and at typ (64 points per cycle, -30 and -10 dBm)
    its V_BE falls, by more than the active driver's, and the hold holds;
(d) the reference without its stab_cell is refused for K.
"""
from __future__ import annotations

import json
import subprocess
import sys

import pytest

from kobias import benches as b
from kobias import largesignal as ls
from kobias import vbe_shift as vs
from kobias.netlist import write_hierarchy
from kobias.sizing import sizes_for
from kobias.tiler import driver
from tests.faults import HERE, REPO, run_module, source_copy

N = 8
PINS = vs.PINS_DBM
FAULT = HERE / "src_vbe_sign.patch"


# ------------------------------------------------------------------ synthetic points
def point(pin: float, ppc: int, vbe: float, vline: float, i_vcc: float, i_vbias: float) -> dict:
    return ls.Point(pin_dbm=pin, ppc=ppc, cycles=30, gain_db=20.0, pout_dbm=pin + 20.0, phase_deg=0.0,
                    harmonics_dbc=[-40.0, -50.0], vout_v=1.5, vline_v=vline, vbe_v=vbe, i_vcc_a=i_vcc,
                    i_vbias_a=i_vbias, i_vcas_a=0.0, i_choke_a=i_vcc, pdc_w=0.02, fourier_db=pin + 20.0).as_dict()


def pair(ppc: int, dvbe: float, dline: float, di_vcc: float, di_vbias: float) -> list[dict]:
    """The two Pin points of one version at one step count, the shifts as given."""
    return [point(PINS[0], ppc, 0.850, 0.900, 10.5e-3, 1.2e-3),
            point(PINS[1], ppc, 0.850 + dvbe, 0.900 + dline, 10.5e-3 + di_vcc, 1.2e-3 + di_vbias)]


# Currents of the typ run's size (N=8): the reference's feed rises 28.8 uA (di_be2 79 uA
# through the divider), the supplies' DC currents 1.6 mA (reference) and 2.4 mA (active);
# the hold then predicts about -71.6 mV (resistor) and -29.2 mV (active).
RES_DI_VBIAS, RES_DI_VCC, ACT_DI_VCC = 28.8e-6, 1.6e-3, 2.4e-3


def reference_of(dvbe_by_ppc: dict[int, float]) -> dict:
    return {"points": {str(q): pair(q, v, v + 8e-3, RES_DI_VCC, RES_DI_VBIAS) for q, v in dvbe_by_ppc.items()}}


def active_of(dvbe_by_ppc: dict[int, float]) -> dict:
    return {str(q): pair(q, v, v + 11e-3, ACT_DI_VCC, 0.0) for q, v in dvbe_by_ppc.items()}


def test_predictions_the_synthetic_points_are_built_on():
    s = sizes_for(N)
    a = {"dvbe_v": -0.0288, "dline_v": -0.0178, "di_vcc_a": ACT_DI_VCC, "di_vbias_a": 0.0}
    r = {"dvbe_v": -0.072, "dline_v": -0.064, "di_vcc_a": RES_DI_VCC, "di_vbias_a": RES_DI_VBIAS}
    h = vs.hold(a, r, N)
    di = RES_DI_VBIAS * (1 + s.rt_ohm / s.rd_ohm)
    assert h["di_be2_a"] == pytest.approx(di, rel=1e-12)
    assert h["eq20_mv"] == pytest.approx(-1e3 * di * s.ref_source_ohm, rel=1e-12)
    assert h["eq21_mv"] == pytest.approx(1e3 * (1.5 * di / (s.hfe_t2 + 1) * s.r2_ohm - di * (s.r3_ohm + s.r_feed_ohm)),
                                         rel=1e-12)
    rows = {x["what"]: x for x in h["rows"]}
    pred_res = h["eq20_mv"] - 1e3 * (RES_DI_VCC + di) / N * s.rbal_ohm
    pred_act = h["eq21_mv"] - 1e3 * ACT_DI_VCC / N * s.rbal_ohm
    assert rows["dV_BE(resistor) vs Eq. (20) - d(I_E) R_bal"]["predicted_mv"] == pytest.approx(pred_res, rel=1e-12)
    assert rows["dV_BE(active) vs Eq. (21) - d(I_E) R_bal"]["predicted_mv"] == pytest.approx(pred_act, rel=1e-12)
    assert -75 < pred_res < -68 and -32 < pred_act < -26, (pred_res, pred_act)
    assert [x["what"] for x in h["rows"] if x["checked"]] == ["dV_BE(resistor) vs Eq. (20) - d(I_E) R_bal",
                                                              "dV_BE(active) vs Eq. (21) - d(I_E) R_bal"]
    assert h["ok"]


def test_reduction_known_numbers():
    assert vs.reduction_pct(-0.020, -0.050) == pytest.approx(60.0, abs=1e-12)
    assert vs.reduction_pct(0.020, -0.050) == pytest.approx(60.0, abs=1e-12)  # sizes: the hold judges signs
    r = vs.reduction(active_of({64: -0.0288}), reference_of({64: -0.072}), N)
    assert r["vbe_shift_reduction_pct"] == pytest.approx(60.0, abs=1e-9)
    v = r["by_ppc"]["64"]
    assert v["dvbe_active_mv"] == pytest.approx(-28.8, abs=1e-9)
    assert v["dvbe_resistor_mv"] == pytest.approx(-72.0, abs=1e-9)
    assert v["dline_active_mv"] == pytest.approx(-17.8, abs=1e-9)
    assert v["dline_resistor_mv"] == pytest.approx(-64.0, abs=1e-9)
    assert r["worst_ppc"] == 64 and r["spread_pct"] == 0 and r["hold_ok"]


@pytest.mark.parametrize("order", ["coarse_lower", "fine_lower"])
def test_the_figure_is_the_lowest_over_step_counts(order):
    """60 % at one step count and 50 % at the other, in both orders: the figure is 50 %
    and names its count (a max in place of the min reads 60 %)."""
    at60, at50 = -0.0288, -0.036  # against -72 mV
    act = {64: at50, 256: at60} if order == "coarse_lower" else {64: at60, 256: at50}
    r = vs.reduction(active_of(act), reference_of({64: -0.072, 256: -0.072}), N)
    assert r["vbe_shift_reduction_pct"] == pytest.approx(50.0, abs=1e-9)
    assert r["worst_ppc"] == (64 if order == "coarse_lower" else 256)
    assert r["spread_pct"] == pytest.approx(10.0, abs=1e-9)
    assert sorted(round(v["reduction_pct"], 9) for v in r["by_ppc"].values()) == [50.0, 60.0]


def test_only_step_counts_in_both_count():
    r = vs.reduction(active_of({64: -0.0288, 256: -0.036, 1024: -0.070}), reference_of({64: -0.072, 256: -0.072}), N)
    assert sorted(r["by_ppc"]) == ["256", "64"] and r["vbe_shift_reduction_pct"] == pytest.approx(50.0, abs=1e-9)
    with pytest.raises(b.BenchError, match="no step count in both"):
        vs.reduction(active_of({1024: -0.03}), reference_of({64: -0.072}), N)


@pytest.mark.parametrize("which, dvbe", [("active", +0.0288), ("resistor", +0.072),  # sign flipped
                                         ("active", -0.0005), ("resistor", -0.0005),  # no shift
                                         ("active", -0.070), ("resistor", -0.160)])  # past a factor of 2
def test_the_hold_refuses(which, dvbe):
    act, res = {64: -0.0288}, {64: -0.072}
    (act if which == "active" else res)[64] = dvbe
    with pytest.raises(vs.HoldError, match=f"dV_BE\\({which}\\)") as e:
        vs.reduction(active_of(act), reference_of(res), N)
    assert not e.value.result["hold_ok"] and "64" in e.value.result["by_ppc"]  # the record, not a figure


def test_the_hold_refuses_a_reference_feed_that_does_not_rise():
    ref = reference_of({64: -0.072})
    for p in ref["points"]["64"]:
        p["i_vbias_a"] = 1.2e-3
    with pytest.raises(vs.HoldError, match="not positive"):
        vs.reduction(active_of({64: -0.0288}), ref, N)


# ------------------------------------------------------------ (b) the planted fault
def test_flipped_sign_of_dvbe_fails_the_hold(tmp_path):
    """src_vbe_sign.patch flips the measured dV_BE's sign in shift(): the reduction (of
    sizes) would read the same, the hold must refuse it. The same points pass the
    unpatched source's hold."""
    rec = tmp_path / "points.json"
    rec.write_text(json.dumps({"active": active_of({64: -0.0288}), "reference": reference_of({64: -0.072}), "n": N}))
    good = subprocess.run([sys.executable, "-m", "kobias.vbe_shift", "--hold", str(rec)], cwd=REPO,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert good.returncode == 0, good.stderr
    assert "vbe_shift_reduction_pct 60.00 %" in good.stdout
    copy = source_copy(tmp_path / "src", FAULT)
    assert "DELIBERATE TEST BUG" in (copy / "kobias" / "vbe_shift.py").read_text()
    bad = run_module(copy, "kobias.vbe_shift", "--hold", str(rec))
    assert bad.returncode == 1, (bad.returncode, bad.stdout, bad.stderr)
    assert "HOLD FAILED" in bad.stderr and "dV_BE(resistor)" in bad.stderr and "dV_BE(active)" in bad.stderr
    assert "ratio -" in bad.stderr  # the sign, not the size


# ------------------------------------------------------------------- (c), (d) ngspice
def corner(name: str) -> b.Corner:
    from kobias.figures import corner_of
    from kobias.spec import load_spec

    return corner_of(load_spec(), name, b.TYPICAL.temp)


@pytest.fixture(scope="module")
def active(tmp_path_factory):
    """The N=8 driver's schematic netlist, and its .op (typ and wcs) and typ match."""
    d = tmp_path_factory.mktemp("active")
    net = d / f"driver_n{N}.spice"
    net.write_text(write_hierarchy(driver(N), "sim"))
    top = f"driver_n{N}"
    ops = {c: b.dc_supplies(d / c / "dc_op", net, top, corner(c)) for c in ("typ", "wcs")}
    f, s = b.sparams(d / "typ" / "sp", net, top, corner("typ"))
    m = b.design_match(b.interp_s(f, s, b.F0), b.F0, ops["typ"]["ichoke_a"])
    return {"dir": d, "netlist": net, "top": top, "op": ops, "match": m}


def test_reference_trimmed_stable_and_shifted_more_than_the_driver(active, tmp_path):
    typ = corner("typ")
    target = active["op"]["typ"]["icq_a"]
    ref = vs.reference_measure(tmp_path / "ref_typ", N, typ, target, {64: PINS})
    assert abs(ref["icq_a"] / target - 1) <= vs.ICQ_MATCH_TOL and abs(ref["icq_rel"]) <= vs.ICQ_MATCH_TOL
    assert abs(ref["trim_runs"][0][1]) > vs.ICQ_MATCH_TOL  # the bench's 2.5 V alone is not the driver's Icq
    assert ref["supplies"] == {"vbias": ref["vbias_v"]}
    assert ref["kmin"] > 1 and ref["mu_min"] > 1
    assert ref["netlist"]["sha256"] and (tmp_path / "ref_typ" / f"driver_res_n{N}.spice").exists()
    json.dumps(ref)  # JSON-able
    res = ref["points"]["64"]
    assert [p["pin_dbm"] for p in res] == list(PINS)
    # the driver at the same corner and step count, on its own match
    net = b.networks(active["match"])
    act = [ls.run_point(tmp_path / "act" / f"pin{p:+g}dBm", active["netlist"], active["top"], typ, net,
                        ls.SCHEMATIC_PROBES, p, 64).as_dict() for p in PINS]
    d_res, d_act = res[1]["vbe_v"] - res[0]["vbe_v"], act[1]["vbe_v"] - act[0]["vbe_v"]
    assert d_res < 0 and d_act < 0, (d_res, d_act)
    assert abs(d_res) > abs(d_act), (d_res, d_act)
    r = vs.reduction({"64": act}, ref, N)  # the hold holds on ngspice's own numbers
    assert r["hold_ok"] and r["vbe_shift_reduction_pct"] == pytest.approx(100 * (1 - abs(d_act) / abs(d_res)))


def test_reference_trimmed_at_wcs(active, tmp_path):
    target = active["op"]["wcs"]["icq_a"]
    ref = vs.reference_measure(tmp_path / "ref_wcs", N, corner("wcs"), target, {})
    assert abs(ref["icq_a"] / target - 1) <= vs.ICQ_MATCH_TOL
    assert ref["kmin"] > 1 and ref["mu_min"] > 1 and ref["points"] == {}


def test_trim_reaches_a_target_it_is_given(tmp_path):
    """Not only the driver's Icq: 9 mA at typ."""
    ref_net = vs.reference_netlist(tmp_path, N)
    t = vs.trim_vbias(tmp_path / "trim", ref_net, f"driver_res_n{N}", corner("typ"), 9e-3)
    assert abs(t["op"]["icq_a"] / 9e-3 - 1) <= vs.ICQ_MATCH_TOL and t["vbias_v"] < b.VBIAS


def test_reference_without_its_stab_cell_is_refused_for_k(active, tmp_path):
    full = vs.reference_netlist(tmp_path, N)
    lines = full.read_text().splitlines()
    assert sum(ln.startswith("XS ") for ln in lines) == 1
    bare = tmp_path / "no_stab.spice"
    bare.write_text("\n".join(ln for ln in lines if not ln.startswith("XS ")) + "\n")
    with pytest.raises(b.BenchError, match="may oscillate is no reference"):
        vs.measure_netlist(tmp_path / "run", bare, f"driver_res_n{N}", corner("typ"), active["op"]["typ"]["icq_a"],
                           {64: PINS})


def test_probe_nodes_are_checked(tmp_path):
    net = vs.reference_netlist(tmp_path, N)
    top = f"driver_res_n{N}"
    assert vs.has_node(net, top, "base") and vs.has_node(net, top, "xu0.emit")
    assert not vs.has_node(net, top, "xu0.nothere") and not vs.has_node(net, top, "xu99.emit")
