"""The .tran Pin sweep of the figures pipeline (issue 25): OP1dB, PAE and AM-PM at P1dB.

No harmonic balance: every point is a .tran (benches/pin_tran.sp) at f0 from a 50 ohm
source through the ideal match the .sp bench designed for that netlist and corner
(benches.design_match, realised by benches.networks), into 50 ohm. Bench elements only.

A point's figures come from ngspice's own time points, integrated exactly: between two
time points a waveform is the straight line ngspice's trapezoidal rule assumes, and
its product with e^{-jkwt} and its mean are integrated in closed form over whole
cycles (cycle_integrals). Nothing is interpolated onto a grid, nothing is averaged by
ngspice's `meas`.

Settling (count of cycles): a point runs CYCLES[0] cycles, then CYCLES[1], ... until its
last WINDOW cycles agree with the WINDOW before them: the output power within
SETTLE_DB, every DC voltage average (the base line, the unit HBT's V_BE, the output
node) within SETTLE_V, every supply's DC power within SETTLE_P_REL of the total DC
power (what PAE divides by; the cascode gates' supply carries nanoamperes). A point
that does not settle in CYCLES[-1] cycles is a failure (BenchError), never a figure.

Points per cycle (a count): the time step is at most T/ppc. OP1dB is measured at each
of OP1DB_PPC (64, 256, 1024) at the points around compression: the -30 dBm reference
and the two settled points that bracket 1 dB of compression (gain linear in Pin
between them), found by a search at the coarsest count. The spread between the two
finest counts is the figure's convergence (the spec's op1db_step_spread_db); the lowest
OP1dB over the counts is the figure. The two forms differ in the curve only: the short
form (CI, `make N=8`) runs the search's points; the full form (`make N=8 large`) the
whole curve from -30 dBm to 3 dB past compression at the coarsest count, for the plots.
The V_BE points (-30 and -10 dBm) run at each of VBE_PPC.

Second measures, each an AgreementError past its tolerance:
  the -30 dBm gain of the .tran  vs  the .ac transducer gain of the same networks
      (benches/pin_ac.sp; GAIN_AC_TOL_DB)
  every point's fundamental  vs  ngspice's `fourier` of the same waveform, its last
      cycle on ngspice's own interpolation grid (FOURIER_TOL_DB)

PAE at P1dB: (P_out - P_avail) / (VCC I_VCC + VCAS I_VCAS + VBIAS I_VBIAS), every
current the cycle average under drive, linear in Pin between the bracketing points.
AM-PM at P1dB: the phase of the fundamental on the load at P1dB less its phase at -30
dBm, in degrees; negative is a growing phase lag.
"""
from __future__ import annotations

import math
import re
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from . import benches as b

R0 = 50.0
PIN_REF_DBM = -30.0  # the small-signal reference of the gain
WINDOW = 10  # cycles per settling window
CYCLES = (30, 60, 120)  # run lengths tried in turn (counts of cycles)
SETTLE_DB = 0.01  # output power, last window against the one before
SETTLE_V = 1e-4  # every DC voltage average (V)
SETTLE_P_REL = 1e-3  # every supply's DC power, relative to the total DC power
# Step counts (points per cycle). OP1dB at each of OP1DB_PPC at the points around
# compression, in both forms (CI's short form and `make N=8 large`'s full one); the V_BE
# shift at each of VBE_PPC.
OP1DB_PPC = (64, 256, 1024)
VBE_PPC = (64, 256)
CONVERGE_DB = 0.1  # the spec's op1db_step_spread_db limit, for the progress line only
# The search for compression at the coarsest count: from SEARCH_START_DBM up in
# SEARCH_STEP_DB steps until a point is 1 dB compressed, then the step halved once
# between the last two; never past SEARCH_STOP_DBM.
SEARCH_START_DBM, SEARCH_STEP_DB, SEARCH_STOP_DBM = -22.0, 2.0, 0.0
# The full form's sweep at the coarsest count: 2 dB steps from -30 dBm, 1 dB steps from
# 5 dB below the compression point, to 3 dB past it.
FULL_STEP_DB, FULL_FINE_DB, FULL_PAST_DB = 2.0, 1.0, 3.0
GAIN_AC_TOL_DB = 0.1  # issue 25 item 4
FOURIER_TOL_DB = 0.05  # issue 25 item 4
HARMONICS = 3  # fundamental and the 2nd and 3rd harmonics of v(q)

