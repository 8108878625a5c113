"""Second measures of the reported figures, sharing no design step with the first.

kobias.figures reports Icq from the .op ammeters and the gain as the transducer gain
of the .sp S-parameters with the ideal match designed from them (benches.design_match).
This module measures both again, from the bench conditions alone (README: load line
(VCC - 0.5 V)/I_out at the output, conjugate match at the input), by other analyses:

  supplies_from_zero  Icq, bias-feed current and DC power from a .tran that ramps every
                      supply up from 0 V (no .op solution), read on sense resistors.
  tran_gain_db        GT from a small-signal .tran (-50 dBm) through L-C networks of
                      ideal L and C, designed here from .ac impedances (z_out.sp,
                      z_in.sp) and this module's own output current; the fundamental by a
                      single-bin DFT over whole cycles, after a settling check.
  tran_gain_through   the same .tran of one netlist through the networks designed here
                      for another (the extracted block on the schematic's board: the
                      second measure of the extraction-agreement gain).
  nf_noise_parameters NF from ngspice's S-parameter noise analysis (Fmin, Rn, Gamma_opt;
                      no matching network, no source resistor, not .noise) at the source
                      impedance of this module's own design (conj of z_in.sp's Zin), and
                      referred to a 290 K source by this module's own reading.

Nothing here imports the figure's match design: a changed load line, a swapped port
or a lost factor in benches.design_match shows as a disagreement. The numbers of the
bench conditions are this module's own reading of the README, on purpose.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from . import benches as b

F0 = 900e6
R0 = 50.0
T0_K = 290.0  # the noise figure's standard source temperature (IEEE)
KNEE_V = 0.5  # the README's load line: (VCC - 0.5 V) / (the output's DC current)
VCC_V = 1.5  # the collector supply of the brief

# Supplies from zero: ramp, then two averaging windows at the end (counts of steps).
# supplies 0 -> full over 50 ns: over 10 ns the cascodes' gates lagged the drains by
# decap_cell's RG CD (22 ns at N=8) and ngspice stopped with 'Timestep too small' on the
# N=8 reduced extraction at bcs; ramps of 30 and 100 ns ran and gave the same Icq
RAMP_S = 50e-9
STEP_S = 1e-9  # ngspice's largest step (tmax = tstep); it steps finer on the ramp
# 600 ns: HBT thermal time constant ~5 ns, bias RCs ~1 ns, and the slowest, decap_cell's
# RG CD, which charges the cascodes' gates: 2.6 ns per unit, 42 ns at N=16 (600 ns is 14
# of it; 200 ns left N=8 unsettled with a 77 ns RG CD: kobias/sizing.py rg_l)
SETTLE_STEPS = 600
WINDOW_STEPS = 20  # 20 ns per averaging window
SETTLED_REL = 1e-4  # last window against the one before: settled to 0.01 %

# Small-signal .tran: counts, not seconds.
PIN_DBM = -50.0
PPC = 64  # points per cycle of f0 (small signal: 64 and 128 agree, see tests)
CYCLES = 30  # whole run
DFT_CYCLES = 10  # the fundamental over the last 10 cycles, and the 10 before
SETTLED_DB = 0.01
# DC blocks of the .tran: 10 pF (-17.7 ohm at f0, taken up by the L-C sections). A
# 1 F block, as in the .ac benches, has a companion conductance of 1e11 S at these
# steps and buries a -50 dBm signal in round-off (seen: a flat, drifting output).
C_BLOCK = 10e-12


def supplies_from_zero(run_dir: Path, netlist: Path, top: str, corner: b.Corner = b.TYPICAL) -> dict:
    """{'icq_a', 'iout_a', 'ibias_a', 'pdc_w'} of a .tran from zero, settled, or
    BenchError. iout_a is the output's share (the choke path), which sets the load line."""
    t2 = (SETTLE_STEPS + 2 * WINDOW_STEPS) * STEP_S
    t1, t0 = t2 - WINDOW_STEPS * STEP_S, t2 - 2 * WINDOW_STEPS * STEP_S
    v = b.run_deck("tran_icq.sp", run_dir, netlist, top, corner, ramp=RAMP_S, step=STEP_S,
                   tstop=t2, t0=t0, t1=t1, t2=t2, window=WINDOW_STEPS * STEP_S)
    keys = ("icq_a", "iout_a", "ibias_a", "pdc_w")
    b.need(v, [*keys, *(k.rsplit("_", 1)[0] + "_prev" for k in keys)], "tran_icq")
    for k in keys:
        prev = v[k.rsplit("_", 1)[0] + "_prev"]
        if not abs(v[k] - prev) <= SETTLED_REL * abs(v[k]):  # NaN is never settled
            raise b.BenchError(f"tran_icq: {k} not settled after {SETTLE_STEPS} steps "
                               f"({prev:.6g} then {v[k]:.6g})")
    return {k: v[k] for k in keys}


