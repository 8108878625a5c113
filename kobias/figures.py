"""Measure an N-unit driver's figures on the schematic and the extracted netlist.

Every reported figure is measured twice, the second time by kobias.crosscheck, which
shares no design step with the first, and the two must agree before anything is
written (the agreement is part of producing the figure):
  Icq, bias feed, DC power   .op ammeters  vs  a .tran from zero on sense resistors
                             (ICQ_SELF_TOL)
  gain   GT of the .sp S-parameters with the match designed from them  vs  a
         small-signal .tran through L-C networks designed from .ac impedances
         (GAIN_SELF_TOL_DB)
  S, K, mu   .sp port analysis  vs  S from two driven .ac runs on the same grid
         (S_SELF_TOL on S, K_SELF_TOL on K's minimum over the band, MU_SELF_TOL on
         mu's: the lower of Edwards-Sinsky's load-side mu and source-side mu')
  NF     .noise (benches/noise.sp) from a 50 ohm source through ideal L-C networks
         realising the gain's match, to a noiseless load, F = output noise over the
         source resistor's share  vs  ngspice's S-parameter noise parameters (Fmin,
         Rn, Gamma_opt; no network, no source resistor) at the source impedance
         crosscheck designs itself (NF_SELF_TOL_DB). ngspice counts the source's noise
         at the circuit temperature (27 C = 300.15 K), not at the IEEE 290 K: each
         measure refers its F to a 290 K source, F = 1 + (F_c - 1) T_c / 290 K
         (benches.f_ieee; crosscheck by its own reading), which raises NF by 0.09 dB
         at 3.8 dB. The five largest contributions of the block's devices to the
         output noise are recorded with the figure.
  extracted gain on the schematic's board (pex_gain_delta_db)   the extracted .sp S
         between the schematic's match  vs  a .tran of the extracted netlist through
         the L-C networks crosscheck designed for the schematic (PEX_BOARD_GAIN_TOL_DB)
  area   klayout.db's bounding box of the GDS  vs  kobias.signoff.gds_bbox, a GDSII
         stream reader sharing no code with the layout check (AREA_EDGE_TOL_UM per edge)
  K, mu in a package (pkg_kmin, pkg_mu_min; issue 24)   the package deck's `sp` at every
         point of the spec's package sweep (kobias.package: a series lead at each pin and
         at the ground, one ngspice run)  vs  the block's 6-terminal Y(f) from .ac drives
         with the package embedded in numpy at every point: every point's K and mu minima,
         the worst over the sweep and the point it is at (PKG_K_TOL), and every point's S
         (PKG_S_TOL). The package deck's ideal point (every lead 0) is also held to the
         .sp bench's S (PKG_S_TOL).
  OP1dB, PAE and AM-PM at P1dB (issue 25)   the .tran Pin sweep on the view's own match
         (kobias.largesignal: exact integration over whole cycles, a settling check,
         OP1dB at 64, 256 and 1024 points per cycle, the lowest reported and the spread of
         the two finest as op1db_step_spread_db)  vs  two second measures: its -30 dBm gain
         against the .ac transducer gain of the same networks (largesignal.GAIN_AC_TOL_DB),
         every point's fundamental against ngspice's fourier of the same waveform
         (largesignal.FOURIER_TOL_DB)
  V_BE-shift reduction   the unit HBT's cycle-average V_BE at the row's two Pin points,
         the driver's (its Pin sweep) against the resistor-biased reference at the same
         Icq (kobias.vbe_shift: the reference schematic with the same stab_cell, its feed
         set to this view's Icq, K > 1), held for sign and size against Eq. (21) and
         Eq. (20) of the hand analysis
Icq is every current the 1.5 V collector supply delivers (the units' choke path and
the bias follower's collector on the block's vcc pin); the load line of the match
uses the output's DC current (the choke path). The schematic-vs-extracted agreement
(pex_* rows) is a gate of its own, read by the spec checker. Its gain compares the
two views on one board, the one designed for the schematic at that corner (a board is
designed once): with its own match the extracted view would win back about half of a
lost unit's gain. The gain row itself gives each view its own match.

The corners, temperatures and views run are those the spec's rows for this N
name (plan_from_spec): the spec is the one source of them. The extracted view must
be the extraction netlist (it has parasitic R and C; the schematic has none), and
each run folder records the netlist it ran (provenance.json). By default it is the
reduced network (pex/driver_nN.red.spice, kobias.reduction), which it runs only when
that file's agreement with the full network passed (pex/reduce.json); `make pex-full`
runs every bench on the full network instead.

The NF bench runs at exactly the (corner, temperature, view) combinations the spec's
nf_db rows of this N name, at their frequency (which must be benches.F0); the K and
mu rows' band must be the S-parameter grid's (0.1-5 GHz). The package bench runs at
exactly the combinations the pkg_kmin and pkg_mu_min rows of this N name, over the
sweep the spec's `package` section gives (its values are recorded with the figures).

The Pin sweep runs at exactly the combinations the op1db_dbm, op1db_step_spread_db,
pae_p1db_pct, ampm_p1db_deg and vbe_shift_reduction_pct rows of this N name (at f0),
the V_BE shift at the Pin points its row's conditions name (pin_dbm); `--pin-sweep full`
(`make N=8 large`) runs the whole curve for the plots.

Output: build/nN/figures.json (format: kobias/spec.py; '_inputs' names the
netlists' sha256, and the GDS's when the area is measured), Touchstone files
build/nN/sp_<view>_<corner>_<T>C.s2p, the noise figure over the band where NF is
measured (build/nN/nf_<view>_<corner>_<T>C.csv: through the match designed at f0,
and NFmin, both for a 290 K source), K and mu over the band at the package sweep's worst
point where the package bench runs (build/nN/pkg_<view>_<corner>_<T>C.csv), every Pin
sweep point, its figures and the V_BE reference where the sweep runs
(build/nN/pinsweep_<view>_<corner>_<T>C.json), run folders
build/nN/benches/<corner>_<T>C/<view>/.
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import benches as b
from . import crosscheck as xc
from . import largesignal as ls
from . import package as pk
from .provenance import changed as provenance_changed
from .provenance import record
from .signoff.gds_bbox import GdsReadError, gds_bbox_um
from .sizing import units_arg
from .spec import DEFAULT_SPEC, PACKAGE_MEASURES, PackageSweep, Spec, SpecError, load_spec

# Independent-measure agreement: tight enough to catch a factor of 2, a sign or
# a wrong source, loose enough for the analyses' own numerical differences
# (seen at N=1: Icq 0.04 %, gain 0.006 dB, |dS| 1e-8).
ICQ_SELF_TOL = 0.01  # relative, .op vs .tran from zero (1 ohm sense drops: 0.04 %)
GAIN_SELF_TOL_DB = 0.1  # .sp transducer gain vs small-signal .tran
S_SELF_TOL = 1e-3  # |dS|, sp port analysis vs two driven .ac runs (both small-signal)
K_SELF_TOL = 0.01  # K's minimum over the band, .sp vs .ac, same grid
MU_SELF_TOL = 0.01  # mu's minimum over the band (the lower of mu and mu'), .sp vs .ac, same grid
# NF, .noise through the L-C match vs the sp noise parameters at crosscheck's source
# impedance: the 0.1 dB (seen on the N=8 schematic: 0.001 dB).
NF_SELF_TOL_DB = 0.1
# The S-parameter grid (benches.sparams' default): the K and mu rows' band.
SP_BAND_HZ = (100e6, 5e9)
# NF over the band, for the plot: a 100 MHz grid (f0 on it), a quarter of the .sp
# grid's points (each extracted N=8 point costs a .noise and an sp noise solve of the
# whole parasitic network; the plot wants the curve's shape, the figure is at f0).
NOISE_BAND_NPTS = 50
# The extracted block on the schematic's board (pex_gain_delta_db): .sp GT with the
# schematic's match vs the .tran through the networks crosscheck designed for the
# schematic. Away from the extracted block's own match GT is no longer stationary in
# the source and load, so small design differences show more: still 0.1 dB, as above.
PEX_BOARD_GAIN_TOL_DB = 0.1
# The block's bounding box, klayout.db vs this project's own GDSII stream reader, each
# edge: one step of the kit's 5 nm grid. Both read integer database units (1 nm), so
# they agree exactly on this layout (seen: 0 at N=1 and N=8); a lost or extra shape
# on an edge is a whole feature (>= 0.16 um), far past it.
AREA_EDGE_TOL_UM = 0.005
# The package sweep, the package deck's sp vs the Y embedding (kobias.package), for K's
# and mu's minimum at every point, the worst over the sweep and the worst point: K_SELF_TOL's
# 0.01 absolute up to 1 and 1 % of the value above (K reaches 45 on the N=1 schematic,
# where 0.01 would be round-off's scale, not a tolerance). Seen over every point, three
# corners, both views: |dK| <= 2.4e-7 and |dmu| <= 2.2e-9 at N=1 and |dK| <= 2.2e-8,
# |dmu| <= 1.1e-8 at N=8 (make N=1 and make N=8 with decap_cell); before decap_cell, the
# N=8 reduced extraction at wcs: |dmu| <= 9e-5. A swapped pin, a lead at twice its value
# or the best point for the worst moves them by 3 % to several units (before decap_cell,
# vcas 0.5 against 1 nH: K 34.2 against 39.5 on the N=1 schematic; tests/test_package.py
# plants each).
PKG_K_TOL = 0.01


def pkg_tol(x: float) -> float:
    """The package sweep's K and mu tolerance at a value x: 0.01, or 1 % above 1."""
    return PKG_K_TOL * max(1.0, abs(x))