# pin_tran.sp's columns after time: v(q), i(VCC), i(VBIAS), i(VCAS), i(VICQ), v(out),
# the base line, the unit HBT's base and emitter
COLUMNS = ("vq", "i_vcc", "i_vbias", "i_vcas", "i_choke", "vout", "vline", "vbase", "vemit")


class SettleError(b.BenchError):
    """A point whose last two windows disagree after the longest run."""


@dataclass(frozen=True)
class Probes:
    """Where the V_BE of one unit HBT and the base line are read: node names inside the
    block (the bench's instance is XDUT)."""
    line: str  # the units' base line
    base: str  # the unit HBT's base terminal
    emit: str  # its emitter terminal

    def deck(self) -> dict[str, str]:
        return {"vline": f"xdut.{self.line}", "vbase": f"xdut.{self.base}", "vemit": f"xdut.{self.emit}"}


SCHEMATIC_PROBES = Probes(line="base", base="base", emit="xu0.emit")


def extracted_probes(netlist: Path, unit_nx: int) -> Probes:
    """A unit HBT of a flat extraction: the first npn13G2 line (by position in the file)
    with Nx = unit_nx whose base is on the net most such devices share (the base line;
    the dummies' bases are on vss). Its base terminal is the base line's node."""
    devs = []
    for line in Path(netlist).read_text().splitlines():
        tok = line.split()
        if len(tok) >= 6 and tok[0][0] in "Xx" and tok[5] == "npn13G2" and f"Nx={unit_nx}" in tok[6:]:
            devs.append(tok[1:4])
    nets = [bse.split(".")[0] for _, bse, _ in devs]
    if not nets:
        raise b.BenchError(f"{netlist}: no npn13G2 with Nx={unit_nx}")
    line_net = max(set(nets), key=nets.count)
    c, bse, e = next(d for d in devs if d[1].split(".")[0] == line_net)
    return Probes(line=bse, base=bse, emit=e)


# --------------------------------------------------------------- integration
def cycle_integrals(t: np.ndarray, y: np.ndarray, f0: float, t_a: float, t_b: float,
                    harmonics: int = HARMONICS) -> tuple[float, np.ndarray]:
    """(mean, [c_1 .. c_h]) of y over [t_a, t_b], y the straight line between its time
    points, integrated in closed form; c_k = (2 / T_w) * integral of y e^{-j k w t} dt is
    the complex amplitude of harmonic k (y = Re sum c_k e^{j k w t}). t_a and t_b fall
    anywhere: the line is cut there."""
    if not (t[0] <= t_a < t_b <= t[-1] + 1e-15):
        raise b.BenchError(f"window {t_a:.4e}-{t_b:.4e} s is outside the run 0-{t[-1]:.4e} s")
    ya, yb = np.interp(t_a, t, y), np.interp(t_b, t, y)
    inside = (t > t_a) & (t < t_b)
    ts = np.concatenate(([t_a], t[inside], [t_b]))
    ys = np.concatenate(([ya], y[inside], [yb]))
    t0, t1, y0, y1 = ts[:-1], ts[1:], ys[:-1], ys[1:]
    dt = t1 - t0
    if np.any(dt <= 0):
        raise b.BenchError("time points are not increasing")
    span = t_b - t_a
    mean = float(np.sum(0.5 * (y0 + y1) * dt) / span)
    k = (y1 - y0) / dt
    cs = []
    for h in range(1, harmonics + 1):
        s = -2j * math.pi * f0 * h
        # integral of (y0 + k (t - t0)) e^{s t} over [t0, t1]
        e0, e1 = np.exp(s * t0), np.exp(s * t1)
        seg = (e1 * (y1 / s - k / s ** 2)) - (e0 * (y0 / s - k / s ** 2))
        cs.append(2 * np.sum(seg) / span)
    return mean, np.array(cs)