def _impedance(deck: str, run_dir: Path, netlist: Path, top: str, corner: b.Corner, **kw) -> complex:
    v = b.run_deck(deck, run_dir, netlist, top, corner, f0=F0, **kw)
    b.need(v, ["zr", "zi"], deck)
    return complex(v["zr"], v["zi"])


def _series(name: str, a: str, c: str, x: float, w: float) -> str:
    if x > 0:
        return f"L{name} {a} {c} {x / w:.9e}"
    return f"C{name} {a} {c} {-1 / (w * x):.9e}"


def _shunt(name: str, a: str, bsh: float, w: float) -> str:
    if bsh > 0:
        return f"C{name} {a} 0 {bsh / w:.9e}"
    return f"L{name} {a} 0 {-1 / (w * bsh):.9e}"


def l_section(far: str, near: str, z_t: complex, w: float, tag: str) -> list[str]:
    """Ideal L-C section between `far` (terminated in R0) and `near`, so that the
    impedance looking into `near` is z_t. Shunt element on the higher-resistance side."""
    g0 = 1 / R0
    if z_t.real <= R0:
        # series X at `near`, shunt B at `far`: z = jX + 1/(G0 + jB)
        bsh = math.sqrt(g0 / z_t.real - g0 * g0)
        x = z_t.imag + bsh / (g0 * g0 + bsh * bsh)
        # no series reactance left: a wire (zero-volt source) joins the two sides
        series = _series(f"{tag}S", far, near, x, w) if abs(x) > 1e-9 else f"V{tag}0 {far} {near} 0"
        return [_shunt(f"{tag}P", far, bsh, w), series]
    # shunt B at `near`, series X toward `far`: y = jB + 1/(R0 + jX)
    y_t = 1 / z_t
    x = math.sqrt(R0 / y_t.real - R0 * R0)
    bsh = y_t.imag + x / (R0 * R0 + x * x)
    return [_series(f"{tag}S", far, near, x, w), _shunt(f"{tag}P", near, bsh, w)]


def design_networks(run_dir: Path, netlist: Path, top: str, corner: b.Corner, iout_a: float) -> dict:
    """This module's own design of the board for a netlist: the load line
    r_opt = (VCC - knee) / iout_a with the output susceptance tuned out by l_out
    (z_out.sp), and the input impedance z_in with that load (z_in.sp), whose
    conjugate the source network presents. {'z_in': [re, im], 'l_out', 'r_opt'}."""
    w = 2 * math.pi * F0
    run_dir = Path(run_dir)
    z_out = _impedance("z_out.sp", run_dir / "z_out", netlist, top, corner)
    b_out = (1 / z_out).imag
    if b_out <= 0:
        raise b.BenchError(f"z_out: output susceptance {b_out:.3e} S is not capacitive")
    l_out = 1 / (w * b_out)
    r_opt = (VCC_V - KNEE_V) / iout_a
    z_in = _impedance("z_in.sp", run_dir / "z_in", netlist, top, corner, l_out=f"{l_out:.9e}",
                      r_opt=f"{r_opt:.9e}")
    if z_in.real <= 0:
        raise b.BenchError(f"z_in: input resistance {z_in.real:.1f} ohm: no passive match")
    return {"z_in": [z_in.real, z_in.imag], "l_out": l_out, "r_opt": r_opt}


def tran_gain_through(run_dir: Path, netlist: Path, top: str, corner: b.Corner, design: dict) -> dict:
    """GT (dB) at F0 of a netlist by a small-signal .tran through the L-C networks of
    a given design (design_networks of this netlist, or of another one: a board is
    designed once, for the schematic, and the extracted block is measured on it)."""
    w = 2 * math.pi * F0
    z_in = complex(*design["z_in"])
    r_opt, l_out = design["r_opt"], design["l_out"]
    # The block sees conj(Zin) at its input and R_opt || L_out at its output, each
    # through a DC block of C_BLOCK whose reactance the L-C section takes up.
    x_blk = -1 / (w * C_BLOCK)
    z_load = 1 / (1 / r_opt + 1 / (1j * w * l_out))
    net_in = l_section("s0", "s9", z_in.conjugate() - 1j * x_blk, w, "IN")
    net_out = l_section("q", "o1", z_load - 1j * x_blk, w, "OUT")
    vamp = math.sqrt(8 * R0 * 1e-3 * 10 ** (PIN_DBM / 10))
    step = 1 / (F0 * PPC)
    b.run_deck("tran_gain.sp", run_dir, netlist, top, corner, f0=F0, vamp=f"{vamp:.9e}",
               pin_dbm=PIN_DBM, ppc=PPC, step=f"{step:.9e}", tstop=f"{CYCLES / F0:.9e}",
               c_block=f"{C_BLOCK:.6e}", net_in="\n".join(net_in), net_out="\n".join(net_out))
    a = np.loadtxt(Path(run_dir) / "result.txt", ndmin=2)
    t, vq = a[:, 0], a[:, 1]
    gt = [fundamental_gain(t, vq, vamp, F0, end_cycle=CYCLES - k * DFT_CYCLES) for k in (0, 1)]
    if not abs(gt[0] - gt[1]) <= SETTLED_DB:  # NaN is never settled
        raise b.BenchError(f"tran_gain: not settled after {CYCLES} cycles ({gt[1]:.4f} then {gt[0]:.4f} dB)")
    return {"gain_db": gt[0], "gain_prev_db": gt[1]}