# S of each point, relative to max(1, |S|) element by element, and the package deck's
# ideal point against the .sp bench's S. Seen: 3.7e-4 at N=1 and 3.1e-4 at N=8, the ideal
# point 6.1e-4 (N=1 extracted) and 1.1e-3 (N=8); before decap_cell up to 1.0e-3 (the N=8
# schematic at wcs, all pins 3 nH and the ground 0.2 nH, where |S21| reached 53). The
# 1 F DC blocks and 1 H choke of the S-parameter decks beside 50 ohm leave the solver
# round-off of that order, and it depends on the circuit's topology: the same package
# deck with 1 uF and 1 mH agreed with the embedding to 5e-9 on the N=1 schematic, while
# the .sp bench's own S (1 F, 1 H) stood 5.4e-4 from the embedding with 1 F and 1 H
# (typ). K and mu do not feel it (above). A lead moved from rfin to rfout, which K does
# not see at all, moves S by 0.1 and more at 5 GHz.
PKG_S_TOL = 0.01


class AgreementError(RuntimeError):
    """Two independent measures of one figure disagree: nothing is reported."""


_PROGRESS = threading.Lock()


def progress(line: str) -> None:
    """One whole line on stdout. The jobs run in threads and print() writes the text
    and its newline in two calls, so lines of parallel jobs ran together."""
    with _PROGRESS:
        sys.stdout.write(line + "\n")
        sys.stdout.flush()


def agree_rel(name: str, a: float, b_: float, tol: float) -> None:
    if not (math.isfinite(a) and math.isfinite(b_)):
        raise AgreementError(f"{name}: non-finite value ({a}, {b_})")
    if a == 0 or abs(a - b_) > tol * abs(a):
        raise AgreementError(f"{name}: {a:.6g} vs {b_:.6g} differ by more than {tol:.1%}")


def agree_abs(name: str, a: float, b_: float, tol: float) -> None:
    if not (math.isfinite(a) and math.isfinite(b_)) or abs(a - b_) > tol:
        raise AgreementError(f"{name}: {a:.4f} vs {b_:.4f} differ by more than {tol}")


def agree_s(name: str, a: np.ndarray, b_: np.ndarray, tol: float) -> float:
    """Largest |dS| between two S-parameter sets; AgreementError past tol."""
    if a.shape != b_.shape:
        raise AgreementError(f"{name}: shapes {a.shape} and {b_.shape} differ")
    ds = float(np.max(np.abs(a - b_)))
    if not ds <= tol:  # also catches NaN
        raise AgreementError(f"{name}: differ by {ds:.2e} > {tol}")
    return ds


# A parasitic element line of an extraction netlist: R or C with a plain value.
_PARASITIC = re.compile(r"^([RC])\S*\s+\S+\s+\S+\s+[-+0-9.eE]+[a-zA-Z]*\s*$", re.M)


def parasitics(netlist: Path) -> dict[str, int]:
    """{'R': n, 'C': n}: the parasitic resistors and capacitors a netlist holds."""
    found = [m.group(1) for m in _PARASITIC.finditer(Path(netlist).read_text())]
    return {"R": found.count("R"), "C": found.count("C")}


REDUCED_MARK = "* reduced (kobias.signoff.pex_reduce)"


def reduction_verdict_problems(netlist: Path) -> list[str]:
    """Why a reduced extracted netlist may not stand for the extraction ([] when it may):
    its verdict (kobias.reduction's reduce.json beside it) must have passed the agreement
    with the full network for exactly this file. A netlist that is not a reduction
    (the full extraction, `make pex-full`) needs none."""
    netlist = Path(netlist)
    with open(netlist) as fh:
        if not any(line.startswith(REDUCED_MARK) for line in fh):
            return []
    verdict = netlist.with_name("reduce.json")
    if not verdict.is_file():
        return [f"{netlist.name} is a reduced network and {verdict} (its agreement with the full one) is missing"]
    doc = json.loads(verdict.read_text())
    why = provenance_changed(doc.get("outputs"), {"reduced": netlist})
    if not doc.get("ok") or doc.get("problems"):
        why.append(f"its agreement with the full network failed: {'; '.join(doc.get('problems') or ['not ok'])}")
    return [f"{netlist.name}: {w}" for w in why]


def check_view_netlist(view: str, netlist: Path) -> dict[str, int]:
    """The extracted view runs an extraction (parasitic R and C both there); the
    schematic view runs none. Anything else is a wiring mistake, never a figure."""
    p = parasitics(netlist)
    if view == "extracted" and not (p["R"] > 0 and p["C"] > 0):
        raise b.BenchError(f"the extracted view was given {netlist}, which holds {p['R']} parasitic R and "
                           f"{p['C']} C: not an R-C extraction")
    if view == "extracted":
        bad = reduction_verdict_problems(netlist)
        if bad:
            raise b.BenchError("the extracted view may not run a reduced network without its agreement: "
                               + "; ".join(bad))
    if view == "schematic" and (p["R"] or p["C"]):
        raise b.BenchError(f"the schematic view was given {netlist}, which holds {p['R']} parasitic R and "
                           f"{p['C']} C: an extraction, not the schematic")
    return p