@dataclass
class Window:
    """One settling window's figures: the fundamental's and harmonics' complex amplitudes
    of v(q) and every column's mean."""
    vq: np.ndarray  # complex amplitudes of v(q), harmonics 1..HARMONICS
    means: dict[str, float]


def window(a: np.ndarray, f0: float, end_cycle: int) -> Window:
    t = a[:, 0]
    t_b, t_a = end_cycle / f0, (end_cycle - WINDOW) / f0
    means, vq = {}, None
    for i, name in enumerate(COLUMNS, start=1):
        m, c = cycle_integrals(t, a[:, i], f0, t_a, t_b)
        means[name] = m
        if name == "vq":
            vq = c
    return Window(vq=vq, means=means)


def p_dbm(v1: complex) -> float:
    """Power of a fundamental amplitude v1 (V peak) on R0, in dBm."""
    return 10 * math.log10(abs(v1) ** 2 / (2 * R0) / 1e-3)


def vamp_of(pin_dbm: float) -> float:
    """Open-circuit amplitude of a source of R0 whose available power is pin_dbm."""
    return math.sqrt(8 * R0 * 1e-3 * 10 ** (pin_dbm / 10))


def settle_problems(prev: Window, last: Window, sup: dict) -> list[str]:
    """Why two consecutive windows disagree ([] when the point has settled). sup: the
    bench supplies' voltages (vcc, vcas, vbias)."""
    out = []
    d_db = p_dbm(last.vq[0]) - p_dbm(prev.vq[0])
    if not abs(d_db) <= SETTLE_DB:
        out.append(f"output power moved {d_db:+.4f} dB (> {SETTLE_DB} dB)")
    for name in ("vout", "vline", "vbe"):
        if name == "vbe":
            a = last.means["vbase"] - last.means["vemit"]
            p = prev.means["vbase"] - prev.means["vemit"]
        else:
            a, p = last.means[name], prev.means[name]
        if not abs(a - p) <= SETTLE_V:
            out.append(f"mean {name} moved {1e3 * (a - p):+.4f} mV (> {1e3 * SETTLE_V:g} mV)")
    total = abs(sum(sup[k] * last.means[f"i_{k}"] for k in ("vcc", "vcas", "vbias")))
    for k in ("vcc", "vcas", "vbias"):
        d = sup[k] * (last.means[f"i_{k}"] - prev.means[f"i_{k}"])
        if not abs(d) <= SETTLE_P_REL * total:
            out.append(f"DC power of {k} moved {d * 1e6:+.3f} uW (> {SETTLE_P_REL:.1%} of {total * 1e3:.3f} mW)")
    return out


_FOURIER_ROW = re.compile(r"^\s*1\s+([0-9.eE+-]+)\s+([0-9.eE+-]+)\s+([0-9.eE+-]+)\s+([0-9.eE+-]+)", re.M)


def fourier_fundamental(log: str) -> tuple[float, float]:
    """(magnitude, phase in degrees) of harmonic 1 of ngspice's `fourier` table."""
    i = log.find("Fourier analysis for v(q)")
    if i < 0:
        raise b.BenchError("pin_tran: ngspice printed no Fourier analysis of v(q)")
    m = _FOURIER_ROW.search(log, i)
    if not m:
        raise b.BenchError("pin_tran: no harmonic 1 row in ngspice's Fourier table")
    return float(m.group(2)), float(m.group(3))


@dataclass
class Point:
    pin_dbm: float
    ppc: int
    cycles: int
    gain_db: float
    pout_dbm: float
    phase_deg: float  # of the fundamental of v(q), against the source's sine
    harmonics_dbc: list[float]  # 2nd, 3rd harmonic of v(q), against the fundamental
    vout_v: float
    vline_v: float
    vbe_v: float
    i_vcc_a: float  # every current the 1.5 V supply delivers (the block's vcc pin, the choke, the feed L)
    i_vbias_a: float
    i_vcas_a: float
    i_choke_a: float
    pdc_w: float
    fourier_db: float  # ngspice's fourier fundamental, as output power (dBm)
    last_change: dict = field(default_factory=dict)

    def as_dict(self) -> dict:
        return asdict(self)


