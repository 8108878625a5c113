"""Benches driver: fills the ngspice decks in benches/, runs them, reads figures.

Every run gets its own folder with the kit's .spiceinit beside the deck (ngspice
reads the deck's folder first), one thread per run, and is a failure unless
ngspice exits 0, prints no error and writes every figure the deck promises.
"""
from __future__ import annotations

import json
import math
import os
import re
import shutil
import subprocess
from dataclasses import asdict, dataclass
from pathlib import Path
from string import Template

import numpy as np

from .interface import GROUND, instance_line
from .provenance import record

BENCH_DIR = Path(__file__).resolve().parent.parent / "benches"
F0 = 900e6
Z0 = 50.0

# Bench supplies (bench conditions of every figure).
VCC = 1.5  # collector supply of the brief
# Cascode gate (issue 25): HBT Vce = Vcas - Vgs - the ballast's drop, 0.67 V (wcs) to 0.80 V
# (bcs) at rest on the N=8 reduced extraction, at most 1.12 V at 3 dB past P1dB, far below
# BVceo 1.56 V. It sets where the stack's knee falls at the drain's lowest swing: the
# cascode leaves saturation at Vd = Vcas - Vth, the HBT saturates at Vce ~ 0.3 V. At
# 1.8 V the HBT swung to Vce 0.24 V at P1dB (wcs), saturating every cycle, and OP1dB was
# 5.81 dBm at wcs on the reduced extraction (64 points per cycle) and fell with the step;
# 1.9 / 2.0 / 2.2 V gave 6.10 / 6.23 / 6.10 dBm there, and at bcs (the fast MOS, whose low
# Vth puts its triode edge higher) 1.9 / 2.0 V 6.48 / 6.25 dBm (docs/op1db_study.md).
VCAS = 2.0
VBIAS = 2.5  # bias feed
# Knee voltage of the cascode stack (HBT Vce,sat plus the cascode's drop) that
# sets the load line R_opt = (VCC - V_KNEE) / I_out of the ideal output match, I_out
# the output's DC current (through the choke; the bias follower's share is not in it).
V_KNEE = 0.5

# Lines ngspice prints when a run did not do what the deck asked.
FAIL_PATTERNS = re.compile(
    r"(?im)^(?!.*warning).*\b(error|no convergence|timestep too small|singular matrix|"
    r"could not find|not found|is missing|unknown subckt|aborted)\b"
)


class BenchError(RuntimeError):
    """A bench that did not run cleanly: never read as a result."""


class _Deck(Template):
    delimiter = "%"  # ngspice uses $ and {} itself


@dataclass(frozen=True)
class Corner:
    name: str = "typ"
    hbt: str = "hbt_typ"
    mos: str = "mos_tt"
    res: str = "res_typ"
    cap: str = "cap_typ"
    temp: float = 27.0


TYPICAL = Corner()


def kit_env() -> dict:
    from .kit import require_kit

    env = dict(os.environ)
    env.update(require_kit())
    return env


def _fill(name: str, **kw) -> str:
    text = (BENCH_DIR / name).read_text()
    try:
        return _Deck(text).substitute(**kw)
    except KeyError as e:
        raise BenchError(f"bench {name}: no value for placeholder {e}") from None