def band_stability(f: np.ndarray, s: np.ndarray, band: tuple[float, float] = SP_BAND_HZ) -> dict:
    """K and mu over a band, from S on a grid whose first and last points are the band's
    ends: kmin (Rollett K's minimum), mu_min (the lower of Edwards-Sinsky's load-side
    mu and source-side mu' at their minima), mu_load_min, mu_source_min, and the
    frequency of each minimum. Every grid point counts: one point alone decides."""
    f = np.asarray(f, float)
    if len(f) < 2 or abs(f[0] - band[0]) > 1e-6 * band[0] or abs(f[-1] - band[1]) > 1e-6 * band[1]:
        ends = f"{f[0]:g}-{f[-1]:g} Hz" if len(f) else "(empty)"
        raise b.BenchError(f"the S-parameter grid {ends} is not the band {band[0]:g}-{band[1]:g} Hz")
    k = b.rollett_k(s)
    mu, mu_p = b.edwards_sinsky_mu(s)
    if not (np.all(np.isfinite(k)) and np.all(np.isfinite(mu)) and np.all(np.isfinite(mu_p))):
        raise b.BenchError("K or mu is not finite on the grid")
    ik, im, ip = int(np.argmin(k)), int(np.argmin(mu)), int(np.argmin(mu_p))
    low = min((mu[im], f[im]), (mu_p[ip], f[ip]))
    return {"kmin": float(k[ik]), "kmin_f_hz": float(f[ik]), "mu_min": float(low[0]), "mu_f_hz": float(low[1]),
            "mu_load_min": float(mu[im]), "mu_load_f_hz": float(f[im]),
            "mu_source_min": float(mu_p[ip]), "mu_source_f_hz": float(f[ip])}


def device_labels(netlist: Path, names: list[str]) -> dict[str, str]:
    """What a flat netlist's devices are, for the noise contributions of an extraction
    (Magic names them X111, R34871): name -> 'x111.nr1 (rppd l=0.7u w=0.5u)' or
    'r34871 (52.94 ohm on a_380_23666)'. Names not found at the top level stay as they are."""
    heads = {n.split(".")[0].lower(): n for n in names}
    out = {}
    for line in Path(netlist).read_text().splitlines():
        tok = line.split()
        if not tok or tok[0].lower() not in heads:
            continue
        name = heads[tok[0].lower()]
        if tok[0][0] in "Xx":
            model = [x for x in tok[1:] if "=" not in x][-1]  # nodes first, then the subcircuit
            size = " ".join(x for x in tok if x.split("=")[0].lower() in ("l", "w", "nx", "le", "we"))
            out[name] = f"{name} ({model} {size})".replace(" )", ")")
        elif tok[0][0] in "Rr" and len(tok) >= 4:
            out[name] = f"{name} ({tok[3]} ohm on {tok[1].split('.')[0]})"
    return out


def noise_measure(run: Path, netlist: Path, top: str, corner: b.Corner, m: b.Match, design: dict,
                  out_dir: Path, view: str) -> dict:
    """NF at f0 of one netlist on its own match m, twice (module docstring), and over the
    band for the plot (the CSV). AgreementError past NF_SELF_TOL_DB; the noise deck's
    networks must give the match's transducer gain (GAIN_SELF_TOL_DB)."""
    nz = b.noise_figure(run / "noise", netlist, top, corner, m)
    agree_abs(f"{view} gain of the noise deck's L-C networks vs the match's", nz["gain_ac_db"], m.gt_db,
              GAIN_SELF_TOL_DB)
    second = xc.nf_noise_parameters(run / "sp_noise", netlist, top, corner, design)
    agree_abs(f"{view} NF, corner {corner.name} {corner.temp:g} C (.noise through the L-C match vs the sp "
              f"noise parameters at crosscheck's source impedance)", nz["nf_db"], second["nf_db"], NF_SELF_TOL_DB)
    fb, nfb = b.noise_band(run / "noise_band", netlist, top, corner, m, *SP_BAND_HZ, npts=NOISE_BAND_NPTS)
    par = b.noise_parameters(run / "sp_noise_band", netlist, top, corner, *SP_BAND_HZ, npts=NOISE_BAND_NPTS)
    if not np.allclose(par["f"], fb, rtol=1e-9):
        raise b.BenchError(f"{view}: the noise decks' grids differ")
    t_c = corner.temp + 273.15
    nfmin = 10 * np.log10(b.f_ieee(10 ** (par["nfmin_c_db"] / 10), t_c))
    i0 = int(np.argmin(abs(fb - b.F0)))
    if abs(fb[i0] - b.F0) > 1e-3 or abs(nfb[i0] - nz["nf_db"]) > 0.01:
        raise b.BenchError(f"{view}: the band's NF at f0 ({nfb[i0]:.4f} dB at {fb[i0]:g} Hz) is not the "
                           f"figure's ({nz['nf_db']:.4f} dB)")
    csv = out_dir / f"nf_{view}_{corner.name}_{corner.temp:g}C.csv"
    rows = [f"{x:.6e},{y:.6f},{z:.6f}" for x, y, z in zip(fb, nfb, nfmin)]
    csv.write_text(f"# kobias {top} {view} corner {corner.name} T={corner.temp:g} C: NF (dB) for a 290 K "
                   f"source through the match designed at {b.F0:g} Hz, and NFmin (dB, 290 K)\n"
                   "f_hz,nf_db,nfmin_db\n" + "\n".join(rows) + "\n")
    if view == "extracted":  # Magic's flat names say nothing: name each device's kind and size
        labels = device_labels(netlist, [k for k, _ in nz["top_noise"][:5]])
        nz = {**nz, "top_noise": [(labels.get(k, k), p) for k, p in nz["top_noise"][:5]]}
    return {**nz, "nf_check_db": second["nf_db"], "nf_check": second, "nfmin_f0_db": float(nfmin[i0])}