def run_point(run: Path, netlist: Path, top: str, corner: b.Corner, net: dict, probes: Probes,
              pin_dbm: float, ppc: int, supplies: dict | None = None) -> Point:
    """One Pin at ppc points per cycle, run CYCLES[0], [1], ... cycles long until settled
    (SettleError after the last); its fundamental held against ngspice's fourier."""
    vamp = vamp_of(pin_dbm)
    sup = {"vcc": b.VCC, "vcas": b.VCAS, "vbias": b.VBIAS, **(supplies or {})}
    why: list[str] = []
    for cycles in CYCLES:
        rd = Path(run) / f"{cycles}cyc"
        b.run_deck("pin_tran.sp", rd, netlist, top, corner, f0=b.F0, vamp=f"{vamp:.9e}", pin_dbm=f"{pin_dbm:g}",
                   ppc=ppc, step=f"{1 / (b.F0 * ppc):.9e}", tstop=f"{cycles / b.F0:.9e}", supplies=supplies,
                   **probes.deck(), **net)
        a = read_columns(rd / "result.txt")
        prev, last = window(a, b.F0, cycles - WINDOW), window(a, b.F0, cycles)
        why = settle_problems(prev, last, sup)
        if not why:
            break
    else:
        raise SettleError(f"pin_tran {pin_dbm:+g} dBm, {ppc} points per cycle: not settled after "
                          f"{CYCLES[-1]} cycles: {'; '.join(why)}")
    mag, _ = fourier_fundamental((rd / "ngspice.log").read_text())
    me, v1 = last.means, last.vq
    pout = p_dbm(v1[0])
    pdc = -(sup["vcc"] * me["i_vcc"] + sup["vcas"] * me["i_vcas"] + sup["vbias"] * me["i_vbias"])
    return Point(pin_dbm=pin_dbm, ppc=ppc, cycles=cycles, gain_db=pout - pin_dbm, pout_dbm=pout,
                 phase_deg=math.degrees(np.angle(v1[0])),
                 harmonics_dbc=[20 * math.log10(max(abs(c), 1e-30) / abs(v1[0])) for c in v1[1:]],
                 vout_v=me["vout"], vline_v=me["vline"], vbe_v=me["vbase"] - me["vemit"],
                 i_vcc_a=-me["i_vcc"], i_vbias_a=-me["i_vbias"], i_vcas_a=-me["i_vcas"],
                 i_choke_a=me["i_choke"], pdc_w=pdc, fourier_db=p_dbm(mag),
                 last_change={"pout_db": pout - p_dbm(prev.vq[0]),
                              "vline_v": me["vline"] - prev.means["vline"],
                              "vbe_v": (me["vbase"] - me["vemit"]) - (prev.means["vbase"] - prev.means["vemit"])})


def read_columns(path: Path) -> np.ndarray:
    """wrdata's file: time and each column's value (wrdata repeats the time per vector)."""
    try:
        raw = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as e:
        raise b.BenchError(f"pin_tran: cannot read {path}: {e}") from None
    if raw.shape[1] != 2 * len(COLUMNS) or not np.all(np.isfinite(raw)):
        raise b.BenchError(f"pin_tran: {path} has {raw.shape[1]} columns (expected {2 * len(COLUMNS)}) or "
                           "non-finite values")
    t = raw[:, 0]
    if np.any(np.abs(raw[:, 0::2] - t[:, None]) > 0):
        raise b.BenchError(f"pin_tran: {path}: the vectors' time columns differ")
    return np.column_stack([t, raw[:, 1::2]])


def check_fourier(where: str, p: Point, tol: float = FOURIER_TOL_DB) -> None:
    from .figures import AgreementError  # figures imports this module

    d = p.pout_dbm - p.fourier_db
    if not abs(d) <= tol:
        raise AgreementError(f"{where} {p.pin_dbm:+g} dBm at {p.ppc} points per cycle: the fundamental by "
                             f"exact integration ({p.pout_dbm:.4f} dBm) and by ngspice's fourier "
                             f"({p.fourier_db:.4f} dBm) differ by {d:+.4f} dB (> {tol} dB)")


