"""The reduced extracted netlist and its agreement with the full one (issue 17).

`python -m kobias.reduction --units N --build build/nN` reduces the full extraction
(pex/driver_nN.pex.spice, kobias.signoff.pex_reduce) into pex/driver_nN.red.spice and
holds the two against each other on the same benches at every corner the spec's
extracted rows name (typ and the two extreme corners; typ alone for an N whose rows
name no extracted view): Icq by .op within 0.5 %, the
transducer gain at 900 MHz on one board (the full netlist's match) within 0.05 dB,
K's and mu's minimum over 0.1-5 GHz within 0.02, and the NF through that board's
match within 0.05 dB. The verdict, pex/reduce.json, names the sha256 of both
netlists; kobias.figures runs the extracted view on the reduced netlist only when
that verdict passed for exactly that file. On a failure the reduced netlist is
deleted (exit 1): nothing downstream may use it. A check that cannot run fails too:
a missing full netlist, or one that is not whole (empty, no `.subckt driver_nN`, or cut
before its `.ends`), exits 1 with no verdict; a measure that is not a finite number
(NaN from a bench, on either netlist's side) or a full netlist's Icq that is no
current into the block is a problem of its corner, never a pass (compare()).

The agreement limits (ICQ_TOL_PCT ... NF_TOL_DB) and the reduction's own tolerances
(pex_reduce's WTAU_MAX and R_SHORT_OHM) are typed once, in the modules; no option moves
them.

It also times one .tran point (the small-signal gain .tran, 30 cycles at 64 points
per cycle) on the schematic and on the reduced netlist, one after the other on one
core, three times, and records the fastest of each and their ratio (printed in the
report; no verdict reads seconds).
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import benches as b
from . import crosscheck as xc
from .figures import band_stability, corner_of, gain_on_board, plan_from_spec, progress
from .provenance import record
from .signoff.pex_geom import PexError
from .signoff.pex_reduce import DEGREE_MAX, F_MAX, R_SHORT_OHM, WTAU_MAX, reduce_netlist
from .signoff.spice import SpiceError
from .spec import DEFAULT_SPEC, SpecError, load_spec
from .sizing import units_arg

# The agreement the reduced netlist must hold with the full one (issue 17), per corner.
ICQ_TOL_PCT = 0.5
GAIN_TOL_DB = 0.05
KMIN_TOL = 0.02
MU_TOL = 0.02  # mu_min is a row on the extracted view too: held like K
NF_TOL_DB = 0.05


def measure(run: Path, netlist: Path, top: str, corner: b.Corner, match: b.Match | None) -> dict:
    """Icq, S at f0, K and mu over the band, and (with a board's match) the gain on that
    board and the NF through it, of one netlist at one corner."""
    op = b.dc_supplies(run / "op", netlist, top, corner)
    f, s = b.sparams(run / "sp", netlist, top, corner)
    st = band_stability(f, s)
    s0 = b.interp_s(f, s, b.F0)
    out = {"icq_a": op["icq_a"], "ichoke_a": op["ichoke_a"], "s0": s0, "kmin": st["kmin"],
           "mu_min": st["mu_min"]}
    if match is None:
        match = b.design_match(s0, b.F0, op["ichoke_a"])
    out["match"] = match
    out["gain_db"] = gain_on_board(s0, match.as_dict())
    out["nf_db"] = b.noise_figure(run / "noise", netlist, top, corner, match)["nf_db"]
    return out


def compare(full: dict, red: dict) -> dict:
    """The differences of one corner and the problems past the tolerances. A measure
    that is not a finite number on either side, or a full Icq that is no current into
    the block (the relative difference's base), is a problem: NaN compares False, so
    each term is held as `not delta <= limit`, and a non-finite input is named."""
    keys = ("icq_a", "gain_db", "kmin", "mu_min", "nf_db")
    bad = [f"{side} {k} is {m.get(k)!r}, not a finite number" for side, m in (("full", full), ("reduced", red))
           for k in keys if not _finite(m.get(k))]
    icq_base = full.get("icq_a") if _finite(full.get("icq_a")) and full["icq_a"] > 0 else math.nan
    if _finite(full.get("icq_a")) and not full["icq_a"] > 0:
        bad.append(f"full icq_a is {full['icq_a']!r} A, no current into the block")

    def diff(k: str) -> float:
        a, b_ = full.get(k), red.get(k)
        return abs(b_ - a) if _finite(a) and _finite(b_) else math.nan

    d = {"icq_pct": 100 * diff("icq_a") / icq_base, "gain_db": diff("gain_db"), "kmin": diff("kmin"),
         "mu_min": diff("mu_min"), "nf_db": diff("nf_db")}
    tol = {"icq_pct": ICQ_TOL_PCT, "gain_db": GAIN_TOL_DB, "kmin": KMIN_TOL, "mu_min": MU_TOL, "nf_db": NF_TOL_DB}
    probs = bad + [f"{k} differs by {v:.4g} (limit {tol[k]:g})" for k, v in d.items() if not v <= tol[k]]
    return {"delta": d, "tol": tol, "problems": probs}


def _finite(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def whole_netlist(path: Path, top: str) -> str:
    """The text of an extracted netlist that is whole: `.subckt top` and, after it, its
    `.ends`, the file ending in a newline. PexError otherwise (missing, empty, or cut:
    the reducer and the parser take a subcircuit without its `.ends` as whole)."""
    if not path.is_file():
        raise PexError(f"{path} does not exist")
    text = path.read_text()
    lines = [ln.strip() for ln in text.splitlines()]
    head = next((i for i, ln in enumerate(lines) if re.match(rf"^\.subckt\s+{re.escape(top)}(\s|$)", ln, re.I)),
                None)
    if head is None:
        raise PexError(f"{path}: no .subckt {top}" + (" (empty file)" if not text.strip() else ""))
    if not any(re.match(rf"^\.ends(\s+{re.escape(top)})?\s*$", ln, re.I) for ln in lines[head + 1:]) \
            or not text.endswith("\n"):
        raise PexError(f"{path}: .subckt {top} has no .ends: the netlist was cut")
    return text


def agreement(full_nl: Path, red_nl: Path, top: str, corners: list[b.Corner], run_root: Path) -> list[dict]:
    """compare() of the two netlists at each corner, corners in parallel."""
    def one(c: b.Corner) -> dict:
        progress(f"[kobias] reduction: {top} full vs reduced, corner {c.name} {c.temp:g} C")
        run = run_root / f"{c.name}_{c.temp:g}C"
        fm = measure(run / "full", full_nl, top, c, None)
        rm = measure(run / "reduced", red_nl, top, c, fm["match"])
        row = compare(fm, rm)
        keys = ("icq_a", "gain_db", "kmin", "mu_min", "nf_db")
        return {"corner": c.name, "temp_c": c.temp, "full": {k: fm[k] for k in keys},
                "reduced": {k: rm[k] for k in keys}, **row}

    workers = max(1, min(len(corners), len(os.sched_getaffinity(0))))
    with ThreadPoolExecutor(max_workers=workers) as ex:
        return list(ex.map(one, corners))


TRAN_REPEATS = 3  # each .tran point timed this many times, alternating; the fastest of each is kept


def tran_point_seconds(sch_nl: Path, red_nl: Path, top: str, run_root: Path) -> dict:
    """One small-signal .tran point (crosscheck's, 30 cycles at 64 points per cycle) on
    the schematic and on the reduced netlist at typ, through the schematic's networks,
    timed one after the other, TRAN_REPEATS times alternating (the fastest of each:
    the machine's other load only ever adds)."""
    design = xc.design_networks(run_root / "design", sch_nl, top, b.TYPICAL,
                                b.dc_supplies(run_root / "op", sch_nl, top)["ichoke_a"])
    out: dict = {"cycles": xc.CYCLES, "points_per_cycle": xc.PPC, "repeats": TRAN_REPEATS}
    for k in range(TRAN_REPEATS):
        for view, nl in (("schematic", sch_nl), ("reduced", red_nl)):
            t0 = time.monotonic()
            g = xc.tran_gain_through(run_root / f"tran_{view}", nl, top, b.TYPICAL, design)
            out.setdefault(f"{view}_all_s", []).append(round(time.monotonic() - t0, 3))
            out[f"{view}_gain_db"] = g["gain_db"]
    for view in ("schematic", "reduced"):
        out[f"{view}_s"] = min(out[f"{view}_all_s"])
    out["ratio"] = round(out["reduced_s"] / out["schematic_s"], 2)
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m kobias.reduction", description=__doc__.split("\n")[0])
    ap.add_argument("--units", required=True, type=units_arg)
    ap.add_argument("--build", required=True)
    ap.add_argument("--spec", default=str(DEFAULT_SPEC))
    ap.add_argument("--out", help="reduced netlist (default BUILD/pex/driver_nN.red.spice)")
    a = ap.parse_args(argv)
    n, build = a.units, Path(a.build)
    top = f"driver_n{n}"
    full = build / "pex" / f"{top}.pex.spice"
    red = Path(a.out) if a.out else build / "pex" / f"{top}.red.spice"
    verdict = red.with_name("reduce.json") if not a.out else red.with_suffix(".json")
    for old in (red, verdict):
        old.unlink(missing_ok=True)  # a failed run leaves neither an earlier netlist nor its verdict
    try:
        full_text = whole_netlist(full, top)
    except PexError as e:
        print(f"kobias.reduction: FAILED: the full netlist: {e} (make N={n} pex first)", file=sys.stderr)
        return 1
    try:
        spec = load_spec(a.spec)
        pl = plan_from_spec(spec, n)
        # where no row of this N names the extracted view, the reduction is held at typ
        corners = ([corner_of(spec, c, t) for c in pl.corners for t in pl.temps] if "extracted" in pl.views
                   else [corner_of(spec, "typ", 27.0)])
        t0 = time.monotonic()
        r = reduce_netlist(full_text)
        red_s = time.monotonic() - t0
        red.write_text(r.text)
        progress(f"[kobias] reduction: {top} {r.summary()} ({red_s:.1f} s)")
        rows = agreement(full, red, top, corners, build / "pex" / "reduction")
        tran = tran_point_seconds(build / f"{top}.spice", red, top, build / "pex" / "reduction" / "tran_point")
    except SpecError as e:
        print(f"kobias.reduction: bad spec: {e}", file=sys.stderr)
        red.unlink(missing_ok=True)
        return 2
    except (b.BenchError, PexError, SpiceError) as e:
        print(f"kobias.reduction: FAILED: {e}", file=sys.stderr)
        red.unlink(missing_ok=True)
        return 1
    probs = [f"{x['corner']} {x['temp_c']:g} C: {p}" for x in rows for p in x["problems"]]
    doc = {"ok": not probs, "problems": probs, "wtau_max": WTAU_MAX, "f_max_hz": F_MAX, "degree_max": DEGREE_MAX,
           "r_short_ohm": R_SHORT_OHM, "merged": r.merged,
           "nodes": list(r.nodes), "res": list(r.res), "caps": list(r.caps), "kept_internal": r.kept_internal,
           "reduce_s": round(red_s, 2), "corners": rows, "tran_point": tran,
           "inputs": record(full=full), "outputs": record(reduced=red)}
    verdict.write_text(json.dumps(doc, indent=1, default=float) + "\n")
    for x in rows:
        d = x["delta"]
        print(f"[kobias] reduction {x['corner']:4s} {x['temp_c']:g} C: Icq {d['icq_pct']:.4f} %, gain "
              f"{d['gain_db']:.4f} dB, Kmin {d['kmin']:.4f}, mu {d['mu_min']:.4f}, NF {d['nf_db']:.4f} dB"
              + ("" if not x["problems"] else "  FAIL"))
    print(f"[kobias] reduction: one .tran point {tran['schematic_s']:.2f} s schematic, {tran['reduced_s']:.2f} s "
          f"reduced extracted ({tran['ratio']:.2f}x)")
    if probs:
        red.unlink()
        print("kobias.reduction: FAILED: the reduced netlist disagrees with the full one: " + "; ".join(probs),
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