def measure_view(view: str, netlist: Path, top: str, run_root: Path, out_dir: Path,
                 corner: b.Corner = b.TYPICAL, noise: bool = False, gain_check: bool = True) -> dict:
    """Icq, supplies, gain at f0, S, K and mu of one netlist (schematic or extracted),
    and, with `noise`, NF at f0; each checked against its second measure."""
    check_view_netlist(view, netlist)
    run = run_root / view
    op = b.dc_supplies(run / "dc_op", netlist, top, corner)
    tr = xc.supplies_from_zero(run / "tran_icq", netlist, top, corner)
    agree_rel(f"{view} Icq (.op vs .tran from zero)", op["icq_a"], tr["icq_a"], ICQ_SELF_TOL)
    agree_rel(f"{view} output current (.op vs .tran from zero)", op["ichoke_a"], tr["iout_a"], ICQ_SELF_TOL)
    agree_rel(f"{view} bias-feed current (.op vs .tran from zero)", op["ibias_a"], tr["ibias_a"], ICQ_SELF_TOL)
    agree_rel(f"{view} DC power (.op vs .tran from zero)", op["pdc_w"], tr["pdc_w"], ICQ_SELF_TOL)
    if op["icq_a"] <= 0 or op["ichoke_a"] <= 0:
        raise AgreementError(f"{view}: Icq {op['icq_a']} A is not a current into the block")
    f, s = b.sparams(run / "sp", netlist, top, corner)
    b.write_touchstone(out_dir / f"sp_{view}_{corner.name}_{corner.temp:g}C.s2p", f, s,
                       comment=f"kobias {top} {view} corner {corner.name} T={corner.temp} C\n"
                               f"VCC={b.VCC} VCAS={b.VCAS} VBIAS={b.VBIAS}, ideal choke and DC blocks")
    fa, sa = b.sparams_ac(run / "ac_s", netlist, top, corner, fstart=float(f[0]), fstop=float(f[-1]),
                          npts=len(f))
    if not np.allclose(fa, f, rtol=1e-9):
        raise AgreementError(f"{view}: .ac grid differs from the .sp grid")
    ds = agree_s(f"{view} S-parameters (.sp vs two .ac runs)", s, sa, S_SELF_TOL)
    st, st_ac = band_stability(f, s), band_stability(fa, sa)
    agree_abs(f"{view} K minimum (.sp vs .ac)", st["kmin"], st_ac["kmin"], K_SELF_TOL)
    agree_abs(f"{view} mu minimum (.sp vs .ac)", st["mu_min"], st_ac["mu_min"], MU_SELF_TOL)
    s_f0 = b.interp_s(f, s, b.F0)  # f0 is a grid point: the measured S, not interpolated
    m = b.design_match(s_f0, b.F0, op["ichoke_a"])
    tg = {"gain_db": None, "design": None}  # gain_check False: no row asks this view's gain
    if gain_check or noise:
        tg = xc.tran_gain_db(run / "tran_gain", netlist, top, corner, tr["iout_a"])
        agree_abs(f"{view} gain (.sp two-port vs small-signal .tran)", m.gt_db, tg["gain_db"], GAIN_SELF_TOL_DB)
    nf = noise_measure(run, netlist, top, corner, m, tg["design"], out_dir, view) if noise else None
    return {
        "icq_a": op["icq_a"], "icq_tran_a": tr["icq_a"],
        "ichoke_a": op["ichoke_a"],
        "ibias_a": op["ibias_a"], "ibias_tran_a": tr["ibias_a"],
        "pdc_w": op["pdc_w"], "pdc_tran_w": tr["pdc_w"],
        "gain_db": m.gt_db, "gain_tran_db": tg["gain_db"],
        "kmin": st["kmin"], "kmin_ac": st_ac["kmin"], "s_check": ds, "kmin_f_hz": st["kmin_f_hz"],
        "stability": st, "mu_min_ac": st_ac["mu_min"],
        "noise": nf,
        "match": m.as_dict(),
        "match_obj": m,  # for the Pin sweep's networks (not written to figures.json)
        "s_f0": s_f0,  # the block at f0, to be put on another view's board
        "sp_f": f, "sp_s": s,  # the .sp bench's S over the band (the package deck's ideal point is held to it)
        "tran_design": tg["design"],  # the second measure's own networks for this view
    }


def gain_on_board(s0: np.ndarray, match: dict) -> float:
    """Transducer gain (dB) at f0 of a block (S at f0) between a given board's match
    (a Match.as_dict, designed for another netlist): the board is designed once, and a
    block measured on it is not re-matched."""
    w = 2 * math.pi * match["f0"]
    z = b.s_to_z(s0)
    zl = 1 / (1 / match["r_load"] + 1 / (1j * w * match["l_out"]))
    zs = complex(*match["z_source"])
    return 10 * math.log10(b.transducer_gain(z, zs, zl))


def gain_with_match(run_dir: Path, netlist: Path, top: str, corner: b.Corner, match: dict) -> float:
    """gain_on_board of a netlist, its S at f0 from its own .sp run."""
    f, s = b.sparams(run_dir, netlist, top, corner, fstart=match["f0"] - 25e6, fstop=match["f0"] + 25e6, npts=3)
    return gain_on_board(b.interp_s(f, s, match["f0"]), match)


def extracted_on_schematic_board(run_root: Path, netlist: Path, top: str, corner: b.Corner,
                                 sch: dict, ext: dict) -> dict:
    """The extracted block's gain on the board designed for the schematic at the same
    corner (what pex_gain_delta_db compares with the schematic's gain), measured twice:
    its .sp S at f0 between the schematic's match (benches.design_match), and a
    small-signal .tran of the extracted netlist through the L-C networks crosscheck
    designed for the schematic (no design step shared). AgreementError past
    PEX_BOARD_GAIN_TOL_DB."""
    first = gain_on_board(ext["s_f0"], sch["match"])
    tg = xc.tran_gain_through(run_root / "extracted" / "tran_gain_schematic_board", netlist, top, corner,
                              sch["tran_design"])
    agree_abs(f"extracted gain on the schematic's board, corner {corner.name} {corner.temp:g} C "
              f"(.sp with the schematic's match vs .tran through the schematic's L-C networks)",
              first, tg["gain_db"], PEX_BOARD_GAIN_TOL_DB)
    return {"gain_db": first, "gain_tran_db": tg["gain_db"]}


def klayout_bbox_um(gds: Path) -> tuple[float, float, float, float]:
    """(left, bottom, right, top) in um of the GDS's top cell, read by klayout.db."""
    import klayout.db as kdb

    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise b.BenchError(f"klayout.db cannot read {gds}: {e}") from None
    tops = ly.top_cells()
    if len(tops) != 1:
        raise b.BenchError(f"{gds}: expected one top cell, found {[c.name for c in tops]}")
    bx = tops[0].dbbox()
    return (bx.left, bx.bottom, bx.right, bx.top)


def area_measure(gds: Path) -> dict:
    """The block's bounding-box area (um2) read by klayout.db, held edge by edge
    against this project's own GDSII stream reader (kobias.signoff.gds_bbox, which
    shares no code with the layout check); AgreementError past AREA_EDGE_TOL_UM."""
    first = klayout_bbox_um(gds)
    try:
        second = gds_bbox_um(gds)
    except GdsReadError as e:
        raise AgreementError(f"area: the GDSII stream reader cannot read {gds}: {e}") from None
    for k, side in enumerate(("left", "bottom", "right", "top")):
        d = abs(first[k] - second[k])
        if not d <= AREA_EDGE_TOL_UM:  # also catches NaN
            raise AgreementError(f"area: the {side} edge of {gds} is at {first[k]:.4f} um by klayout.db and "
                                 f"{second[k]:.4f} um by the GDSII stream reader ({d:.4f} um > {AREA_EDGE_TOL_UM} um)")
    area = (first[2] - first[0]) * (first[3] - first[1])
    area_check = (second[2] - second[0]) * (second[3] - second[1])
    return {"area_um2": area, "area_check_um2": area_check, "bbox_um": list(first), "bbox_check_um": list(second)}


def s_rel_diff(a: np.ndarray, b_: np.ndarray) -> float:
    """Largest |a - b| / max(1, |b|) element by element (NaN if either is not finite)."""
    if a.shape != b_.shape:
        raise AgreementError(f"S shapes {a.shape} and {b_.shape} differ")
    d = np.abs(a - b_) / np.maximum(1.0, np.abs(b_))
    return float(np.max(d)) if np.all(np.isfinite(d)) else float("nan")