def ac_gain_db(run: Path, netlist: Path, top: str, corner: b.Corner, net: dict) -> float:
    v = b.run_deck("pin_ac.sp", run, netlist, top, corner, f0=b.F0, **net)
    b.need(v, ["vq_re", "vq_im"], "pin_ac")
    return 10 * math.log10(4 * (v["vq_re"] ** 2 + v["vq_im"] ** 2))


# ------------------------------------------------------------------ figures
def compressed(ref: Point, p: Point) -> bool:
    return p.gain_db - ref.gain_db <= -1.0


def bracket(ref: Point, pts: list[Point]) -> tuple[Point, Point]:
    """The first pair of neighbours (by Pin, above the reference) whose second point is 1 dB
    compressed and whose first is not; BenchError when there is none."""
    up = sorted((p for p in pts if p.pin_dbm > ref.pin_dbm), key=lambda p: p.pin_dbm)
    if up and compressed(ref, up[0]):
        raise b.BenchError(f"compression already 1 dB at {up[0].pin_dbm:+g} dBm, the lowest point above the "
                           "reference: no point below the bracket")
    for lo, hi in zip(up, up[1:]):
        if compressed(ref, hi):
            return lo, hi
    raise b.BenchError(f"no point 1 dB compressed up to {up[-1].pin_dbm if up else ref.pin_dbm:+g} dBm in")


def at_p1db(ref: Point, lo: Point, hi: Point) -> dict:
    """The figures at 1 dB compression, every quantity linear in Pin between lo and hi."""
    c0, c1 = lo.gain_db - ref.gain_db, hi.gain_db - ref.gain_db
    x = (-1.0 - c0) / (c1 - c0)
    pin = lo.pin_dbm + x * (hi.pin_dbm - lo.pin_dbm)

    def lin(a, c):
        return a + x * (c - a)

    pout = pin + ref.gain_db - 1.0
    pdc = lin(lo.pdc_w, hi.pdc_w)
    p_out_w, p_in_w = 1e-3 * 10 ** (pout / 10), 1e-3 * 10 ** (pin / 10)
    dphi = lambda p: (p.phase_deg - ref.phase_deg + 180.0) % 360.0 - 180.0  # noqa: E731
    return {"op1db_dbm": pout, "pin_1db_dbm": pin, "pae_pct": 100 * (p_out_w - p_in_w) / pdc, "pdc_w": pdc,
            "ampm_deg": lin(dphi(lo), dphi(hi)), "i_vcc_a": lin(lo.i_vcc_a, hi.i_vcc_a),
            "bracket_dbm": [lo.pin_dbm, hi.pin_dbm]}


def convergence(per_ppc: dict[int, dict]) -> dict:
    """OP1dB at each step count: the lowest (the figure), and the spread between the two
    finest counts (the convergence)."""
    counts = sorted(per_ppc)
    if len(counts) < 2:
        raise b.BenchError(f"OP1dB at {counts} points per cycle: two step counts at least")
    ops = {q: per_ppc[q]["op1db_dbm"] for q in counts}
    worst = min(counts, key=lambda q: ops[q])
    return {"op1db_dbm": ops[worst], "worst_ppc": worst, "spread_db": abs(ops[counts[-1]] - ops[counts[-2]]),
            "finest_ppc": counts[-2:], "by_ppc": {str(q): ops[q] for q in counts}}


# -------------------------------------------------------------- the sweep
# Where the search for compression starts: 2 dB below the Pin that would put the output
# 1 dB compressed at this output power, from the -30 dBm gain (a place to start looking,
# not a limit: the search steps down when that point is already compressed).
SEARCH_GUESS_DBM = 6.0
SEARCH_MAX_POINTS = 12  # a search that has not bracketed compression by then fails


class SweepError(b.BenchError):
    pass


def _key(p: float) -> float:
    return round(float(p), 3)