def run_deck(name: str, run_dir: Path, netlist: Path, top: str, corner: Corner = TYPICAL,
             supplies: dict | None = None, **extra) -> dict[str, float]:
    """Fill benches/<name> and the shared frame, run ngspice, return its 'kobias' lines.
    `supplies` overrides the bench supplies ({'vbias': 2.61}: the resistor-biased
    reference's feed, set to the driver's Icq by kobias.vbe_shift)."""
    sup = {"vcc": VCC, "vcas": VCAS, "vbias": VBIAS}
    unknown = set(supplies or {}) - set(sup)
    if unknown:
        raise BenchError(f"{name}: no bench supply {sorted(unknown)}")
    sup.update(supplies or {})
    env = kit_env()
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    pdk = Path(env["PDK_ROOT"]) / "ihp-sg13g2"
    shutil.copy(pdk / "libs.tech/ngspice/.spiceinit", run_dir / ".spiceinit")
    netlist = Path(netlist).resolve()
    # which netlist this run simulated, by content: the extracted view must be seen
    # to have run the extraction netlist (and the schematic view none)
    (run_dir / "provenance.json").write_text(json.dumps(
        {"deck": name, "corner": asdict(corner), "supplies": sup, **record(netlist=netlist)}, indent=1) + "\n")
    models = _fill("models.inc", hbt=corner.hbt, mos=corner.mos, res=corner.res, cap=corner.cap,
                   temp=corner.temp, netlist=netlist)
    (run_dir / "models.inc").write_text(models)
    # the block by position, its ports from the interface (the bench's nets: the
    # output node behind the choke's ammeter is `out`, ground is node 0)
    dut = instance_line("XDUT", top, {"rfout": "out", GROUND: "0"})
    frame = _fill("common.inc", models="models.inc", top=top, dut=dut, **sup)
    (run_dir / "frame.inc").write_text(frame)
    out = run_dir / "result.txt"
    deck = _fill(name, frame="frame.inc", models="models.inc", out=out.name, top=top, dut=dut, **sup, **extra)
    (run_dir / name).write_text(deck)
    p = subprocess.run(["ngspice", "-b", name], cwd=run_dir, env=env, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    log = p.stdout + p.stderr
    (run_dir / "ngspice.log").write_text(log)
    bad = FAIL_PATTERNS.search(log)
    if p.returncode != 0 or bad:
        why = bad.group(0).strip() if bad else f"exit code {p.returncode}"
        raise BenchError(f"{name} in {run_dir}: ngspice failed: {why}")
    values: dict[str, float] = {}
    if out.exists():
        for line in out.read_text().splitlines():
            parts = line.split()
            if len(parts) == 3 and parts[0] == "kobias":
                values[parts[1]] = float(parts[2])
    return values


def need(values: dict, keys: list[str], what: str) -> None:
    missing = [k for k in keys if k not in values or not math.isfinite(values[k])]
    if missing:
        raise BenchError(f"{what}: ngspice wrote no {missing}")


# ----------------------------------------------------------------- benches
def dc_supplies(run_dir: Path, netlist: Path, top: str, corner: Corner = TYPICAL,
                supplies: dict | None = None) -> dict:
    """The quiescent point by .op: icq_a (every current of the 1.5 V collector supply:
    the choke path and the block's vcc pin), ichoke_a (the choke alone), ibias_a (the
    bias feed), icas_a (the cascode gate) and pdc_w (the DC power of all three).
    `supplies`: run_deck's override of the bench supplies."""
    v = run_deck("dc_op.sp", run_dir, netlist, top, corner, supplies=supplies)
    need(v, ["icq_a", "ichoke_a", "ibias_a", "icas_a", "pdc_w"], "dc_op")
    return v


icq = dc_supplies  # Icq is dc_supplies(...)["icq_a"]


def dc_shift(run_dir: Path, netlist: Path, top: str, corner: Corner = TYPICAL, n: int = 1) -> dict:
    """The DC base-voltage shift when the array's rectified base current is drawn from
    its base line (issue 6, the V_BE-shift check of kobias/vbe_check.py).

    Two runs of dc_shift.sp: the first (no injection) reads the unit's base current,
    whence i_b4_total = n * ib and di_a = analysis.rectified_base_current(i_b4_total);
    the second draws di_a out of rfin (through R4 from the base line) and returns
    di_a, dvb_v (shift of the base line), dvbe_v (shift of unit 0's V_BE, base minus
    its emitter), ib_a (the unit's base current) and vbase_v (the base line at rest)."""
    from .analysis import rectified_base_current

    keys = ["vbase0", "vemit0", "ib_unit_a", "vbase1", "vemit1", "inject_a", "dvb_v", "dvbe_v"]
    run_dir = Path(run_dir)
    q = run_deck("dc_shift.sp", run_dir / "quiescent", netlist, top, corner, inject=0.0)
    need(q, keys, "dc_shift (quiescent)")
    ib = q["ib_unit_a"]
    if not ib > 0:
        raise BenchError(f"dc_shift: unit base current {ib:.3e} A is not positive")
    di = rectified_base_current(n * ib)
    v = run_deck("dc_shift.sp", run_dir / "inject", netlist, top, corner, inject=f"{di:.9e}")
    need(v, keys, "dc_shift (injected)")
    # the second run's first .op is the first run's: same point, and the source took di
    if abs(v["ib_unit_a"] - ib) > 1e-5 * ib or abs(v["vbase0"] - q["vbase0"]) > 1e-6:
        raise BenchError(f"dc_shift: the quiescent point moved between runs ({q} vs {v})")
    if abs(v["inject_a"] - di) > 1e-5 * di:
        raise BenchError(f"dc_shift: the bench source carried {v['inject_a']:.6e} A, not {di:.6e} A")
    return {"di_a": di, "dvb_v": v["dvb_v"], "dvbe_v": v["dvbe_v"], "ib_a": ib,
            "vbase_v": v["vbase0"], "n": n}


def sparams(run_dir: Path, netlist: Path, top: str, corner: Corner = TYPICAL,
            fstart: float = 100e6, fstop: float = 5e9, npts: int = 197,
            supplies: dict | None = None) -> tuple[np.ndarray, np.ndarray]:
    """(f, S[f,2,2]) of the block with ideal choke and DC blocks, 50 ohm.

    A linear 25 MHz grid from 0.1 to 5 GHz: both band edges of the K row and
    f0 = 900 MHz fall on grid points, so nothing is interpolated. `supplies`: run_deck's
    override of the bench supplies."""
    run_deck("sp.sp", run_dir, netlist, top, corner, supplies=supplies, fstart=fstart, fstop=fstop, npts=npts)
    data = Path(run_dir) / "result.txt"
    if not data.exists():
        raise BenchError("sp: ngspice wrote no S-parameters")
    a = np.loadtxt(data, ndmin=2)
    if a.shape[1] != 12:
        raise BenchError(f"sp: expected 12 columns, got {a.shape[1]}")
    f = a[:, 0]
    s = np.empty((len(f), 2, 2), complex)
    for k, (i, j) in enumerate([(0, 0), (1, 0), (0, 1), (1, 1)]):
        s[:, i, j] = a[:, 3 * k + 1] + 1j * a[:, 3 * k + 2]
    if not np.all(np.isfinite(s)):
        raise BenchError("sp: non-finite S-parameters")
    return f, s


def sparams_ac(run_dir: Path, netlist: Path, top: str, corner: Corner = TYPICAL,
               fstart: float = 100e6, fstop: float = 5e9, npts: int = 197) -> tuple[np.ndarray, np.ndarray]:
    """(f, S[f,2,2]) from two .ac runs (port 1 driven, then port 2): the independent
    measure that sp.sp's S-parameters are checked against, on sp's grid by default
    (K's minimum is then compared point for point)."""
    s = None
    for k in (0, 1):
        rd = Path(run_dir) / f"drive{k + 1}"
        run_deck("ac_s.sp", rd, netlist, top, corner, a1=1 if k == 0 else 0, a2=1 if k == 1 else 0,
                 npts=npts, fstart=fstart, fstop=fstop)
        a = np.loadtxt(rd / "result.txt", ndmin=2)
        if a.shape[1] != 6:
            raise BenchError(f"ac_s: expected 6 columns, got {a.shape[1]}")
        f = a[:, 0]
        v = [a[:, 1] + 1j * a[:, 2], a[:, 4] + 1j * a[:, 5]]
        if s is None:
            s = np.empty((len(f), 2, 2), complex)
        for j in (0, 1):
            s[:, j, k] = 2 * v[j] - (1 if j == k else 0)
    if not np.all(np.isfinite(s)):
        raise BenchError("ac_s: non-finite S-parameters")
    return f, s


# ------------------------------------------------------------------ noise
# The IEEE noise figure refers to a source at T0 = 290 K. ngspice counts every
# resistor's noise, the source resistor's too, at the circuit temperature (.temp:
# 27 C = 300.15 K), in .noise as in the S-parameter noise analysis: it reports
# F_c = 1 + Te / T_c, Te the block's own noise temperature at that source impedance.
# The block adds the same Te whatever the source's temperature, so
# F = 1 + Te / 290 K = 1 + (F_c - 1) T_c / 290 K (f_ieee). At 27 C this raises F - 1
# by 3.5 % (0.09 dB at NF 3.8 dB).
K_B = 1.380649e-23
T_IEEE_K = 290.0


def f_ieee(f_circuit: float, t_circuit_k: float) -> float:
    """The noise factor for a 290 K source, from ngspice's at the circuit temperature."""
    return 1 + (f_circuit - 1) * t_circuit_k / T_IEEE_K


def networks(m: Match) -> dict[str, str]:
    """The ideal match as deck lines (noise.sp, noise_band.sp, the survey's pin_sweep.sp):
    an L-C section from the 50 ohm source (the block's input sees m.z_source); the
    match's shunt L to vcc (RF ground; the output's DC feed; its noiseless 1 mohm
    breaks the inductor loop at .op) and an L-C section to R_load; DC blocks of
    crosscheck.C_BLOCK whose reactance the sections take up."""
    from .crosscheck import C_BLOCK, l_section  # crosscheck imports this module

    w = 2 * math.pi * m.f0
    x_blk = -1 / (w * C_BLOCK)
    net_in = l_section("s0", "s9", m.z_source - 1j * x_blk, w, "IN")
    net_out = [f"LFEED out fv {m.l_out:.9e}", "RFEED fv vcc 1e-3 noisy=0",
               *l_section("q", "o1", m.r_load - 1j * x_blk, w, "OUT")]
    return {"net_in": "\n".join(net_in), "net_out": "\n".join(net_out), "c_block": f"{C_BLOCK:.6e}"}


# Bench elements of the noise decks, not the block's: their shares are not contributions.
NOISE_BENCH_ELEMENTS = ("rs", "rl", "rfeed")


def noise_figure(run: Path, netlist: Path, top: str, corner: Corner, m: Match) -> dict:
    """The noise figure at m.f0 by .noise (benches/noise.sp): a 50 ohm source through the
    L-C networks of `networks(m)`, the block, a noiseless 50 ohm load. F at the circuit
    temperature is the output noise power over the source resistor's share of it;
    nf_db is referred to a 290 K source (f_ieee). Checked: RS is noisy at the circuit
    temperature (else the correction is wrong). Returned: nf_db, nf_circuit_t_db,
    gain_ac_db (4 |v(q)|^2 of the 1 V drive: the networks' transducer gain, which must be
    the match's), source_pct (RS's share of the output noise power) and top_noise: the
    block's devices by their share of the output noise power (%), largest first."""
    run = Path(run)
    t_c = corner.temp + 273.15
    v = run_deck("noise.sp", run, netlist, top, corner, f0=m.f0, **networks(m))
    need(v, ["onoise", "onoise_rs", "vq_re", "vq_im"], "noise")
    av2 = v["vq_re"] ** 2 + v["vq_im"] ** 2
    t_rs = v["onoise_rs"] ** 2 / (4 * K_B * Z0 * av2)  # the source resistor's noise temperature
    if abs(t_rs / t_c - 1) > 1e-3:
        raise BenchError(f"noise: RS is noisy at {t_rs:.2f} K, not the circuit's {t_c:.2f} K")
    f_c = (v["onoise"] / v["onoise_rs"]) ** 2
    shares = noise_shares(run / "noise_contrib.txt", v["onoise"])
    block = [(k, pct) for k, pct in shares if k not in NOISE_BENCH_ELEMENTS]
    return {"nf_db": 10 * math.log10(f_ieee(f_c, t_c)), "nf_circuit_t_db": 10 * math.log10(f_c),
            "t_circuit_k": t_c, "gain_ac_db": 10 * math.log10(4 * av2),
            "source_pct": dict(shares).get("rs", float("nan")),
            "block_pct": sum(p for _, p in block), "top_noise": block}


def noise_shares(contrib: Path, onoise: float) -> list[tuple[str, float]]:
    """Each device's share (%) of the output noise power, from ngspice's 'print all' of
    the noise plot (onoise_<device> = ..., then one line per generator of it): largest
    first; names as the block has them ('xb.xrfb.nr1': the 'xdut.' of the bench and
    the device letter dropped), the bench's own elements by their bare name ('rs')."""
    gen = {}
    for ln in Path(contrib).read_text().splitlines():
        if ln.startswith("onoise_") and "=" in ln:
            k, x = ln.split("=", 1)
            gen[k.strip()[len("onoise_"):]] = float(x)
    # a device is a name some generator's name extends by '_...' (rs: rs_thermal, rs_1overf)
    heads = {o[:i] for o in gen for i, ch in enumerate(o) if ch == "_"}
    devices = [k for k in gen if k != "spectrum" and k in heads]
    out = []
    for k in devices:
        name = k.split(".", 2)[2] if k.split(".")[1:2] == ["xdut"] else k
        out.append((name, 100 * (gen[k] / onoise) ** 2))
    total = sum(p for _, p in out)
    if abs(total - 100) > 0.5:  # every generator's power is counted once
        raise BenchError(f"noise: the devices' shares add up to {total:.2f} %, not 100 %")
    return sorted(out, key=lambda kp: -kp[1])


def noise_band(run: Path, netlist: Path, top: str, corner: Corner, m: Match,
               fstart: float = 100e6, fstop: float = 5e9, npts: int = 197) -> tuple[np.ndarray, np.ndarray]:
    """(f, NF in dB for a 290 K source) over a band through the networks of the match
    designed at m.f0 (benches/noise_band.sp): what the board gives off its design
    frequency. For the report's plot; the figure is noise_figure's."""
    run_deck("noise_band.sp", run, netlist, top, corner, npts=npts, fstart=fstart, fstop=fstop, **networks(m))
    a = np.loadtxt(Path(run) / "result.txt", ndmin=2)
    if a.shape[1] != 4 or not np.allclose(a[:, 0], a[:, 2]):
        raise BenchError(f"noise_band: expected 4 columns (f, onoise, f, onoise_rs), got {a.shape[1]}")
    f_c = (a[:, 1] / a[:, 3]) ** 2
    return a[:, 0], 10 * np.log10(f_ieee(f_c, corner.temp + 273.15))


def noise_parameters(run: Path, netlist: Path, top: str, corner: Corner, fstart: float = F0,
                     fstop: float = F0, npts: int = 1) -> dict[str, np.ndarray]:
    """The block's noise parameters from ngspice's S-parameter analysis with noise
    (benches/sp_noise.sp: 50 ohm ports, ideal choke and DC blocks, no matching network
    and no source resistor), on a linear grid: f, nfmin_c_db and nf50_c_db (at the
    circuit temperature, as ngspice gives them), rn_ohm, gopt (complex, on 50 ohm)."""
    run_deck("sp_noise.sp", run, netlist, top, corner, npts=npts, fstart=fstart, fstop=fstop)
    a = np.loadtxt(Path(run) / "result.txt", ndmin=2)
    if a.shape[1] != 12 or not np.all(np.isfinite(a)):
        raise BenchError(f"sp_noise: expected 12 finite columns, got {a.shape[1]}")
    return {"f": a[:, 0], "nf50_c_db": a[:, 1], "nfmin_c_db": a[:, 4], "rn_ohm": a[:, 7],
            "gopt": a[:, 10] + 1j * a[:, 11]}


def f_from_noise_parameters(zs: complex, nfmin_db: float, rn_ohm: float, gopt: complex) -> float:
    """Noise factor at source impedance zs from Fmin, Rn and Gamma_opt (on Z0):
    F = Fmin + 4 (Rn/Z0) |Gs - Gopt|^2 / ((1 - |Gs|^2) |1 + Gopt|^2), at the temperature
    the parameters were taken at."""
    gs = (zs - Z0) / (zs + Z0)
    return 10 ** (nfmin_db / 10) + 4 * rn_ohm / Z0 * abs(gs - gopt) ** 2 / (
        (1 - abs(gs) ** 2) * abs(1 + gopt) ** 2)


def nf_from_noise_parameters(run: Path, netlist: Path, top: str, corner: Corner, zs: complex,
                             f0: float = F0) -> float:
    """NF (dB, 290 K source) at f0 and source impedance zs from the noise parameters."""
    p = noise_parameters(run, netlist, top, corner, fstart=f0, fstop=f0, npts=1)
    f = f_from_noise_parameters(zs, float(p["nfmin_c_db"][0]), float(p["rn_ohm"][0]), complex(p["gopt"][0]))
    return 10 * math.log10(f_ieee(f, corner.temp + 273.15))


def write_touchstone(path: Path, f: np.ndarray, s: np.ndarray, comment: str = "") -> None:
    """Touchstone v1 .s2p, RI format, order S11 S21 S12 S22 per line."""
    lines = [f"! {c}" for c in comment.splitlines()] + ["# Hz S RI R 50"]
    for fk, sk in zip(f, s):
        vals = [sk[0, 0], sk[1, 0], sk[0, 1], sk[1, 1]]
        lines.append(f"{fk:.6e} " + " ".join(f"{v.real:.9e} {v.imag:.9e}" for v in vals))
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------- two-port arithmetic
def s_to_z(s: np.ndarray, z0: float = Z0) -> np.ndarray:
    i = np.eye(2)
    return z0 * (i + s) @ np.linalg.inv(i - s)


def s_to_y(s: np.ndarray, z0: float = Z0) -> np.ndarray:
    return np.linalg.inv(s_to_z(s, z0))


def rollett_k(s: np.ndarray) -> np.ndarray:
    """Rollett K per frequency (s[...,2,2])."""
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


def edwards_sinsky_mu(s: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """(mu, mu') per frequency (s[...,2,2]), Edwards and Sinsky (1992):
    mu  = (1 - |S11|^2) / (|S22 - Delta S11*| + |S12 S21|), the distance from the
          centre of the load's Smith chart to its nearest unstable load (load side);
    mu' = (1 - |S22|^2) / (|S11 - Delta S22*| + |S12 S21|), the same on the source's
          chart (source side).
    Either one above 1 alone is the whole test of unconditional stability; the larger
    it is, the farther the nearest load (source) that makes the other port oscillate."""
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    loop = abs(s12 * s21)
    mu = (1 - abs(s11) ** 2) / (abs(s22 - delta * s11.conj()) + loop)
    mu_p = (1 - abs(s22) ** 2) / (abs(s11 - delta * s22.conj()) + loop)
    return mu, mu_p


def interp_s(f: np.ndarray, s: np.ndarray, f0: float) -> np.ndarray:
    out = np.empty((2, 2), complex)
    for i in range(2):
        for j in range(2):
            out[i, j] = np.interp(f0, f, s[:, i, j].real) + 1j * np.interp(f0, f, s[:, i, j].imag)
    return out


@dataclass(frozen=True)
class Match:
    """The ideal external match at f0: load line at the output, conjugate input."""
    f0: float
    r_load: float  # load-line resistance seen by the block's output
    l_out: float  # shunt inductance resonating the output capacitance (H)
    z_source: complex  # impedance the block's input sees (= conj(Zin))
    gt_db: float  # transducer gain predicted from the two-port parameters

    def as_dict(self) -> dict:
        d = asdict(self)
        d["z_source"] = [self.z_source.real, self.z_source.imag]
        return d


def design_match(s0: np.ndarray, f0: float, i_out_a: float) -> Match:
    """Output: R_opt = (VCC - V_KNEE)/I_out with the output susceptance tuned out;
    input: conjugate of the input impedance with that load. GT from Z-parameters."""
    w = 2 * math.pi * f0
    z = s_to_z(s0)
    y = s_to_y(s0)
    b_out = y[1, 1].imag
    if b_out <= 0:
        raise BenchError(f"output susceptance {b_out:.3e} S is not capacitive at {f0/1e6:.0f} MHz")
    l_out = 1 / (w * b_out)
    r_load = (VCC - V_KNEE) / i_out_a
    zl = 1 / (1 / r_load + 1 / (1j * w * l_out))
    zin = z[0, 0] - z[0, 1] * z[1, 0] / (z[1, 1] + zl)
    if zin.real <= 0:
        raise BenchError(f"input resistance {zin.real:.1f} ohm is not positive: no passive match")
    zs = zin.conjugate()
    gt = transducer_gain(z, zs, zl)
    return Match(f0=f0, r_load=r_load, l_out=l_out, z_source=zs, gt_db=10 * math.log10(gt))


def transducer_gain(z: np.ndarray, zs: complex, zl: complex) -> float:
    """GT of a two-port (Z-parameters) between source zs and load zl."""
    num = 4 * zs.real * zl.real * abs(z[1, 0]) ** 2
    den = abs((z[0, 0] + zs) * (z[1, 1] + zl) - z[0, 1] * z[1, 0]) ** 2
    return num / den
