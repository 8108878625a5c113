"""The hand analysis of the V_BE shift against a DC bench (issue 6, item 3).

A current delta-i_be2 drawn from the array's base line (benches/dc_shift.sp, sized by
analysis.rectified_base_current from the bench's own base current) lowers the DC base
voltage by delta-i_be2 times the bias network's DC source resistance:
  resistor   Eq. (20): -di (RS + RT || RD)
  resistor   Eq. (20): -di (RS + RT || RD), RS = R3 + R_FB (where the active bias has them)
  active     the -di R term of Eq. (20)/(21) with the active network's full DC source
             resistance R_FB + R3 + V_T/I_E2 + R_va/(h_FE + 1) (sizing.active_source_ohm:
             the feed resistor, then the follower, analysis.follower_source_resistance).
Eq. (21), with the paper's R3 read as what lies between T2's emitter and the base line
here (R3 + R_FB), adds +3/2 di_be1 R2 to -di (R3 + R_FB): T2's own RF rectification,
which a DC source cannot produce. It is printed for the active version but not checked:
it lies between the DC shift and zero (the rectification lifts the base back).

python -m kobias.vbe_check --units 8 --out DIR  (exit 1 if a checked row fails)
"""
from __future__ import annotations

import argparse
import json
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from . import analysis as an
from . import benches as b
from . import estimates as est
from . import sizing, tiler
from .netlist import write_hierarchy

# Relative agreement |measured / predicted - 1| <= 0.25. It still catches a sign error
# (ratio -1: -200 %) and a factor of 2 either way (2x: +100 %, 0.5x: -50 %). It covers
# what the hand value leaves out: the array's own input resistance in parallel with
# the bias network, and h_FE's and the resistors' spread over corners (measured up to
# 17 % at bcs for the resistor version).
TOLERANCE = 0.25
CORNERS = ("typ", "wcs", "bcs")
KINDS = ("active", "resistor")


def agrees(predicted: float, measured: float, tol: float = TOLERANCE) -> bool:
    """|measured / predicted - 1| <= tol (a zero or non-finite prediction never agrees)."""
    if not (math.isfinite(predicted) and math.isfinite(measured)) or predicted == 0:
        return False
    return abs(measured / predicted - 1.0) <= tol


def predicted_shift(n: int, kind: str, di_a: float | None = None) -> dict:
    """Hand predictions of the DC base-voltage shift (V) for a current di_a drawn from
    the base line (default: the hand bias point's, rectified_base_current(N I_b4))."""
    s = sizing.sizes_for(n)
    if di_a is None:
        di_a = an.rectified_base_current(n * s.bias_point.i_b4)
    if kind == "resistor":
        r = s.ref_source_ohm
        return {"di_a": di_a, "r_source_ohm": r, "eq20_v": an.dvbe_resistor_eq20(di_a, r),
                "checked_v": an.dvbe_resistor_eq20(di_a, r)}
    if kind == "active":
        r = s.active_source_ohm
        return {"di_a": di_a, "r_source_ohm": r, "eq21_v": est.eq21_feed_v(s, di_a),
                "checked_v": an.dvbe_resistor_eq20(di_a, r)}  # -di R, R the follower's
    raise ValueError(f"kind must be one of {KINDS}, got {kind!r}")


@dataclass(frozen=True)
class Row:
    kind: str
    corner: str
    predicted: float  # V, the checked hand value
    measured: float  # V, the bench's base-line shift
    ratio: float
    ok: bool
    di_a: float = 0.0
    dvbe_v: float = 0.0  # the bench's shift of unit 0's V_BE (its emitter moves too)
    eq21_v: float | None = None  # Eq. (21) with R3 + R_FB: printed, not checked


def _corner(name: str) -> b.Corner:
    from .figures import corner_of
    from .spec import load_spec

    return corner_of(load_spec(), name, b.TYPICAL.temp)


def check(n: int, corner_name: str, run_root, netlist_active, netlist_resistor) -> list[Row]:
    """Both kinds at one corner: the bench's shift against the checked hand value."""
    corner, rows = _corner(corner_name), []
    for kind, net, top in (("active", netlist_active, f"driver_n{n}"),
                           ("resistor", netlist_resistor, f"driver_res_n{n}")):
        m = b.dc_shift(Path(run_root) / corner_name / kind, Path(net), top, corner, n)
        p = predicted_shift(n, kind, m["di_a"])
        pred = p["checked_v"]
        rows.append(Row(kind, corner_name, pred, m["dvb_v"], m["dvb_v"] / pred,
                        agrees(pred, m["dvb_v"]), m["di_a"], m["dvbe_v"], p.get("eq21_v")))
    return rows


def _line(r: Row) -> str:
    ref = "Eq.(20)" if r.kind == "resistor" else "completed DC analysis"
    return (f"{r.kind:8s} {r.corner}: di {r.di_a * 1e6:7.3f} uA  predicted {r.predicted * 1e3:+8.4f} mV "
            f"({ref})  measured {r.measured * 1e3:+8.4f} mV  ratio {r.ratio:6.3f}  "
            f"{'ok' if r.ok else 'FAIL'}")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m kobias.vbe_check", description=__doc__.split("\n")[0])
    ap.add_argument("--units", required=True, type=sizing.units_arg)
    ap.add_argument("--out", required=True, help="folder for the netlists, run folders and vbe_check.json")
    a = ap.parse_args(argv)
    n, out = a.units, Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    nets = []
    for cell in (tiler.driver(n), tiler.driver_resbias(n)):
        nets.append(out / f"{cell.name}.spice")
        nets[-1].write_text(write_hierarchy(cell, "sim"))
    workers = max(1, min(3, len(CORNERS), len(os.sched_getaffinity(0))))
    try:
        with ProcessPoolExecutor(max_workers=workers) as ex:
            futs = [ex.submit(check, n, c, out / "runs", *nets) for c in CORNERS]
            rows = [r for f in futs for r in f.result()]
    except b.BenchError as e:
        print(f"vbe_check: bench failed: {e}", file=sys.stderr)
        return 2
    for r in rows:
        print(_line(r))
        if r.eq21_v is not None:
            print(f"{'':8s} {r.corner}: Eq.(21) with R3 + R_FB {r.eq21_v * 1e3:+8.4f} mV: not exercised "
                  "by a DC source (its +3/2 di_be1 R2 is T2's RF rectification)")
    (out / "vbe_check.json").write_text(json.dumps(
        {"units": n, "tolerance": TOLERANCE, "rows": [asdict(r) for r in rows]}, indent=1) + "\n")
    bad = [r for r in rows if not r.ok]
    print(f"vbe_check N={n}: {len(rows) - len(bad)}/{len(rows)} rows within {TOLERANCE:.0%}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
