"""The V_BE-shift reduction against the resistor-biased reference (the spec's row
vbe_shift_reduction_pct), and its hold against the hand analysis.

What is measured: dV_BE, the shift of one unit HBT's DC V_BE (the cycle average of
base minus emitter at the device: xdut.base and xdut.xu0.emit in a schematic, the
probes of largesignal.extracted_probes in an extraction) from Pin -30 to -10 dBm, by
kobias.largesignal.run_point (the .tran at f0 through the version's own ideal match,
settled, integrated exactly over whole cycles), at each of the form's step counts.
    reduction = 100 (1 - |dV_BE(active)| / |dV_BE(resistor)|)
at each step count present in both versions; the figure is the LOWEST over the step
counts (the one the row can least claim), the spread over them printed beside it.

The reference (reference_measure): tiler.driver_resbias(N), Fig. 3 of the
linearization-bias paper (RT over RD from vbias, RS where R3 + R_FB are, R4 || C2 and
everything else the driver's, stab_cell included; kobias/cells/resbias_ref.py),
schematic netlist, bench only. Per corner and view of the driver:
  - its feed voltage vbias (the bench supply, benches.run_deck's `supplies`) is trimmed
    by regula falsi (Illinois) on the .op's Icq until |Icq / Icq(driver) - 1| <= ICQ_AIM,
    and must end within ICQ_MATCH_TOL (BenchError otherwise). The two must carry the same
    Icq: the rectification and its shift go with the bias current, and the bench's 2.5 V
    alone gives the reference 10 % less than the driver at typ (N=8);
  - its K and mu over 0.1-5 GHz (figures.band_stability of benches.sparams at the trimmed
    supplies) must both exceed 1: a reference that may oscillate is no reference;
  - its own ideal match (benches.design_match at f0 on the choke path's current), as the
    driver has its own.

The hold (hold): sign and size of each measured dV_BE against the hand analysis, with
the rectified base current delta-i_be2 taken from the reference's measurement. The
reference's feed is a linear divider from a fixed vbias: a rise di of the units' DC
base current, drawn through RS from vd, raises RT's current (the feed current I_VBIAS,
which the bench measures) by di RD / (RT + RD), so
    di = d(I_VBIAS) (1 + RT / RD)      (RT and RD are rppd of one width: the ratio
                                        holds at every res corner)
Not the rise of the units' DC collector current over h_FE: at -10 dBm the units are
4.9 dB (active) to 7.9 dB (resistor) compressed, and in a copy of pin_tran.sp that also
wrote xu0's device currents @q[ib] and @q[ic] (N=8, typ, the reference at its trimmed
2.532 V, 64 points per cycle, 120 cycles) their DC rises were d(I_C) / d(I_B) = 18
(resistor) and 38 (active) against a quiescent I_C / I_B of 687-700: that rule puts di
18 to 38 times too low. The paper's own comparison takes one delta-i_be2 for both PAs
(its Sec. 3); so does the hold:
    resistor   Eq. (20): -di (RS + RT || RD)                (sizing.ref_source_ohm)
    active     Eq. (21): (3/2) di_be1 R2 - di (R3 + R_FB),
               di_be1 = di / (h_FE(T2) + 1)                 (estimates.eq21_feed_v)
Eq. (20) and (21) give the shift of the base line (the paper's power transistor has
its emitter on ground). A unit's V_BE at the device is that less the rise of its
ballast's drop, d(I_E) R_bal, with d(I_E) from the measured collector supply current:
    resistor   d(I_E) = (d(I_VCC) + di) / N   (vcc's DC current is the units' collector
                                               current alone: stab_cell carries none)
    active     d(I_E) = d(I_VCC) / N          (vcc also feeds T2's collector, whose rise
                                               is about the units' base current's: it
                                               stands in for their d(I_B))
At N=8 (typ, wcs, bcs; 64 and 256 points per cycle) the ballast's rise is up to 14 mV
of a 23-87 mV shift (the reference's is near zero at wcs, where its DC collector current
hardly rises): Eq. (20) or (21) alone is not the device's V_BE.
Checked at every step count, a HoldError (a BenchError) when either fails:
    dV_BE(resistor)  against  Eq. (20) - d(I_E) R_bal
    dV_BE(active)    against  Eq. (21) - d(I_E) R_bal
same sign, and measured / predicted within [1 / HOLD_FACTOR, HOLD_FACTOR]. Printed
beside them, not checked: dV_BE against Eq. (20) or (21) alone, and the base line's
shift against Eq. (20) or (21) (the active version's base line reads 0.63 of Eq. (21)
at bcs, 64 points per cycle: its own di is below the reference's, which it is given).

Tolerances, each with its reason:
  ICQ_MATCH_TOL 1 %: the brief's. ICQ_AIM 1e-4: the trim stops far inside it (the
      .op prints Icq to 6 digits), so no corner sits at the edge.
  HOLD_FACTOR 2: the hand analysis is linear in di and takes the nominal resistors
      (RS + RT || RD moves with the res corner), the card's typical h_FE(T2), and for
      the active version the reference's di (the two versions do not draw the same
      rectified current). Measured (N=8 schematic, typ / wcs / bcs, 64 and 256 points
      per cycle): 0.91-1.09 (resistor), 0.77-1.20 (active). A factor of 2 still
      refuses a flipped sign (ratio -1) and a shift that is not there (ratio near 0).
  VBIAS_SEARCH_V (1.0, 4.0) V: where the trim looks for the feed, not a limit of the
      design (the trim lands at 2.47-2.62 V over the corners at N=8).

python -m kobias.vbe_shift --hold FILE.json   the hold and the reduction of recorded
points (FILE: {"active": {ppc: [Point dicts]}, "reference": {"points": {...}}, "n": N});
exit 1 when the hold fails.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from dataclasses import asdict
from pathlib import Path

from . import analysis as an
from . import benches as b
from . import estimates as est
from . import largesignal as ls
from . import netlist as nl
from . import tiler
from .provenance import sha256_file
from .sizing import sizes_for

ICQ_MATCH_TOL = 0.01  # |Icq(reference) / Icq(driver) - 1|, the brief's
ICQ_AIM = 1e-4  # where the trim stops (module docstring)
TRIM_MAX_RUNS = 30  # .op runs of one trim
VBIAS_SEARCH_V = (1.0, 4.0)  # where the trim looks for the feed voltage
VBIAS_FIRST_STEP_V = 0.05  # the first step of the bracket search from benches.VBIAS
HOLD_FACTOR = 2.0  # |measured / predicted| within [1 / HOLD_FACTOR, HOLD_FACTOR]
PINS_DBM = (-30.0, -10.0)  # the spec row's Pin points
PIN_MATCH_DB = 1e-6  # a point's Pin against the row's


class HoldError(b.BenchError):
    """A measured V_BE shift that the hand analysis does not hold; .result is what
    reduction() measured (for the record, never a figure)."""

    def __init__(self, message: str, result: dict | None = None):
        super().__init__(message)
        self.result = result


# ----------------------------------------------------------------- the reference
def reference_netlist(run: Path, n: int) -> Path:
    """tiler.driver_resbias(n), schematic ('sim') netlist, written into run."""
    cell = tiler.driver_resbias(n)
    path = Path(run) / f"{cell.name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(nl.write_hierarchy(cell, "sim"))
    return path


def _subckts(text: str) -> dict[str, tuple[list[str], list[list[str]]]]:
    """name -> (pins, body lines split into tokens), names lower-case."""
    out, cur = {}, None
    for line in text.splitlines():
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        head = tok[0].lower()
        if head == ".subckt":
            cur = tok[1].lower()
            out[cur] = ([t.lower() for t in tok[2:]], [])
        elif head == ".ends":
            cur = None
        elif cur is not None:
            out[cur][1].append([t.lower() for t in tok])
    return out


def has_node(netlist: Path, top: str, dotted: str) -> bool:
    """Whether node `dotted` ('base', 'xu0.emit') exists below the top subckt of a
    hierarchical netlist: every head an instance (its subckt the line's last token), the
    tail a node of the last subckt (a pin or a net of one of its lines)."""
    subs = _subckts(Path(netlist).read_text())
    cell, *path = [top.lower()] + dotted.lower().split(".")
    for inst in path[:-1]:
        if cell not in subs:
            return False
        line = next((t for t in subs[cell][1] if t[0] == inst), None)
        if line is None:
            return False
        cell = line[-1]
    if cell not in subs:
        return False
    pins, body = subs[cell]
    node = path[-1]
    # a device or instance line: its nets are the tokens between the name and the
    # model / subckt name (parameters carry '=')
    return node in pins or any(node in [t for t in ln[1:-1] if "=" not in t] for ln in body)


def trim_vbias(run: Path, netlist: Path, top: str, corner: b.Corner, icq_target_a: float) -> dict:
    """The reference's vbias that puts its Icq (dc_supplies' icq_a) on icq_target_a:
    a bracket from benches.VBIAS (steps doubling from VBIAS_FIRST_STEP_V), then regula
    falsi (Illinois) until |Icq / target - 1| <= ICQ_AIM. BenchError unless it ends
    within ICQ_MATCH_TOL. Returns vbias_v, op (the .op at it), icq_rel and the runs."""
    if not icq_target_a > 0:
        raise b.BenchError(f"Icq target {icq_target_a!r} A is not positive")
    runs: list[tuple[float, float]] = []

    def rel(v: float) -> tuple[float, dict]:
        if len(runs) >= TRIM_MAX_RUNS:
            raise b.BenchError(f"reference feed trim: {TRIM_MAX_RUNS} .op runs without Icq within "
                               f"{ICQ_MATCH_TOL:.0%} of {icq_target_a * 1e3:.4f} mA: {runs}")
        op = b.dc_supplies(Path(run) / f"op{len(runs):02d}", netlist, top, corner, supplies={"vbias": v})
        r = op["icq_a"] / icq_target_a - 1
        runs.append((v, r))
        return r, op

    lo_v, hi_v = VBIAS_SEARCH_V
    v0 = b.VBIAS
    r0, op0 = rel(v0)
    best = (abs(r0), v0, r0, op0)
    if abs(r0) > ICQ_AIM:
        # bracket: Icq rises with vbias
        step = VBIAS_FIRST_STEP_V if r0 < 0 else -VBIAS_FIRST_STEP_V
        va, ra = v0, r0
        while True:
            vb_ = min(max(va + step, lo_v), hi_v)
            if vb_ == va:
                raise b.BenchError(f"reference feed trim: no vbias in {lo_v}-{hi_v} V gives Icq "
                                   f"{icq_target_a * 1e3:.4f} mA (Icq/target - 1 = {ra:+.4f} at {va:.4f} V)")
            rb_, opb = rel(vb_)
            best = min(best, (abs(rb_), vb_, rb_, opb), key=lambda x: x[0])
            if abs(rb_) <= ICQ_AIM or (rb_ > 0) != (ra > 0):
                break
            va, ra, step = vb_, rb_, 2 * step
        # regula falsi, Illinois: the side that stays has its residual halved
        side = 0
        while best[0] > ICQ_AIM:
            v = (va * rb_ - vb_ * ra) / (rb_ - ra)
            r, op = rel(v)
            best = min(best, (abs(r), v, r, op), key=lambda x: x[0])
            if (r > 0) == (rb_ > 0):
                vb_, rb_ = v, r
                if side == -1:
                    ra /= 2
                side = -1
            else:
                va, ra = v, r
                if side == 1:
                    rb_ /= 2
                side = 1
    _, v, r, op = best
    if not abs(r) <= ICQ_MATCH_TOL:
        raise b.BenchError(f"reference feed trim: Icq {op['icq_a'] * 1e3:.4f} mA at {v:.4f} V is "
                           f"{r:+.3%} off {icq_target_a * 1e3:.4f} mA (> {ICQ_MATCH_TOL:.0%})")
    return {"vbias_v": v, "op": op, "icq_rel": r, "runs": [list(x) for x in runs]}


def measure_netlist(run: Path, netlist: Path, top: str, corner: b.Corner, icq_target_a: float,
                    pins_by_ppc: dict[int, tuple[float, ...]]) -> dict:
    """The reference measure of reference_measure on a given reference netlist (its top
    subckt `top`): the trim, the stability, the match, the points."""
    from .figures import band_stability  # figures imports largesignal

    run, netlist = Path(run), Path(netlist)
    probes = ls.SCHEMATIC_PROBES
    for node in (probes.line, probes.base, probes.emit):
        if not has_node(netlist, top, node):
            raise b.BenchError(f"{netlist}: no node xdut.{node} below {top} (the schematic probes)")
    trim = trim_vbias(run / "trim", netlist, top, corner, icq_target_a)
    sup = {"vbias": trim["vbias_v"]}
    op = b.dc_supplies(run / "dc_op", netlist, top, corner, supplies=sup)
    f, s = b.sparams(run / "sp", netlist, top, corner, supplies=sup)
    st = band_stability(f, s)
    if not (st["kmin"] > 1 and st["mu_min"] > 1):
        raise b.BenchError(f"a reference that may oscillate is no reference: {top} at {corner.name}, vbias "
                           f"{sup['vbias']:.4f} V: Kmin {st['kmin']:.4f} at {st['kmin_f_hz'] / 1e9:.3f} GHz, "
                           f"mu_min {st['mu_min']:.4f} at {st['mu_f_hz'] / 1e9:.3f} GHz (both must exceed 1)")
    m = b.design_match(b.interp_s(f, s, b.F0), b.F0, op["ichoke_a"])
    net = b.networks(m)
    points = {}
    for q in sorted(pins_by_ppc):
        pts = []
        for pin in pins_by_ppc[q]:
            p = ls.run_point(run / f"ppc{q}" / f"pin{pin:+g}dBm", netlist, top, corner, net, probes, float(pin), q,
                             supplies=sup)
            ls.check_fourier(f"reference {corner.name}", p)
            pts.append(p.as_dict())
        points[str(q)] = pts
    return {"top": top, "corner": asdict(corner), "supplies": sup, "vbias_v": sup["vbias"],
            "icq_a": op["icq_a"], "icq_target_a": icq_target_a, "icq_rel": op["icq_a"] / icq_target_a - 1,
            "icq_match_tol": ICQ_MATCH_TOL, "trim_runs": trim["runs"], "op": op,
            "kmin": st["kmin"], "kmin_f_hz": st["kmin_f_hz"], "mu_min": st["mu_min"], "mu_f_hz": st["mu_f_hz"],
            "stability": st, "match": m.as_dict(), "probes": asdict(probes),
            "netlist": {"path": str(netlist.resolve()), "sha256": sha256_file(netlist)}, "points": points}


def reference_measure(run: Path, n: int, corner: b.Corner, icq_target_a: float,
                      pins_by_ppc: dict[int, tuple[float, ...]]) -> dict:
    """The resistor-biased reference at one corner, for a driver view whose Icq is
    icq_target_a (module docstring): its netlist written into run, its vbias trimmed,
    K and mu held above 1, its own match, and largesignal.run_point at every pin of
    pins_by_ppc[ppc] for each ppc. JSON-able."""
    run = Path(run)
    path = reference_netlist(run, n)
    return measure_netlist(run, path, tiler.driver_resbias(n).name, corner, icq_target_a, pins_by_ppc)


# ------------------------------------------------------------------ the figure
def _at(points: list[dict], pin: float, what: str) -> dict:
    hit = [p for p in points if abs(p["pin_dbm"] - pin) <= PIN_MATCH_DB]
    if len(hit) != 1:
        raise b.BenchError(f"{what}: {len(hit)} points at {pin:+g} dBm (one expected)")
    return hit[0]


def shift(points: list[dict], pins: tuple[float, float], what: str) -> dict:
    """The changes from pins[0] to pins[1] of one version's points at one step count (V,
    A): dvbe_v (the unit's V_BE), dline_v (the base line), di_vcc_a, di_vbias_a."""
    lo, hi = _at(points, pins[0], what), _at(points, pins[1], what)
    return {"dvbe_v": hi["vbe_v"] - lo["vbe_v"], "dline_v": hi["vline_v"] - lo["vline_v"],
            "di_vcc_a": hi["i_vcc_a"] - lo["i_vcc_a"], "di_vbias_a": hi["i_vbias_a"] - lo["i_vbias_a"]}


def _judge(name: str, measured: float, predicted: float, checked: bool) -> dict:
    ratio = measured / predicted if predicted != 0 else math.nan
    ok = (math.isfinite(ratio) and ratio > 0 and 1 / HOLD_FACTOR <= ratio <= HOLD_FACTOR)
    return {"what": name, "measured_mv": 1e3 * measured, "predicted_mv": 1e3 * predicted, "ratio": ratio,
            "ok": ok, "checked": checked}


def hold(act: dict, res: dict, n: int) -> dict:
    """The hand hold of one step count's shifts (module docstring); act and res are
    shift()'s. Returns the predictions and every row (checked or printed) with its
    verdict; ok when di_be2 > 0 and every checked row holds. Raises nothing."""
    s = sizes_for(n)
    di = res["di_vbias_a"] * (1 + s.rt_ohm / s.rd_ohm)
    eq20 = an.dvbe_resistor_eq20(di, s.ref_source_ohm)
    eq21 = est.eq21_feed_v(s, di)
    emit_res = (res["di_vcc_a"] + di) / s.n * s.rbal_ohm
    emit_act = act["di_vcc_a"] / s.n * s.rbal_ohm
    rows = [_judge("dV_BE(resistor) vs Eq. (20) - d(I_E) R_bal", res["dvbe_v"], eq20 - emit_res, True),
            _judge("dV_BE(active) vs Eq. (21) - d(I_E) R_bal", act["dvbe_v"], eq21 - emit_act, True),
            _judge("dV_BE(resistor) vs Eq. (20) alone", res["dvbe_v"], eq20, False),
            _judge("dV_BE(active) vs Eq. (21) alone", act["dvbe_v"], eq21, False),
            _judge("d(base line)(resistor) vs Eq. (20)", res["dline_v"], eq20, False),
            _judge("d(base line)(active) vs Eq. (21)", act["dline_v"], eq21, False)]
    return {"di_be2_a": di, "eq20_mv": 1e3 * eq20, "eq21_mv": 1e3 * eq21, "ballast_rise_resistor_mv": 1e3 * emit_res,
            "ballast_rise_active_mv": 1e3 * emit_act, "r_source_resistor_ohm": s.ref_source_ohm,
            "r_eq21_ohm": s.r3_ohm + s.r_feed_ohm, "r_bal_ohm": s.rbal_ohm, "hold_factor": HOLD_FACTOR, "rows": rows,
            "ok": bool(di > 0 and all(r["ok"] for r in rows if r["checked"]))}


def reduction_pct(dvbe_active_v: float, dvbe_resistor_v: float) -> float:
    """100 (1 - |dV_BE(active)| / |dV_BE(resistor)|)."""
    if dvbe_resistor_v == 0 or not math.isfinite(dvbe_resistor_v):
        raise b.BenchError(f"the reference's V_BE shift is {dvbe_resistor_v!r} V: no reduction against it")
    return 100 * (1 - abs(dvbe_active_v) / abs(dvbe_resistor_v))


def reduction(active: dict[str, list[dict]], reference: dict, n: int,
              pins: tuple[float, float] = PINS_DBM) -> dict:
    """The reduction at each step count present in both (active: {ppc: [Point dicts]},
    e.g. largesignal.sweep's vbe_points; reference: reference_measure's), the figure (the
    lowest over the step counts, its ppc named), the spread, and the hold at every step
    count. HoldError when the hold fails at any step count."""
    act_pts = {str(int(q)): v for q, v in active.items()}  # keys as JSON has them, or ints
    ref_pts = {str(int(q)): v for q, v in reference["points"].items()}
    counts = sorted({int(q) for q in act_pts} & {int(q) for q in ref_pts})
    if not counts:
        raise b.BenchError(f"no step count in both versions (active {sorted(act_pts)}, reference {sorted(ref_pts)})")
    by_ppc, bad = {}, []
    for q in counts:
        a = shift(act_pts[str(q)], pins, f"active, {q} points per cycle")
        r = shift(ref_pts[str(q)], pins, f"reference, {q} points per cycle")
        h = hold(a, r, n)
        by_ppc[str(q)] = {"dvbe_active_mv": 1e3 * a["dvbe_v"], "dvbe_resistor_mv": 1e3 * r["dvbe_v"],
                          "dline_active_mv": 1e3 * a["dline_v"], "dline_resistor_mv": 1e3 * r["dline_v"],
                          "reduction_pct": reduction_pct(a["dvbe_v"], r["dvbe_v"]), "hold": h}
        if not h["ok"]:
            bad += [f"{q} points per cycle: {x['what']}: measured {x['measured_mv']:+.3f} mV, predicted "
                    f"{x['predicted_mv']:+.3f} mV (ratio {x['ratio']:+.3f})" for x in h["rows"]
                    if x["checked"] and not x["ok"]]
            if not h["di_be2_a"] > 0:
                bad.append(f"{q} points per cycle: the reference's rectified base current "
                           f"{h['di_be2_a'] * 1e6:+.3f} uA is not positive")
    red = {q: by_ppc[q]["reduction_pct"] for q in by_ppc}
    worst = min(red, key=lambda q: red[q])
    out = {"vbe_shift_reduction_pct": red[worst], "worst_ppc": int(worst), "spread_pct": max(red.values()) - red[worst],
           "by_ppc": by_ppc, "pins_dbm": list(pins), "units": n, "hold_ok": not bad}
    if bad:
        raise HoldError(f"the V_BE shift is not held by the hand analysis (within a factor {HOLD_FACTOR:g}, same "
                        "sign): " + "; ".join(bad), out)
    return out


def summary(r: dict) -> str:
    lines = [f"vbe_shift_reduction_pct {r['vbe_shift_reduction_pct']:.2f} % (lowest, at {r['worst_ppc']} points per "
             f"cycle; spread over step counts {r['spread_pct']:.2f} %)"]
    for q, v in r["by_ppc"].items():
        h = v["hold"]
        lines.append(f"  {q:>5s} ppc: dV_BE active {v['dvbe_active_mv']:+.3f} mV, resistor {v['dvbe_resistor_mv']:+.3f} "
                     f"mV; base line {v['dline_active_mv']:+.3f} / {v['dline_resistor_mv']:+.3f} mV; reduction "
                     f"{v['reduction_pct']:.2f} %; di_be2 {h['di_be2_a'] * 1e6:.2f} uA")
        for x in h["rows"]:
            verdict = ("ok" if x["ok"] else "FAIL") if x["checked"] else "(printed, not checked)"
            lines.append(f"        {x['what']:44s} {x['measured_mv']:+9.3f} vs {x['predicted_mv']:+9.3f} mV  "
                         f"ratio {x['ratio']:+.3f}  {verdict}")
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m kobias.vbe_shift", description=__doc__.split("\n")[0])
    ap.add_argument("--hold", required=True, metavar="FILE.json",
                    help='recorded points: {"active": {ppc: [Point dicts]}, "reference": {"points": ...}, "n": N}')
    a = ap.parse_args(argv)
    d = json.loads(Path(a.hold).read_text())
    try:
        r = reduction(d["active"], d["reference"], int(d["n"]))
    except HoldError as e:
        print(f"kobias.vbe_shift: HOLD FAILED: {e}", file=sys.stderr)
        return 1
    except b.BenchError as e:
        print(f"kobias.vbe_shift: FAILED: {e}", file=sys.stderr)
        return 2
    print(summary(r))
    return 0


if __name__ == "__main__":
    sys.exit(main())
