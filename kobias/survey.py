"""Survey of an N-unit driver (schematic, typical, 27 C): the figures of the spec's binding
rows for the first milestone. icq_ma, gain_db, kmin as kobias.figures has them (.op of the
whole 1.5 V supply; GT of the .sp S-parameters with benches.design_match's ideal match;
min K over 0.1-5 GHz). nf_db: kobias.benches.noise_figure, the figures pipeline's NF bench
(benches/noise.sp: .noise from 50 ohm through ideal L-C networks realising the match, F =
output noise / the source resistor's share, referred to a 290 K source); second measure
from sp's noise parameters (benches/sp_noise.sp) at the same source impedance. op1db_dbm:
benches/pin_sweep.sp, .tran Pin sweep through the same networks, settled single-bin DFT
over whole cycles, 1 dB below the -30 dBm gain. vbe_shift_reduction_pct: mean
v(xdut.base) at -30 and -10 dBm, the active driver against tiler.driver_resbias, each with
its own match. A failed bench, or an unsettled point a figure needs, is an error.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

import numpy as np

from . import benches as b
from .netlist import write_hierarchy
from .provenance import sha256_file
from .sizing import units_arg
from .tiler import driver, driver_resbias

F0, R0 = b.F0, 50.0
MAX_NGSPICE = 3  # ngspice runs at once (one thread each), each in its own folder under OUT
PPC, WINDOW = 64, 10  # points per cycle (T/64: kit notes, adequate below saturation); cycles per window
CYCLES = (40, 80, 160, 320)  # run lengths tried in turn until the last two windows agree
# last window against the one before: fundamental Pout, mean base voltage (at the V_BE-shift
# points only), mean output voltage (the DC feed has settled)
SETTLED_DB, SETTLED_VB_V, SETTLED_VOUT_V = 0.05, 1e-4, 1e-3
PIN_START_DBM, PIN_STOP_DBM, VB_PINS = -30.0, 4.0, (-30.0, -10.0)  # VB_PINS: the V_BE-shift row


# The ideal match's networks and the NF benches are the figures pipeline's own
# (kobias.benches: networks, noise_figure, nf_from_noise_parameters).
networks = b.networks


def design(run: Path, netlist: Path, top: str, corner: b.Corner) -> dict:
    """Icq, S-parameters, K and the ideal match, as kobias.figures.measure_view has them."""
    op = b.dc_supplies(run / "dc_op", netlist, top, corner)
    f, s = b.sparams(run / "sp", netlist, top, corner)
    k, m = b.rollett_k(s), b.design_match(b.interp_s(f, s, F0), F0, op["ichoke_a"])
    return {"op": op, "kmin": float(np.min(k)), "kmin_f_hz": float(f[int(np.argmin(k))]), "match": m}


def _window(a: np.ndarray, end_cycle: int, ppc: int, vamp: float) -> tuple[float, float, float]:
    """(GT = 4 |V1(q)/Vamp|^2 dB, V1 the f0 bin; mean v(base); mean v(out)) of a window."""
    t, eps = a[:, 0], 1e-3 / (F0 * ppc)
    sel = (t >= (end_cycle - WINDOW) / F0 - eps) & (t < end_cycle / F0 - eps)
    n = int(np.count_nonzero(sel))
    if n != WINDOW * ppc:
        raise b.BenchError(f"pin_sweep: {n} samples in {WINDOW} cycles, expected {WINDOW * ppc}")
    v1 = 2 / n * np.sum(a[sel, 1] * np.exp(-2j * math.pi * F0 * t[sel]))
    return 10 * math.log10(4 * abs(v1) ** 2 / vamp ** 2), float(a[sel, 3].mean()), float(a[sel, 5].mean())


def tran_point(run: Path, netlist: Path, top: str, corner: b.Corner, net: dict, pin: float, ppc: int = PPC) -> dict:
    """One Pin, run CYCLES[0], [1], ... cycles long until its last two windows agree."""
    vamp = math.sqrt(8 * R0 * 1e-3 * 10 ** (pin / 10))
    for cycles in CYCLES:
        b.run_deck("pin_sweep.sp", (rd := run / f"{cycles}cyc"), netlist, top, corner, f0=F0, vamp=f"{vamp:.9e}",
                   pin_dbm=pin, ppc=ppc, step=f"{1 / (F0 * ppc):.9e}", tstop=f"{cycles / F0:.9e}", **net)
        a = np.loadtxt(rd / "result.txt", ndmin=2)
        if a.shape[1] != 6 or not np.all(np.isfinite(a)):
            raise b.BenchError(f"pin_sweep {rd}: bad or non-finite data")
        (g0, vb0, vo0), (g, vb, vo) = (_window(a, cycles - k * WINDOW, ppc, vamp) for k in (1, 0))
        settled = (abs(g - g0) <= SETTLED_DB and abs(vo - vo0) <= SETTLED_VOUT_V
                   and (pin not in VB_PINS or abs(vb - vb0) <= SETTLED_VB_V))
        if settled:
            break
    return {"pin_dbm": pin, "gain_db": g, "pout_dbm": pin + g, "vb_v": vb, "vout_v": vo, "cycles": cycles,
            "settled": settled, "last_change_db": g - g0, "last_change_vb_v": vb - vb0}


def _compressed(ref: dict, p: dict) -> bool:
    return p["settled"] and p["gain_db"] - ref["gain_db"] <= -1


def _cross(g_ref: float, lo: dict, hi: dict) -> float:
    """Pout where the gain, linear in Pin through lo and hi, is g_ref - 1 dB."""
    c0, c1 = lo["gain_db"] - g_ref, hi["gain_db"] - g_ref
    return lo["pin_dbm"] + (-1 - c0) / (c1 - c0) * (hi["pin_dbm"] - lo["pin_dbm"]) + g_ref - 1


def op1db(pts: list[dict]) -> float:
    """Pout 1 dB below the first (-30 dBm) point's gain, between settled neighbours."""
    if not pts[0]["settled"]:
        raise b.BenchError(f"pin_sweep: the reference point {pts[0]['pin_dbm']:+g} dBm did not settle")
    for lo, hi in zip(pts, pts[1:]):
        if _compressed(pts[0], hi):
            if not lo["settled"]:
                raise b.BenchError(f"pin_sweep: 1 dB compression next to the unsettled {lo['pin_dbm']:+g} dBm")
            return _cross(pts[0]["gain_db"], lo, hi)
    raise b.BenchError(f"pin_sweep: no settled point 1 dB compressed up to {pts[-1]['pin_dbm']:+g} dBm in")


