"""Measure an N-unit driver's figures on the schematic and the extracted netlist.

Every reported figure is measured twice by different means and the two must
agree before it is written:
  Icq   .op ammeter in the choke  vs  .tran average of the sense-resistor drop
  gain  two-port GT from .sp S-parameters with the match  vs  .ac of the block
        between matching networks built from ideal elements
The schematic-vs-extracted agreement (Icq within PEX_ICQ_TOL, gain within
PEX_GAIN_TOL_DB) is a gate of its own, read by the spec checker as a row.

Output: build/nN/figures.json ({row_id: {"value", "unit", "conditions"}}),
build/nN/sp_<view>.s2p (Touchstone), build/nN/benches/<view>/<bench>/ run folders.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from . import benches as b
from .sizing import check_units

# Independent-measure agreement: tight enough to catch a factor of 2, a sign or
# a wrong source, loose enough for the analyses' own numerical differences.
ICQ_SELF_TOL = 0.01  # relative, op vs tran
GAIN_SELF_TOL_DB = 0.1  # two-port GT vs matched .ac


class AgreementError(RuntimeError):
    """Two independent measures of one figure disagree: nothing is reported."""


def agree_rel(name: str, a: float, b_: float, tol: float) -> None:
    if not (math.isfinite(a) and math.isfinite(b_)):
        raise AgreementError(f"{name}: non-finite value ({a}, {b_})")
    if a == 0 or abs(a - b_) > tol * abs(a):
        raise AgreementError(f"{name}: {a:.6g} vs {b_:.6g} differ by more than {tol:.1%}")


def agree_abs(name: str, a: float, b_: float, tol: float) -> None:
    if not (math.isfinite(a) and math.isfinite(b_)) or abs(a - b_) > tol:
        raise AgreementError(f"{name}: {a:.4f} vs {b_:.4f} differ by more than {tol}")


def measure_view(view: str, netlist: Path, top: str, run_root: Path, out_dir: Path,
                 corner: b.Corner = b.TYPICAL) -> dict:
    """Icq and matched gain at f0 of one netlist (schematic or extracted), checked."""
    run = run_root / view
    op = b.icq(run / "dc_op", netlist, top, corner)
    icq_a = op["icq_a"]
    icq_t = b.icq_tran(run / "tran_icq", netlist, top, corner)
    agree_rel(f"{view} Icq (.op vs .tran)", icq_a, icq_t, ICQ_SELF_TOL)
    if icq_a <= 0:
        raise AgreementError(f"{view}: Icq {icq_a} A is not a current into the block")
    f, s = b.sparams(run / "sp", netlist, top, corner)
    b.write_touchstone(out_dir / f"sp_{view}.s2p", f, s,
                       comment=f"kobias {top} {view} corner {corner.name} T={corner.temp} C\n"
                               f"VCC={b.VCC} VCAS={b.VCAS} VBIAS={b.VBIAS}, ideal choke and DC blocks")
    s0 = b.interp_s(f, s, b.F0)
    m = b.design_match(s0, b.F0, icq_a)
    g_ac = b.matched_gain(run / "matched", netlist, top, m, corner)
    agree_abs(f"{view} gain (two-port vs matched .ac)", m.gt_db, g_ac, GAIN_SELF_TOL_DB)
    k = b.rollett_k(s)
    return {
        "icq_a": icq_a,
        "icq_tran_a": icq_t,
        "ibias_a": -op["ivbias_a"],
        "gain_db": g_ac,
        "gain_2port_db": m.gt_db,
        "kmin": float(np.min(k)),
        "kmin_f_hz": float(f[int(np.argmin(k))]),
        "match": m.as_dict(),
    }


def figures(n: int, build: Path, netlist: Path, pex: Path | None) -> dict:
    top = f"driver_n{n}"
    run_root = build / "benches"
    cond = {"units": n, "f_hz": b.F0, "vcc_v": b.VCC, "vcas_v": b.VCAS, "vbias_v": b.VBIAS,
            "corner": b.TYPICAL.name, "temp_c": b.TYPICAL.temp,
            "match": "ideal: load line (VCC-V_KNEE)/Icq at the output, conjugate input",
            "v_knee_v": b.V_KNEE}
    views = {"schematic": netlist}
    if pex is not None:
        views["extracted"] = pex
    meas = {}
    for view, path in views.items():
        print(f"[kobias] benches: {top} {view} ({path})", flush=True)
        meas[view] = measure_view(view, path, top, run_root, build)
    out: dict[str, dict] = {}

    def put(row, value, unit, view, **extra):
        out[row] = {"value": value, "unit": unit, "conditions": dict(cond, view=view, **extra)}

    for view, m in meas.items():
        sfx = "" if view == "schematic" else "_pex"
        put(f"icq_ma{sfx}", m["icq_a"] * 1e3, "mA", view, check=f"tran {m['icq_tran_a']*1e3:.4f} mA")
        put(f"gain_db{sfx}", m["gain_db"], "dB", view, check=f"two-port {m['gain_2port_db']:.3f} dB",
            match=m["match"])
        put(f"kmin{sfx}", m["kmin"], "", view, f_min_hz=m["kmin_f_hz"], band_hz=[100e6, 5e9])
    if "extracted" in meas:
        s_, e_ = meas["schematic"], meas["extracted"]
        put("pex_icq_delta_pct", 100 * abs(e_["icq_a"] - s_["icq_a"]) / s_["icq_a"], "%", "both")
        put("pex_gain_delta_db", abs(e_["gain_db"] - s_["gain_db"]), "dB", "both")
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m kobias.figures", description=__doc__.split("\n")[0])
    ap.add_argument("--units", required=True)
    ap.add_argument("--build", required=True, help="build folder of this N (build/nN)")
    ap.add_argument("--netlist", help="schematic netlist (default BUILD/driver_nN.spice)")
    ap.add_argument("--pex", help="extracted netlist (default BUILD/pex/driver_nN.pex.spice)")
    a = ap.parse_args(argv)
    try:
        n = check_units(a.units)
    except ValueError as e:
        ap.error(str(e))
    build = Path(a.build)
    net = Path(a.netlist or build / f"driver_n{n}.spice")
    pex = Path(a.pex or build / "pex" / f"driver_n{n}.pex.spice")
    for p in (net, pex):
        if not p.exists():
            print(f"kobias.figures: {p} does not exist (build it first)", file=sys.stderr)
            return 1
    try:
        res = figures(n, build, net, pex)
    except (b.BenchError, AgreementError) as e:
        print(f"kobias.figures: FAILED: {e}", file=sys.stderr)
        return 1
    tmp = build / "figures.json.tmp"
    tmp.write_text(json.dumps(res, indent=1, sort_keys=True) + "\n")
    tmp.replace(build / "figures.json")
    for k, v in sorted(res.items()):
        print(f"[kobias] {k:22s} {v['value']:10.4f} {v['unit']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