def package_agreement(what: str, names: list[str], f: np.ndarray, s_first: np.ndarray,
                      s_second: np.ndarray) -> dict:
    """The package sweep's two measures held together (S[point, f, 2, 2] each, on the
    grid f): every point's S (PKG_S_TOL), K's and mu's minima (pkg_tol), the worst over the
    sweep and the point each measure finds worst: the first by its points' minima
    (kobias.package.worst_over_sweep), the second by numpy's argmin over every point and
    frequency at once. AgreementError past a tolerance; else the sweep's figures:
    per point (name, K min, its f, mu min, its f), the worst K and mu with point and
    frequency by each measure, and the largest differences seen."""
    if s_first.shape != s_second.shape or s_first.shape[0] != len(names):
        raise AgreementError(f"{what}: {len(names)} points, S of shapes {s_first.shape} and {s_second.shape}")
    first = pk.point_stability(s_first)
    k2 = b.rollett_k(s_second)
    mu2 = np.minimum(*b.edwards_sinsky_mu(s_second))
    if not (np.all(np.isfinite(k2)) and np.all(np.isfinite(mu2))):
        raise AgreementError(f"{what}: the embedding's K or mu is not finite")
    out = {"points": [], "max_ds_rel": 0.0, "max_dk": 0.0, "max_dmu": 0.0}
    for i, (name, x) in enumerate(zip(names, first)):
        ds = s_rel_diff(s_first[i], s_second[i])
        if not ds <= PKG_S_TOL:
            raise AgreementError(f"{what}, point {name}: S of the package deck and of the embedded Y differ by "
                                 f"{ds:.2e} (relative) > {PKG_S_TOL}")
        k_2, m_2 = float(k2[i].min()), float(mu2[i].min())
        for fig, a, c in (("K", x["kmin"], k_2), ("mu", x["mu_min"], m_2)):
            if not abs(a - c) <= pkg_tol(c):
                raise AgreementError(f"{what}, point {name}: {fig} minimum {a:.4f} (package deck) vs {c:.4f} "
                                     f"(embedded Y) differ by more than {pkg_tol(c):.4g}")
        out["max_ds_rel"] = max(out["max_ds_rel"], ds)
        out["max_dk"] = max(out["max_dk"], abs(x["kmin"] - k_2))
        out["max_dmu"] = max(out["max_dmu"], abs(x["mu_min"] - m_2))
        out["points"].append([name, x["kmin"], float(f[x["k_index"]]), x["mu_min"], float(f[x["mu_index"]])])
    for fig, key, idx, arr in (("K", "kmin", "k_index", k2), ("mu", "mu_min", "mu_index", mu2)):
        i1 = pk.worst_over_sweep([x[key] for x in first])
        i2, j2 = pk.worst_of_array(arr)
        v1, v2 = first[i1][key], float(arr[i2, j2])
        if not abs(v1 - v2) <= pkg_tol(v2):
            raise AgreementError(f"{what}: worst {fig} over the sweep {v1:.4f} (package deck, {names[i1]}) vs "
                                 f"{v2:.4f} (embedded Y, {names[i2]}) differ by more than {pkg_tol(v2):.4g}")
        # the two may name different points only where those points are equally worst
        at1, at2 = float(arr[i1].min()), first[i2][key]
        if i1 != i2 and not (abs(at1 - v2) <= pkg_tol(v2) and abs(at2 - v1) <= pkg_tol(v1)):
            raise AgreementError(f"{what}: the worst {fig} is at {names[i1]} by the package deck ({v1:.4f}; the "
                                 f"embedding has {at1:.4f} there) and at {names[i2]} by the embedded Y ({v2:.4f}; "
                                 f"the deck has {at2:.4f} there)")
        out[key] = {"value": v1, "point": i1, "f_hz": float(f[first[i1][idx]]),
                    "check": {"value": v2, "point": i2, "f_hz": float(f[j2])}}
    return out


def package_measure(view: str, netlist: Path, top: str, run_root: Path, out_dir: Path, corner: b.Corner,
                    sweep: PackageSweep, sp_f: np.ndarray, sp_s: np.ndarray) -> dict:
    """K and mu of one netlist over the spec's package sweep, measured twice (module
    docstring) and held together (package_agreement); the package deck's ideal point is
    held to the .sp bench's S (sp_f, sp_s). Writes K and mu over the band at the worst
    points (pkg_<view>_<corner>_<T>C.csv in out_dir)."""
    points = pk.sweep_points(sweep)
    names = [p.name for p in points]
    run = run_root / view / "package"
    t0 = time.monotonic()
    f, s = pk.sweep_sparams(run / "sp", netlist, top, corner, points)
    t1 = time.monotonic()
    fy, y = pk.block_admittance(run / "y", netlist, top, corner)
    t2 = time.monotonic()
    if not (np.allclose(fy, f, rtol=1e-9) and len(sp_f) == len(f) and np.allclose(sp_f, f, rtol=1e-9)):
        raise AgreementError(f"{view}: the package decks' grid differs from the .sp bench's")
    where = f"{view} package sweep, corner {corner.name} {corner.temp:g} C"
    ideal = next((i for i, p in enumerate(points) if not any(p.leads_nh)), None)
    if ideal is None:
        raise b.BenchError(f"{where}: the sweep has no ideal point")
    ds = s_rel_diff(s[ideal], sp_s)
    if not ds <= PKG_S_TOL:
        raise AgreementError(f"{where}: the ideal point (every lead 0) and the .sp bench's S differ by {ds:.2e} "
                             f"(relative) > {PKG_S_TOL}")
    agreed = package_agreement(where, names, f, s, pk.embedded_sweep(fy, y, points))
    ik, im = agreed["kmin"]["point"], agreed["mu_min"]["point"]
    k_curve = b.rollett_k(s[ik])
    mu_curve = np.minimum(*b.edwards_sinsky_mu(s[im]))
    csv = out_dir / f"pkg_{view}_{corner.name}_{corner.temp:g}C.csv"
    csv.write_text(f"# kobias {top} {view} corner {corner.name} T={corner.temp:g} C: package sweep, K at its worst "
                   f"point ({names[ik]}) and min(mu, mu') at its worst point ({names[im]})\n"
                   "f_hz,k,mu\n" + "\n".join(f"{x:.6e},{k:.6g},{m:.6g}" for x, k, m in zip(f, k_curve, mu_curve))
                   + "\n")
    progress(f"[kobias] package sweep: {top} {view} corner {corner.name} {corner.temp:g} C: {len(points)} points, "
             f"sp {t1 - t0:.1f} s, admittance {t2 - t1:.1f} s; worst K {agreed['kmin']['value']:.4f} at "
             f"{names[ik]}, worst mu {agreed['mu_min']['value']:.4f} at {names[im]}")
    return {**agreed, "names": names, "leads_nh": [p.as_dict() for p in points], "ideal_ds_rel": ds,
            "sweep": sweep.as_dict()}