def sweep(run: Path, netlist: Path, top: str, corner: b.Corner, match: b.Match, probes: Probes,
          form: str = "short", vbe_pins: tuple[float, ...] = (-30.0, -10.0), where: str = "") -> dict:
    """The Pin sweep of one netlist at one corner on its own match (module docstring).
    Returns every point run (by step count), OP1dB, PAE and AM-PM at P1dB per step
    count, the convergence, the second measures, and the V_BE points (vbe_pins at every
    step count)."""
    if form not in ("short", "full"):
        raise ValueError(f"form must be short or full, got {form!r}")
    ppcs = OP1DB_PPC
    net = b.networks(match)
    done: dict[tuple[int, float], Point] = {}

    def pt(pin: float, q: int) -> Point:
        k = (q, _key(pin))
        if k not in done:
            p = run_point(Path(run) / f"ppc{q}" / f"pin{pin:+g}dBm", netlist, top, corner, net, probes, pin, q)
            check_fourier(where, p)
            done[k] = p
        return done[k]

    q0 = ppcs[0]
    ref = pt(PIN_REF_DBM, q0)
    ac = ac_gain_db(Path(run) / "ac", netlist, top, corner, net)
    from .figures import AgreementError, agree_abs  # figures imports this module

    agree_abs(f"{where} gain at {PIN_REF_DBM:g} dBm (.tran at {q0} points per cycle vs .ac of the same networks)",
              ref.gain_db, ac, GAIN_AC_TOL_DB)
    # search at the coarsest count
    pin = math.floor(SEARCH_GUESS_DBM + 1 - ref.gain_db) - 2.0
    while compressed(ref, pt(pin, q0)):
        pin -= SEARCH_STEP_DB
        if pin <= PIN_REF_DBM or len(done) > SEARCH_MAX_POINTS:
            raise SweepError(f"{where}: 1 dB compressed already at {pin + SEARCH_STEP_DB:+g} dBm")
    while not compressed(ref, pt(pin, q0)):
        pin += SEARCH_STEP_DB
        if pin > SEARCH_STOP_DBM or len(done) > SEARCH_MAX_POINTS:
            raise SweepError(f"{where}: no point 1 dB compressed up to {pin - SEARCH_STEP_DB:+g} dBm in")
    pt(pin - SEARCH_STEP_DB / 2, q0)  # the step halved once between the last two
    lo, hi = bracket(ref, [p for (q, _), p in done.items() if q == q0])
    if form == "full":  # the whole curve at the coarsest count, for the plots
        p1 = lo.pin_dbm
        grid = list(np.arange(PIN_REF_DBM, p1 - 5 + 1e-9, FULL_STEP_DB))
        grid += list(np.arange(grid[-1] + FULL_FINE_DB, p1 + FULL_PAST_DB + 1 + 1e-9, FULL_FINE_DB))
        for g in grid:
            pt(float(g), q0)
    by_ppc = {}
    for q in ppcs:
        r = pt(PIN_REF_DBM, q)
        a, c = pt(lo.pin_dbm, q), pt(hi.pin_dbm, q)
        for _ in range(3):  # a finer step may move compression out of the bracket
            if compressed(r, a):
                a, c = pt(a.pin_dbm - 1.0, q), a
            elif not compressed(r, c):
                a, c = c, pt(c.pin_dbm + 1.0, q)
            else:
                break
        lo_q, hi_q = bracket(r, [a, c])
        by_ppc[q] = {**at_p1db(r, lo_q, hi_q), "gain_ref_db": r.gain_db}
    conv = convergence(by_ppc)
    fine = by_ppc[ppcs[-1]]
    vbe = {str(q): [pt(v, q).as_dict() for v in vbe_pins] for q in VBE_PPC}
    return {"form": form, "ppc": list(ppcs), "vbe_ppc": list(VBE_PPC), "op1db": conv,
            "by_ppc": {str(q): v for q, v in by_ppc.items()},
            "pae_p1db_pct": fine["pae_pct"], "ampm_p1db_deg": fine["ampm_deg"], "at_ppc": ppcs[-1],
            "gain_m30_tran_db": ref.gain_db, "gain_ac_db": ac, "vbe_points": vbe, "vbe_pins": list(vbe_pins),
            "points": {str(q): [p.as_dict() for (qq, _), p in sorted(done.items()) if qq == q]
                       for q in sorted({q for q, _ in done})},
            "probes": asdict(probes), "settle": {"window_cycles": WINDOW, "cycles": list(CYCLES), "db": SETTLE_DB,
                                                 "v": SETTLE_V, "p_rel": SETTLE_P_REL},
            "match": match.as_dict()}