def vbe_shift(active: list[dict], resistor: list[dict]) -> dict:
    """dVB = VB(-10 dBm) - VB(-30 dBm) of each driver, and 100 (1 - |dVB active| / |dVB resistor|)."""
    d = {}
    for key, two in (("active", active), ("resistor", resistor)):
        if not all(p["settled"] for p in two) or two[1]["vb_v"] == two[0]["vb_v"]:
            raise b.BenchError(f"{key}: no settled base-voltage shift at {VB_PINS} dBm: {two}")
        d[f"dvb_{key}_mv"] = 1e3 * (two[1]["vb_v"] - two[0]["vb_v"])
    return {"vbe_shift_reduction_pct": 100 * (1 - abs(d["dvb_active_mv"]) / abs(d["dvb_resistor_mv"])), **d}


def survey(n: int, out: Path, short: bool, corner: b.Corner = b.TYPICAL) -> dict:
    t0 = time.time()
    cells = {"active": driver(n), "resistor": driver_resbias(n)}
    top, runs = {k: c.name for k, c in cells.items()}, {k: out / "runs" / k for k in cells}
    nets = {k: out / f"{c.name}.spice" for k, c in cells.items()}
    for k, c in cells.items():
        nets[k].write_text(write_hierarchy(c, "sim"))
    with ThreadPoolExecutor(max_workers=MAX_NGSPICE) as pool:
        def tran(key, pin, ppc=PPC, tag=""):
            return pool.submit(tran_point, runs[key] / f"pin{tag}_{pin:+g}dBm", nets[key], top[key], corner,
                               net[key], pin, ppc)
        des = dict(zip(cells, pool.map(lambda k: design(runs[k], nets[k], top[k], corner), cells)))
        net = {k: networks(d["match"]) for k, d in des.items()}
        a, m, act = des["active"], des["active"]["match"], (nets["active"], top["active"], corner)
        nz = pool.submit(b.noise_figure, runs["active"] / "noise", *act, m)
        nzp = pool.submit(b.nf_from_noise_parameters, runs["active"] / "sp_noise", *act, m.z_source)
        res_vb = [tran("resistor", p) for p in VB_PINS]
        pins = [round(float(p), 3) for p in np.arange(PIN_START_DBM, PIN_STOP_DBM + 1e-9, 4.0 if short else 2.0)]
        pins += [PIN_STOP_DBM] * (pins[-1] < PIN_STOP_DBM)  # the short form's steps end at +2 dBm
        pts: list[dict] = []
        while pins:  # waves of MAX_NGSPICE points, until one is 1 dB compressed (and -10 dBm is in)
            wave, pins = pins[:MAX_NGSPICE], pins[MAX_NGSPICE:]
            pts += [f.result() for f in [tran("active", p) for p in wave]]
            if pts[-1]["pin_dbm"] >= max(VB_PINS) and any(_compressed(pts[0], p) for p in pts):
                break
        op1, nz, nf_check, res_vb = op1db(pts), nz.result(), nzp.result(), [f.result() for f in res_vb]
        step_check = None
        if not short:  # step halving (T/128): the points OP1dB and the V_BE shift are read from
            i = next(k for k, p in enumerate(pts) if _compressed(pts[0], p))
            trio = [p["pin_dbm"] for p in (pts[0], pts[i - 1], pts[i])]
            want = dict.fromkeys([("active", q) for q in trio + list(VB_PINS)] + [("resistor", q) for q in VB_PINS])
            fine = {kq: f.result() for kq, f in [(kq, tran(*kq, 2 * PPC, "_ppc128")) for kq in want]}
            if not all(p["settled"] for p in fine.values()):
                raise b.BenchError(f"pin_sweep at T/128: unsettled points {fine}")
            a128 = [fine["active", q] for q in trio]
            vb128 = vbe_shift(*([fine[c, q] for q in VB_PINS] for c in ("active", "resistor")))
            step_check = {"op1db_dbm_ppc128": _cross(a128[0]["gain_db"], *a128[1:]),
                          "points": [{"bias": c, **p} for (c, _), p in fine.items()],
                          **{k + "_ppc128": v for k, v in vb128.items()}}
    return {
        "units": n, "top": top["active"], "view": "schematic", "short": short, "corner": asdict(corner),
        "temp_c": corner.temp, "f_hz": F0,
        **{f"netlist{'' if k == 'active' else '_resistor'}": {"path": str(p.resolve()), "sha256": sha256_file(p)}
           for k, p in nets.items()},
        "icq_ma": a["op"]["icq_a"] * 1e3, "ichoke_ma": a["op"]["ichoke_a"] * 1e3,
        "gain_db": a["match"].gt_db, "kmin": a["kmin"], "kmin_f_hz": a["kmin_f_hz"],
        "nf_db": nz["nf_db"], "op1db_dbm": op1,
        **vbe_shift([p for p in pts if p["pin_dbm"] in VB_PINS], res_vb), "resistor_vb_points": res_vb,
        "noise_share_pct": dict(sorted([("rs", nz["source_pct"]), *nz["top_noise"]], key=lambda kp: -kp[1])[:5]),
        "pin_sweep": pts, "runtime_s": time.time() - t0,
        "checks": {"gain_tran_m30_db": pts[0]["gain_db"], "gain_noise_ac_db": nz["gain_ac_db"],
                   "nf_circuit_t_db": nz["nf_circuit_t_db"], "nf_noise_parameters_db": nf_check,
                   "step_halving": step_check},
        "match": {**m.as_dict(), **net["active"]},
        "match_resistor": {**des["resistor"]["match"].as_dict(), **net["resistor"]},
        "settle": dict(window_cycles=WINDOW, cycles=CYCLES, ppc=PPC, db=SETTLED_DB, vb_v=SETTLED_VB_V,
                       vout_v=SETTLED_VOUT_V)}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m kobias.survey", description=__doc__.split("\n")[0])
    ap.add_argument("--units", required=True, type=units_arg)
    ap.add_argument("--out", required=True, help="output folder (survey_nN.json and the run folders)")
    ap.add_argument("--short", action="store_true", help="short form: 4 dB Pin steps, no step-halving check")
    a = ap.parse_args(argv)
    target = Path(a.out) / f"survey_n{a.units}.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.unlink(missing_ok=True)  # a failed run leaves no figures of an earlier one
    try:
        r = survey(a.units, target.parent, a.short)
    except b.BenchError as e:
        print(f"kobias.survey: FAILED: {e}", file=sys.stderr)
        return 1
    target.write_text(json.dumps(r, indent=1) + "\n")
    c, sc, pts = r["checks"], r["checks"]["step_halving"], r["pin_sweep"]
    big = next(iter(r["noise_share_pct"].items()))  # the largest share comes first
    print(f"[kobias] survey {r['top']} {r['view']} {r['corner']['name']} {r['temp_c']:g} C, netlist sha256 "
          f"{r['netlist']['sha256'][:16]}")
    for name, unit, note in (
            ("icq_ma", "mA", f"choke path {r['ichoke_ma']:.3f} mA"),
            ("gain_db", "dB", f".tran -30 dBm {c['gain_tran_m30_db']:.3f}, .ac {c['gain_noise_ac_db']:.3f}"),
            ("kmin", "", f"at {r['kmin_f_hz'] / 1e9:.3f} GHz"),
            ("nf_db", "dB", f"{r['temp_c']:g} C source {c['nf_circuit_t_db']:.3f}, sp noise parameters "
                            f"{c['nf_noise_parameters_db']:.3f}; largest share {big[0]} {big[1]:.0f} %"),
            ("op1db_dbm", "dBm", f"{len(pts)} points, unsettled {[p['pin_dbm'] for p in pts if not p['settled']]}"
                                 + (f", at T/128 {sc['op1db_dbm_ppc128']:.3f}" if sc else "")),
            ("vbe_shift_reduction_pct", "%", f"dVB active {r['dvb_active_mv']:+.3f}, resistor "
             f"{r['dvb_resistor_mv']:+.3f} mV" + (f"; at T/128 {sc['vbe_shift_reduction_pct_ppc128']:.3f} % "
             f"({sc['dvb_active_mv_ppc128']:+.3f}, {sc['dvb_resistor_mv_ppc128']:+.3f} mV)" if sc else ""))):
        print(f"{name:24s}{r[name]:9.3f} {unit:4s}({note})")
    print(f"[kobias] {target} in {r['runtime_s']:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