# The .tran Pin sweep's figures (kobias.largesignal; the V_BE shift against the
# reference, kobias.vbe_shift): measured at exactly the combinations their rows name.
LARGE_MEASURES = ("op1db_dbm", "op1db_step_spread_db", "pae_p1db_pct", "ampm_p1db_deg")
VBE_MEASURES = ("vbe_shift_reduction_pct",)
def large_measure(view: str, netlist: Path, top: str, n: int, run_root: Path, out_dir: Path, corner: b.Corner,
                  match: b.Match, icq_a: float, form: str, vbe_pins: tuple[float, ...]) -> dict:
    """The .tran Pin sweep of one netlist on its own match (kobias.largesignal.sweep) and,
    where vbe_pins are given, the V_BE shift against the resistor-biased reference at this
    view's Icq (kobias.vbe_shift). Writes pinsweep_<view>_<corner>_<T>C.json in out_dir."""
    from . import vbe_shift as vs
    from .sizing import sizes_for

    probes = ls.SCHEMATIC_PROBES if view == "schematic" else ls.extracted_probes(netlist, sizes_for(n).unit_nx)
    where = f"{view} corner {corner.name} {corner.temp:g} C"
    t0 = time.monotonic()
    sw = ls.sweep(run_root / view / "pinsweep", netlist, top, corner, match, probes, form,
                  vbe_pins=vbe_pins or (ls.PIN_REF_DBM,), where=where)
    vbe = None
    if vbe_pins:
        grid = {q: tuple(vbe_pins) for q in ls.VBE_PPC}
        if form == "full":  # the reference's V_BE over the driver's whole curve, for the plot
            q0 = ls.VBE_PPC[0]
            grid[q0] = tuple(sorted({p["pin_dbm"] for p in sw["points"][str(q0)]} | set(vbe_pins)))
        ref = vs.reference_measure(run_root / view / "vbe_reference", n, corner, icq_a, grid)
        vbe = {**vs.reduction(sw["vbe_points"], ref, n, pins=tuple(vbe_pins)), "reference": ref}
    c = sw["op1db"]
    progress(f"[kobias] Pin sweep: {top} {where}: OP1dB {c['op1db_dbm']:.3f} dBm (by points per cycle "
             + ", ".join(f"{q}: {v:.3f}" for q, v in c["by_ppc"].items())
             + f"; spread {c['spread_db']:.3f} dB), PAE {sw['pae_p1db_pct']:.1f} %, AM-PM {sw['ampm_p1db_deg']:+.2f} deg"
             + (f", V_BE-shift reduction {vbe['vbe_shift_reduction_pct']:.1f} %" if vbe else "")
             + f" ({time.monotonic() - t0:.0f} s)")
    doc = {"top": top, "view": view, "corner": corner.name, "temp_c": corner.temp, "netlist": str(netlist),
           "sweep": sw, "vbe": vbe}
    (out_dir / f"pinsweep_{view}_{corner.name}_{corner.temp:g}C.json").write_text(json.dumps(doc, indent=1) + "\n")
    return doc


# Figures this module measures (the spec's `measure` names).
MEASURES = ("icq_ma", "ibias_ma", "pdc_mw", "gain_db", "kmin", "mu_min", "nf_db", "pex_icq_delta_pct",
            "pex_gain_delta_db", *PACKAGE_MEASURES, *LARGE_MEASURES, *VBE_MEASURES)
LAYOUT_MEASURES = ("area_um2",)  # read from the GDS, at no corner or view
BAND_MEASURES = ("kmin", "mu_min", *PACKAGE_MEASURES)  # the worst over the S-parameter grid's band
NOISE_MEASURES = ("nf_db",)  # the NF bench, at f0


@dataclass(frozen=True)
class Plan:
    """What the spec asks of this N: corners, temperatures and views to run, and the
    (corner, temperature, view) combinations at which the NF bench runs."""
    corners: tuple[str, ...]
    temps: tuple[float, ...]
    views: tuple[str, ...]
    noise: frozenset[tuple[str, float, str]] = frozenset()
    # views whose gain_db (and its .tran second measure) a row asks for; the schematic's
    # always (the agreement rows' reference)
    gain_views: frozenset[str] = frozenset({"schematic"})
    # (corner, temperature, view) combinations at which the package bench runs
    package: frozenset[tuple[str, float, str]] = frozenset()
    # ... at which the .tran Pin sweep runs (LARGE_MEASURES and VBE_MEASURES rows), and
    # the V_BE shift with its reference (VBE_MEASURES rows) at the Pin points they name
    large: frozenset[tuple[str, float, str]] = frozenset()
    vbe: frozenset[tuple[str, float, str]] = frozenset()
    vbe_pins: tuple[float, ...] = ()


def plan_from_spec(spec: Spec, n: int) -> Plan:
    """The union of the coverage axes of every row of this N that we measure; the
    benches run exactly this, so the spec and the benches cannot drift apart. The NF
    bench runs at each combination of the NF rows' axes, at their frequency, which
    must be the benches' f0; the K and mu rows' band must be the S-parameter grid's."""
    corners, temps, views = {"typ"}, {27.0}, {"schematic"}
    noise: set[tuple[str, float, str]] = set()
    package: set[tuple[str, float, str]] = set()
    large: set[tuple[str, float, str]] = set()
    vbe: set[tuple[str, float, str]] = set()
    vbe_pins: set[tuple[float, ...]] = set()
    gain_views = {"schematic"}
    for row in spec.rows_for(n):
        if row.measure not in MEASURES:
            continue
        ax = row.axes()
        if row.measure == "gain_db":
            gain_views |= set(ax.get("view", ("schematic",)))
        corners |= set(ax.get("corner", ()))
        temps |= {float(t) for t in ax.get("temp_c", ())}
        views |= set(ax.get("view", ()))
        if row.measure.startswith("pex_"):
            views |= {"schematic", "extracted"}
        if row.measure in BAND_MEASURES and row.frequency_hz != SP_BAND_HZ:
            raise b.BenchError(f"row {row.id}: band {row.frequency_hz} Hz, but the S-parameter benches "
                               f"sweep {SP_BAND_HZ} Hz")
        if row.measure in PACKAGE_MEASURES:
            if (pk.FSTART_HZ, pk.FSTOP_HZ) != SP_BAND_HZ:
                raise b.BenchError(f"row {row.id}: the package decks sweep {pk.FSTART_HZ:g}-{pk.FSTOP_HZ:g} Hz, "
                                   f"not the S-parameter grid's {SP_BAND_HZ} Hz")
            package |= {(c, float(t), v) for c in ax.get("corner", ("typ",)) for t in ax.get("temp_c", (27.0,))
                        for v in ax.get("view", ("schematic",))}
        combos = {(c, float(t), v) for c in ax.get("corner", ("typ",)) for t in ax.get("temp_c", (27.0,))
                  for v in ax.get("view", ("schematic",))}
        if row.measure in LARGE_MEASURES + VBE_MEASURES:
            if row.frequency_hz != b.F0:
                raise b.BenchError(f"row {row.id}: at {row.frequency_hz} Hz, but the Pin sweep runs at {b.F0:g} Hz")
            large |= combos
        if row.measure in VBE_MEASURES:
            pins = row.conditions.get("pin_dbm")
            if not (isinstance(pins, list) and len(pins) == 2 and all(isinstance(x, (int, float)) for x in pins)
                    and pins[0] < pins[1]):
                raise b.BenchError(f"row {row.id}: conditions.pin_dbm must be [from, to] in dBm, got {pins!r}")
            vbe |= combos
            vbe_pins.add(tuple(float(x) for x in pins))
        if row.measure in NOISE_MEASURES:
            if row.frequency_hz != b.F0:
                raise b.BenchError(f"row {row.id}: at {row.frequency_hz} Hz, but the NF bench runs at {b.F0:g} Hz")
            noise |= {(c, float(t), v) for c in ax.get("corner", ("typ",)) for t in ax.get("temp_c", (27.0,))
                      for v in ax.get("view", ("schematic",))}
    order = {"typ": 0}
    return Plan(corners=tuple(sorted(corners, key=lambda c: (order.get(c, 1), c))),
                temps=tuple(sorted(temps)), views=tuple(v for v in ("schematic", "extracted") if v in views),
                noise=frozenset(noise), gain_views=frozenset(gain_views), package=frozenset(package),
                large=frozenset(large), vbe=frozenset(vbe), vbe_pins=_one_pin_pair(vbe_pins))


def _one_pin_pair(pairs: set[tuple[float, ...]]) -> tuple[float, ...]:
    if len(pairs) > 1:
        raise b.BenchError(f"the V_BE-shift rows name different Pin points: {sorted(pairs)}")
    return next(iter(pairs), ())