def tran_gain_db(run_dir: Path, netlist: Path, top: str, corner: b.Corner, iout_a: float) -> dict:
    """GT (dB) at F0 by a small-signal .tran through networks designed here for this
    netlist; the load line is (VCC - knee) / iout_a, the output's DC current. The
    design is returned with the gain ('design'), for measuring another netlist on it."""
    run_dir = Path(run_dir)
    design = design_networks(run_dir, netlist, top, corner, iout_a)
    g = tran_gain_through(run_dir / "tran", netlist, top, corner, design)
    return {**g, "design": design, "z_in": complex(*design["z_in"]), "l_out": design["l_out"],
            "r_opt": design["r_opt"]}


def fundamental_gain(t: np.ndarray, vq: np.ndarray, vamp: float, f0: float, end_cycle: int) -> float:
    """GT = P_load / P_available = 4 |V1(q)|^2 / Vamp^2 from the DFT bin of f0 over
    the DFT_CYCLES whole cycles that end at `end_cycle`."""
    t_end = end_cycle / f0
    t_start = t_end - DFT_CYCLES / f0
    sel = (t >= t_start - 1e-3 / (f0 * PPC)) & (t < t_end - 1e-3 / (f0 * PPC))
    n = int(np.count_nonzero(sel))
    if n != DFT_CYCLES * PPC:
        raise b.BenchError(f"tran_gain: {n} samples in {DFT_CYCLES} cycles, expected {DFT_CYCLES * PPC}")
    ts, vs = t[sel], vq[sel]
    v1 = 2 / n * np.sum(vs * np.exp(-2j * math.pi * f0 * ts))
    return 10 * math.log10(4 * abs(v1) ** 2 / vamp ** 2)


def nf_noise_parameters(run_dir: Path, netlist: Path, top: str, corner: b.Corner, design: dict) -> dict:
    """NF (dB, 290 K source) at F0 from ngspice's S-parameter noise analysis
    (benches/sp_noise.sp, one point): F = Fmin + 4 (Rn/R0) |Gs - Gopt|^2 /
    ((1 - |Gs|^2) |1 + Gopt|^2) at Gs of the source this module designs for the block
    (the conjugate of z_in.sp's Zin with the load line, design_networks). ngspice takes
    Fmin at the circuit temperature T; the block's noise temperature
    Te = (F - 1) T does not depend on the source's, so F(290 K) = 1 + Te / 290 K."""
    b.run_deck("sp_noise.sp", run_dir, netlist, top, corner, npts=1, fstart=F0, fstop=F0)
    a = np.loadtxt(Path(run_dir) / "result.txt", ndmin=2)
    if a.shape != (1, 12) or not np.all(np.isfinite(a)) or abs(a[0, 0] - F0) > 1e-3:
        raise b.BenchError(f"sp_noise: expected one finite row of 12 columns at {F0:g} Hz, got {a.shape}")
    nfmin_db, rn, gopt = a[0, 4], a[0, 7], complex(a[0, 10], a[0, 11])
    zs = complex(*design["z_in"]).conjugate()
    gs = (zs - R0) / (zs + R0)
    f_t = 10 ** (nfmin_db / 10) + 4 * rn / R0 * abs(gs - gopt) ** 2 / ((1 - abs(gs) ** 2) * abs(1 + gopt) ** 2)
    t_k = corner.temp + 273.15
    te = (f_t - 1) * t_k
    return {"nf_db": 10 * math.log10(1 + te / T0_K), "nf_circuit_t_db": 10 * math.log10(f_t),
            "nfmin_db": 10 * math.log10(1 + (10 ** (nfmin_db / 10) - 1) * t_k / T0_K),
            "rn_ohm": rn, "gopt": [gopt.real, gopt.imag], "z_source": [zs.real, zs.imag]}