def corner_of(spec: Spec, name: str, temp: float) -> b.Corner:
    c = spec.corners[name]
    return b.Corner(name=name, hbt=c["hbt"], mos=c["mos"], res=c["res"], cap=c["cap"], temp=temp)


def layout_rows(spec: Spec, n: int) -> tuple[str, ...]:
    """The layout measures the spec asks of this N (area_um2 at N=8)."""
    return tuple(sorted({r.measure for r in spec.rows_for(n) if r.measure in LAYOUT_MEASURES}))


def figures(n: int, build: Path, netlists: dict[str, Path], spec: Spec, gds: Path | None = None,
            form: str = "short") -> dict:
    """Run the plan; return figures.json content (measure -> list of measurements).
    `gds` is the block's layout, read when the spec asks for a layout measure; `form` is
    the Pin sweep's (kobias.largesignal: short, or full for `make N=8 large`)."""
    top = f"driver_n{n}"
    pl = plan_from_spec(spec, n)
    missing = [v for v in pl.views if v not in netlists]
    if missing:
        raise b.BenchError(f"the spec asks for views {missing} that were not built")
    layout = layout_rows(spec, n)
    if layout and gds is None:
        raise b.BenchError(f"the spec asks for {', '.join(layout)} of {top}, and no GDS was given")
    if pl.package and spec.package is None:
        raise b.BenchError(f"the spec asks for the package sweep of {top} and names no sweep (package)")
    out: dict[str, list] = {}

    def put(measure, value, unit, **cond):
        c = {"units": n, "f_hz": b.F0, "vcc_v": b.VCC, "vcas_v": b.VCAS, "vbias_v": b.VBIAS}
        c.update(cond)
        out.setdefault(measure, []).append({"value": float(value), "unit": unit, "conditions": c})

    inputs = {v: netlists[v] for v in pl.views}
    if layout:  # first: a layout the two readers disagree on stops before any bench
        inputs["gds"] = gds
        progress(f"[kobias] area: {top} {gds}")
        a = area_measure(Path(gds))
        out["area_um2"] = [{"value": a["area_um2"], "unit": "um2", "conditions": {
            "units": n, "bbox_um": a["bbox_um"], "measured_by": "klayout.db, the top cell's bounding box",
            "check": {"gds_stream_reader_um2": a["area_check_um2"], "bbox_um": a["bbox_check_um"],
                      "edge_tol_um": AREA_EDGE_TOL_UM}}}]

    # Every (corner, temperature, view) is its own job in its own run folder; jobs run
    # in parallel up to the cores this process may use, each ngspice on one thread.
    jobs = [(c, t, v) for c in pl.corners for t in pl.temps for v in pl.views]
    # the longest first: the extracted view's jobs (its Pin sweep is most of the step's
    # time, about four times the schematic's at N=8), so that the pool does not end on one
    jobs.sort(key=lambda j: (j[2] != "extracted", j not in pl.large))
    workers = max(1, min(len(jobs), len(os.sched_getaffinity(0))))

    def run(job):
        cname, temp, view = job
        progress(f"[kobias] benches: {top} {view} corner {cname} {temp:g} C")
        run_root = build / "benches" / f"{cname}_{temp:g}C"
        corner = corner_of(spec, cname, temp)
        m = measure_view(view, netlists[view], top, run_root, build, corner,
                         noise=job in pl.noise, gain_check=view in pl.gain_views)
        if job in pl.package:
            m["package"] = package_measure(view, netlists[view], top, run_root, build, corner, spec.package,
                                           m["sp_f"], m["sp_s"])
        if job in pl.large:
            m["large"] = large_measure(view, netlists[view], top, n, run_root, build, corner, m["match_obj"],
                                       m["icq_a"], form, pl.vbe_pins if job in pl.vbe else ())
        return m

    with ThreadPoolExecutor(max_workers=workers) as ex:
        results = dict(zip(jobs, ex.map(run, jobs)))  # re-raises the first failure

    # The extracted block on the board designed for the schematic at the same corner:
    # the agreement row compares gains on one board (a board is designed once; with
    # its own match the extracted view would win back half a lost unit's gain).
    boards = [(c, t) for c in pl.corners for t in pl.temps] if "extracted" in pl.views else []

    def on_board(job):
        cname, temp = job
        progress(f"[kobias] benches: {top} extracted on the schematic's board, corner {cname} {temp:g} C")
        return extracted_on_schematic_board(build / "benches" / f"{cname}_{temp:g}C", netlists["extracted"], top,
                                            corner_of(spec, cname, temp), results[(cname, temp, "schematic")],
                                            results[(cname, temp, "extracted")])

    with ThreadPoolExecutor(max_workers=max(1, min(len(boards), workers))) as ex:
        board = dict(zip(boards, ex.map(on_board, boards)))
    out["_inputs"] = record(**inputs)
    for cname in pl.corners:
        for temp in pl.temps:
            meas = {}
            for view in pl.views:
                meas[view] = m = results[(cname, temp, view)]
                axes = {"corner": cname, "temp_c": temp, "view": view}
                put("icq_ma", m["icq_a"] * 1e3, "mA", check={"tran_from_zero": m["icq_tran_a"] * 1e3},
                    ichoke_ma=m["ichoke_a"] * 1e3, **axes)
                put("ibias_ma", m["ibias_a"] * 1e3, "mA", check={"tran_from_zero": m["ibias_tran_a"] * 1e3},
                    **axes)
                put("pdc_mw", m["pdc_w"] * 1e3, "mW", check={"tran_from_zero": m["pdc_tran_w"] * 1e3}, **axes)
                if m["gain_tran_db"] is not None:
                    put("gain_db", m["gain_db"], "dB", check={"tran_lc_match": m["gain_tran_db"]},
                        match=m["match"], v_knee_v=b.V_KNEE, **axes)
                put("kmin", m["kmin"], "1", f_min_hz=m["kmin_f_hz"], band_hz=list(SP_BAND_HZ),
                    check={"ac_two_drives": m["kmin_ac"], "max_ds": m["s_check"]}, **axes)
                st = m["stability"]
                put("mu_min", st["mu_min"], "1", f_min_hz=st["mu_f_hz"], band_hz=list(SP_BAND_HZ),
                    mu_load_min=st["mu_load_min"], mu_load_f_hz=st["mu_load_f_hz"],
                    mu_source_min=st["mu_source_min"], mu_source_f_hz=st["mu_source_f_hz"],
                    check={"ac_two_drives": m["mu_min_ac"], "max_ds": m["s_check"]}, **axes)
                nz = m["noise"]
                if nz is not None:
                    put("nf_db", nz["nf_db"], "dB", t_source_k=b.T_IEEE_K, t_circuit_k=nz["t_circuit_k"],
                        nf_circuit_t_db=nz["nf_circuit_t_db"], nfmin_db=nz["nfmin_f0_db"],
                        z_source=m["match"]["z_source"], source_noise_pct=nz["source_pct"],
                        top_noise_pct=[[k, p] for k, p in nz["top_noise"][:5]],
                        check={"sp_noise_parameters_db": nz["nf_check_db"],
                               "z_source": nz["nf_check"]["z_source"]}, **axes)
                if m.get("package") is not None:
                    put_package(put, m["package"], axes)
                if m.get("large") is not None:
                    put_large(put, m["large"], axes)
            if "extracted" in meas:
                s_, e_ = meas["schematic"], meas["extracted"]
                g = board[(cname, temp)]
                axes = {"corner": cname, "temp_c": temp}
                put("pex_icq_delta_pct", 100 * abs(e_["icq_a"] - s_["icq_a"]) / s_["icq_a"], "%", **axes)
                put("pex_gain_delta_db", abs(g["gain_db"] - s_["gain_db"]), "dB", match_from="schematic",
                    match=s_["match"], gain_schematic_db=s_["gain_db"], gain_extracted_db=g["gain_db"],
                    gain_extracted_own_match_db=e_["gain_db"],
                    check={"extracted_tran_schematic_networks_db": g["gain_tran_db"]}, **axes)
    return out


def put_large(put, doc: dict, axes: dict) -> None:
    """op1db_dbm (the lowest over the step counts), op1db_step_spread_db, pae_p1db_pct and
    ampm_p1db_deg (its magnitude; the signed value beside it) of one (corner, temperature,
    view), and vbe_shift_reduction_pct where the V_BE shift ran."""
    sw = doc["sweep"]
    c = sw["op1db"]
    fine = sw["by_ppc"][str(sw["at_ppc"])]
    common = {"form": sw["form"], "pinsweep": f"pinsweep_{axes['view']}_{axes['corner']}_{axes['temp_c']:g}C.json"}
    put("op1db_dbm", c["op1db_dbm"], "dBm", by_ppc=c["by_ppc"], worst_ppc=c["worst_ppc"], spread_db=c["spread_db"],
        pin_1db_dbm=fine["pin_1db_dbm"], gain_ref_db=fine["gain_ref_db"],
        check={"gain_m30_tran_db": sw["gain_m30_tran_db"], "gain_ac_db": sw["gain_ac_db"],
               "tol_db": ls.GAIN_AC_TOL_DB, "fourier_tol_db": ls.FOURIER_TOL_DB}, **common, **axes)
    put("op1db_step_spread_db", c["spread_db"], "dB", finest_ppc=c["finest_ppc"], by_ppc=c["by_ppc"],
        **common, **axes)
    put("pae_p1db_pct", sw["pae_p1db_pct"], "%", at_ppc=sw["at_ppc"], pdc_w=fine["pdc_w"],
        supplies="VCC I(VCC) + VCAS I(VCAS) + VBIAS I(VBIAS), cycle averages under drive", **common, **axes)
    put("ampm_p1db_deg", abs(sw["ampm_p1db_deg"]), "deg", signed_deg=sw["ampm_p1db_deg"], at_ppc=sw["at_ppc"],
        sign="negative: the phase lag grows with drive", **common, **axes)
    v = doc.get("vbe")
    if v is not None:
        ref = v["reference"]
        put("vbe_shift_reduction_pct", v["vbe_shift_reduction_pct"], "%", worst_ppc=v.get("worst_ppc"),
            by_ppc=v.get("by_ppc"), pin_dbm=sw["vbe_pins"], reference_icq_ma=1e3 * ref["icq_a"],
            reference_vbias_v=ref["vbias_v"], reference_kmin=ref["kmin"], reference_view="schematic",
            hand=v.get("hand"), **common, **axes)


def put_package(put, pkg: dict, axes: dict) -> None:
    """pkg_kmin and pkg_mu_min of one (corner, temperature, view) from package_measure:
    each the worst over the band and the sweep, with the point it is at (its name and
    every lead's inductance), the frequency, the number of points run, the spec's sweep
    values as run, every point's minima, and the second measure's reading (check)."""
    names = pkg["names"]
    for measure, key, fkey in (("pkg_kmin", "kmin", 1), ("pkg_mu_min", "mu_min", 3)):
        w = pkg[key]
        c = w["check"]
        put(measure, w["value"], "1", f_min_hz=w["f_hz"], band_hz=list(SP_BAND_HZ),
            worst_point=names[w["point"]], worst_leads_nh=pkg["leads_nh"][w["point"]],
            sweep_points_run=len(names), sweep=pkg["sweep"],
            per_point=[[x[0], x[fkey], x[fkey + 1]] for x in pkg["points"]],
            check={"y_embedding": c["value"], "worst_point": names[c["point"]], "f_min_hz": c["f_hz"],
                   "max_dk": pkg["max_dk"], "max_dmu": pkg["max_dmu"], "max_ds_rel": pkg["max_ds_rel"],
                   "ideal_point_vs_sp_ds_rel": pkg["ideal_ds_rel"], "tol": PKG_K_TOL, "s_tol": PKG_S_TOL},
            **axes)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m kobias.figures", description=__doc__.split("\n")[0])
    ap.add_argument("--units", required=True, type=units_arg)
    ap.add_argument("--build", required=True, help="build folder of this N (build/nN)")
    ap.add_argument("--netlist", help="schematic netlist (default BUILD/driver_nN.spice)")
    ap.add_argument("--pex", help="extracted netlist (default BUILD/pex/driver_nN.red.spice, the reduced network "
                                  "that kobias.reduction held against the full one)")
    ap.add_argument("--gds", help="the block's layout, for the area (default BUILD/driver_nN.gds)")
    ap.add_argument("--spec", default=str(DEFAULT_SPEC), help="specification table (spec/driver.yaml)")
    ap.add_argument("--pin-sweep", choices=("short", "full"), default="short",
                    help="the .tran Pin sweep's form: short (the points around compression; CI, make N=8) or "
                         "full (the whole curve to 3 dB past compression, for the plots; make N=8 large)")
    a = ap.parse_args(argv)
    n = a.units
    build = Path(a.build)
    netlists = {"schematic": Path(a.netlist or build / f"driver_n{n}.spice"),
                "extracted": Path(a.pex or build / "pex" / f"driver_n{n}.red.spice")}
    gds = Path(a.gds or build / f"driver_n{n}.gds")
    for p in netlists.values():
        if not p.exists():
            print(f"kobias.figures: {p} does not exist (build it first)", file=sys.stderr)
            return 1
    old = build / "figures.json"
    if old.exists():
        old.unlink()  # a failed run leaves no figures of an earlier one
    for stale in (*build.glob("sp_*_*_*C.s2p"), *build.glob("nf_*_*_*C.csv"), *build.glob("pkg_*_*_*C.csv"),
                  *build.glob("pinsweep_*_*_*C.json")):
        stale.unlink()  # nor curves the report would plot beside them
    try:
        spec = load_spec(a.spec)
        if layout_rows(spec, n) and not gds.exists():
            print(f"kobias.figures: {gds} does not exist (build it first)", file=sys.stderr)
            return 1
        res = figures(n, build, netlists, spec, gds, form=a.pin_sweep)
    except SpecError as e:
        print(f"kobias.figures: bad spec: {e}", file=sys.stderr)
        return 2
    except (b.BenchError, AgreementError) as e:
        print(f"kobias.figures: FAILED: {e}", file=sys.stderr)
        return 1
    tmp = build / "figures.json.tmp"
    tmp.write_text(json.dumps(res, indent=1, sort_keys=True) + "\n")
    tmp.replace(build / "figures.json")
    for k, ms in sorted(res.items()):
        if k.startswith("_"):
            continue
        for m in ms:
            c = m["conditions"]
            where = f"{c['corner']} {c['temp_c']:g} C {c.get('view', '')}" if "corner" in c else "layout"
            print(f"[kobias] {k:20s} {m['value']:10.4f} {m['unit']:3s} {where}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
