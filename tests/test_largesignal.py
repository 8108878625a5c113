"""The .tran Pin sweep of the figures pipeline (kobias/largesignal.py):

- cycle_integrals against an independent integral of the same piecewise-linear signal
  (a fine grid that holds every time point) and against a known waveform's harmonics;
- settle_problems: each of its terms planted one at a time just past and just inside
  its tolerance;
- bracket, at_p1db and convergence on synthetic points whose figures are worked out
  here;
- real ngspice on the N=8 schematic: a -30 dBm point on its own match settles and agrees
  with ngspice's fourier and with the .ac gain; then three planted faults, each on a copy
  (tests/faults/deck_pin_unsettled.patch, tests/faults/deck_pin_amplitude_x2.patch on a
  copy of benches/, and a result.txt whose v(q) column is doubled) that the module must
  refuse;
- extracted_probes on a flat netlist written in the test.
"""
from __future__ import annotations

import dataclasses
import math
import re

import numpy as np
import pytest

from kobias import benches as b
from kobias import largesignal as ls
from kobias.figures import AgreementError, agree_abs
from kobias.netlist import write_hierarchy
from kobias.survey import design
from kobias.tiler import driver
from tests.faults import HERE as FAULT_DIR, source_copy

F0 = 900e6
T = 1 / F0


# ------------------------------------------------------------- cycle_integrals
def _random_times(rng, cycles: int, per_cycle: int) -> np.ndarray:
    """Unequal time points over [0, cycles T], both ends included."""
    inner = np.sort(rng.uniform(0, cycles * T, cycles * per_cycle - 2))
    return np.concatenate(([0.0], inner, [cycles * T]))


def _fine_integrals(t, y, f0, t_a, t_b, harmonics=3, n=400_000):
    """The same integrals of y's linear interpolant, by the trapezoidal rule on a fine
    grid that holds every time point inside the window: the mean exactly, the
    harmonics to about (2 pi k / 40000)^2 / 12 of their size."""
    grid = np.union1d(np.linspace(t_a, t_b, n), t[(t > t_a) & (t < t_b)])
    yy = np.interp(grid, t, y)
    span = t_b - t_a
    mean = np.trapezoid(yy, grid) / span
    cs = [2 / span * np.trapezoid(yy * np.exp(-2j * math.pi * f0 * k * grid), grid)
          for k in range(1, harmonics + 1)]
    return mean, np.array(cs)


def test_cycle_integrals_are_those_of_the_linear_interpolant_at_random_time_points():
    """A sine and its 2nd harmonic on a DC level at random, unequal time points: mean
    and harmonics 1-3 over windows whose ends fall between time points (whole cycles,
    a fraction of one, and a window inside one segment) agree with the fine-grid
    integral of the same interpolant."""
    rng = np.random.default_rng(25)
    t = _random_times(rng, 30, 40)  # coarse: the interpolant is far from the sine
    y = 0.7 + 0.3 * np.cos(2 * math.pi * F0 * t + 0.4) + 0.05 * np.cos(4 * math.pi * F0 * t - 1.1)
    windows = [(5 * T, 25 * T), (7.3 * T, 11.9 * T), (0.0, 30 * T)]
    i = len(t) // 2  # inside one segment: no time point between the ends
    windows.append((t[i] + 0.2 * (t[i + 1] - t[i]), t[i] + 0.7 * (t[i + 1] - t[i])))
    for t_a, t_b in windows:
        if t_a > 0:
            assert not np.any(t == t_a) and not np.any(t == t_b)  # the ends fall between points
        mean, cs = ls.cycle_integrals(t, y, F0, t_a, t_b)
        want_mean, want_cs = _fine_integrals(t, y, F0, t_a, t_b)
        assert mean == pytest.approx(want_mean, rel=1e-12, abs=1e-12), (t_a, t_b)
        assert cs.shape == (ls.HARMONICS,)
        assert np.max(np.abs(cs - want_cs)) <= 1e-6 * 0.3, (t_a, t_b, cs, want_cs)
    # the interpolant, not the sine: at 40 points per cycle the two differ far beyond
    # that tolerance (a routine that integrated the sine itself would not match)
    _, cs = ls.cycle_integrals(t, y, F0, 5 * T, 25 * T)
    assert abs(abs(cs[0]) - 0.3) > 1e-4


def test_cycle_integrals_give_a_known_waveforms_mean_and_harmonics():
    """y = 0.7 + 0.3 cos(wt + 0.4) + 0.05 cos(2wt - 1.1) + 0.01 cos(3wt + 0.3) at 1000
    random points per cycle: over 20 whole cycles the mean is 0.7 and c_k = A_k e^{j phi_k}
    (y = Re sum c_k e^{jkwt}), amplitude and phase of harmonics 1 and 2 tight."""
    rng = np.random.default_rng(900)
    t = _random_times(rng, 24, 1000)
    w = 2 * math.pi * F0
    y = 0.7 + 0.3 * np.cos(w * t + 0.4) + 0.05 * np.cos(2 * w * t - 1.1) + 0.01 * np.cos(3 * w * t + 0.3)
    mean, cs = ls.cycle_integrals(t, y, F0, 2.5 * T, 22.5 * T)
    assert mean == pytest.approx(0.7, abs=1e-6)
    for k, (amp, phi, rel, dphi) in enumerate([(0.3, 0.4, 2e-5, 2e-5), (0.05, -1.1, 1e-4, 1e-4)]):
        assert abs(cs[k]) == pytest.approx(amp, rel=rel), (k + 1, cs[k])
        assert np.angle(cs[k]) == pytest.approx(phi, abs=dphi), (k + 1, cs[k])
    assert abs(cs[2]) == pytest.approx(0.01, rel=1e-3) and np.angle(cs[2]) == pytest.approx(0.3, abs=1e-3)


def test_window_reads_its_last_window_cycles_of_every_column():
    """window(a, f0, end): the WINDOW cycles that end at cycle `end`; a ramp column's mean
    is the window's mid time, a sine column's amplitude lands in vq."""
    rng = np.random.default_rng(3)
    t = _random_times(rng, 40, 400)
    a = np.column_stack([t] + [np.full_like(t, float(i)) for i in range(len(ls.COLUMNS))])
    a[:, 1 + ls.COLUMNS.index("vq")] = 0.25 * np.sin(2 * math.pi * F0 * t)
    a[:, 1 + ls.COLUMNS.index("vout")] = t / T  # the cycle count
    win = ls.window(a, F0, 30)
    assert win.means["vout"] == pytest.approx(30 - ls.WINDOW / 2, rel=1e-12)
    assert win.means["vline"] == pytest.approx(float(ls.COLUMNS.index("vline")), rel=1e-12)
    assert abs(win.vq[0]) == pytest.approx(0.25, rel=1e-3)
    assert np.angle(win.vq[0]) == pytest.approx(-math.pi / 2, abs=1e-3)  # sin = cos(wt - 90 deg)
    with pytest.raises(b.BenchError, match="outside the run"):
        ls.window(a, F0, 41)  # ends past the run
    with pytest.raises(b.BenchError, match="outside the run"):
        ls.window(a, F0, ls.WINDOW - 1)  # starts before it


def test_a_window_outside_the_run_is_an_error():
    t = np.linspace(0, 10 * T, 641)
    y = np.sin(2 * math.pi * F0 * t)
    for t_a, t_b in [(-0.1 * T, 5 * T), (5 * T, 10.1 * T), (-T, 11 * T), (5 * T, 5 * T), (6 * T, 5 * T)]:
        with pytest.raises(b.BenchError, match="outside the run"):
            ls.cycle_integrals(t, y, F0, t_a, t_b)
    ls.cycle_integrals(t, y, F0, 0.0, 10 * T)  # the whole run is inside


def test_source_amplitude_and_output_power():
    """An open-circuit 0.02 V amplitude behind 50 ohm is -30 dBm available ((0.01 V)^2 / 100
    ohm); 1 V peak on 50 ohm is 10 mW."""
    assert ls.vamp_of(-30.0) == pytest.approx(0.02, rel=1e-12)
    assert ls.vamp_of(10.0) == pytest.approx(2.0, rel=1e-12)
    assert ls.p_dbm(1.0) == pytest.approx(10.0, abs=1e-12)
    assert ls.p_dbm(1j * 0.1) == pytest.approx(-10.0, abs=1e-12)


# ------------------------------------------------------------- settle_problems
SUP = {"vcc": b.VCC, "vcas": b.VCAS, "vbias": b.VBIAS}
MEANS = {"vq": 0.0, "i_vcc": -10.6e-3, "i_vbias": -0.40e-3, "i_vcas": -1e-7, "i_choke": 9.8e-3,
         "vout": 1.5, "vline": 0.90, "vbase": 0.90, "vemit": 0.047}
V1 = 0.3 * np.exp(0.7j)


def _win(v1=V1, **means) -> ls.Window:
    return ls.Window(vq=np.array([v1, 0.01, 0.002], complex), means={**MEANS, **means})


def _total_dc_power(w: ls.Window) -> float:
    return abs(sum(SUP[k] * w.means[f"i_{k}"] for k in SUP))


def _planted(term: str, frac: float) -> tuple[ls.Window, ls.Window]:
    """(prev, last): the two windows equal but for one term, moved by frac of its
    tolerance (frac < 0: the other way)."""
    last = _win()
    if term == "output power":
        return _win(), _win(v1=V1 * 10 ** (frac * ls.SETTLE_DB / 20))
    if term in ("vout", "vline", "vbase", "vemit"):
        return _win(), _win(**{term: MEANS[term] + frac * ls.SETTLE_V})
    # a supply: its DC power moved by frac of SETTLE_P_REL of the (last window's) total
    k = term
    d_i = frac * ls.SETTLE_P_REL * _total_dc_power(last) / SUP[k]
    return _win(**{f"i_{k}": MEANS[f"i_{k}"] - d_i}), last


# term -> the word its complaint names (V_BE is the base less the emitter: either moves it)
TERMS = {"output power": "output power", "vout": "vout", "vline": "vline", "vbase": "vbe", "vemit": "vbe",
         "vcc": "vcc", "vcas": "vcas", "vbias": "vbias"}


def test_two_identical_windows_have_settled():
    assert ls.settle_problems(_win(), _win(), SUP) == []


@pytest.mark.parametrize("term", TERMS)
def test_each_settling_term_refused_just_past_its_tolerance_and_passed_just_inside(term):
    """One term at a time: 1 % past its tolerance (either way) is one complaint that names
    it; 1 % inside is none. The supplies' tolerance is SETTLE_P_REL of the total DC power
    of all three (the cascode gates' nanoamperes would fail against their own power)."""
    for sign in (1, -1):
        prev, last = _planted(term, sign * 1.01)
        why = ls.settle_problems(prev, last, SUP)
        assert len(why) == 1 and TERMS[term] in why[0], (term, sign, why)
        prev, last = _planted(term, sign * 0.99)
        assert ls.settle_problems(prev, last, SUP) == [], (term, sign)


# ------------------------------------------------- bracket, at_p1db, convergence
def _pt(pin, gain, phase=0.0, pdc=0.05, i_vcc=0.03) -> ls.Point:
    return ls.Point(pin_dbm=pin, ppc=64, cycles=30, gain_db=gain, pout_dbm=pin + gain, phase_deg=phase,
                    harmonics_dbc=[-40.0, -60.0], vout_v=1.5, vline_v=0.9, vbe_v=0.85, i_vcc_a=i_vcc,
                    i_vbias_a=4e-4, i_vcas_a=1e-7, i_choke_a=0.01, pdc_w=pdc, fourier_db=pin + gain)


REF = _pt(-30.0, 20.0, phase=10.0, pdc=0.017)
CURVE = [  # gain falls 0.2, 0.5, 0.8, 1.4, 2.5 dB below the reference's
    _pt(-10.0, 19.8, phase=9.0, pdc=0.030),
    _pt(-2.0, 18.6, phase=1.0, pdc=0.080, i_vcc=0.05),
    _pt(-6.0, 19.5, phase=8.0, pdc=0.040),
    _pt(0.0, 17.5, phase=-5.0, pdc=0.090),
    _pt(-4.0, 19.2, phase=7.0, pdc=0.050, i_vcc=0.035),
    _pt(-40.0, 10.0),  # below the reference (and "compressed"): not a neighbour
]


def test_bracket_is_the_first_pair_around_1_db_of_compression():
    lo, hi = ls.bracket(REF, CURVE)  # the list out of order
    assert (lo.pin_dbm, hi.pin_dbm) == (-4.0, -2.0)


def test_figures_at_p1db_are_linear_in_pin_between_the_bracket():
    """Compression -0.8 dB at -4 dBm, -1.4 dB at -2 dBm: 1 dB a third of the way, Pin
    -3.3333 dBm, Pout 1 dB below the reference's gain; PDC 0.05 -> 0.08 W gives 0.06 W; the
    phase 7 -> 1 deg against the reference's 10 deg gives -3 -> -9, so -5 deg."""
    r = ls.at_p1db(REF, *ls.bracket(REF, CURVE))
    pin = -4.0 + 2.0 / 3.0
    pout = pin + 20.0 - 1.0
    assert r["pin_1db_dbm"] == pytest.approx(pin, abs=1e-12)
    assert r["op1db_dbm"] == pytest.approx(pout, abs=1e-12)
    assert r["pdc_w"] == pytest.approx(0.06, rel=1e-12)
    assert r["pae_pct"] == pytest.approx(100 * 1e-3 * (10 ** (pout / 10) - 10 ** (pin / 10)) / 0.06, rel=1e-12)
    assert r["pae_pct"] == pytest.approx(60.675, abs=1e-3)  # (36.869 mW - 0.464 mW) / 60 mW
    assert r["ampm_deg"] == pytest.approx(-5.0, abs=1e-12)
    assert r["i_vcc_a"] == pytest.approx(0.035 + (0.05 - 0.035) / 3, rel=1e-12)
    assert r["bracket_dbm"] == [-4.0, -2.0]


def test_am_pm_at_p1db_is_taken_across_the_phase_wrap():
    """The reference at 179 deg, the bracket at -178 and -172 deg: 3 and 9 deg past the
    reference (not -357), so +5 deg at P1dB."""
    ref = dataclasses.replace(REF, phase_deg=179.0)
    lo = dataclasses.replace(CURVE[4], phase_deg=-178.0)
    hi = dataclasses.replace(CURVE[1], phase_deg=-172.0)
    assert ls.at_p1db(ref, lo, hi)["ampm_deg"] == pytest.approx(5.0, abs=1e-9)


def test_a_bracket_whose_low_point_is_already_compressed_is_refused():
    """The points above the reference are all 1 dB compressed already (as when a finer
    step moved compression below the coarse bracket): no bracket, not one from the
    -30 dBm reference up to the first compressed point."""
    pts = [_pt(-4.0, 18.9), _pt(-2.0, 18.6)]
    with pytest.raises(b.BenchError, match="compress"):
        ls.bracket(REF, pts)


def test_no_compressed_point_is_refused():
    with pytest.raises(b.BenchError, match="no point 1 dB compressed"):
        ls.bracket(REF, [p for p in CURVE if p.gain_db - REF.gain_db > -1.0 or p.pin_dbm < REF.pin_dbm])
    with pytest.raises(b.BenchError, match="no point 1 dB compressed"):
        ls.bracket(REF, [])


@pytest.mark.parametrize("ops, low, worst, spread", [
    ({64: 6.30, 256: 6.10, 1024: 6.25}, 6.10, 256, 0.15),  # the middle count lowest
    ({64: 5.90, 256: 6.10, 1024: 6.25}, 5.90, 64, 0.15),  # the coarsest lowest; spread not 0.35 or 0.20
    ({1024: 6.00, 64: 6.40, 256: 6.28}, 6.00, 1024, 0.28),  # given out of order, the finest lowest
    ({64: 6.00, 256: 5.80}, 5.80, 256, 0.20),
    ({64: 5.80, 256: 6.00}, 5.80, 64, 0.20),
])
def test_convergence_figure_is_the_lowest_op1db_and_spread_between_the_two_finest(ops, low, worst, spread):
    c = ls.convergence({q: {"op1db_dbm": v} for q, v in ops.items()})
    assert c["op1db_dbm"] == low and c["worst_ppc"] == worst
    assert c["spread_db"] == pytest.approx(spread, abs=1e-12)
    assert c["finest_ppc"] == sorted(ops)[-2:]
    assert c["by_ppc"] == {str(q): ops[q] for q in sorted(ops)}


def test_convergence_needs_two_step_counts():
    with pytest.raises(b.BenchError, match="two step counts"):
        ls.convergence({64: {"op1db_dbm": 6.0}})


# ------------------------------------------------------------- real ngspice
N, TOP = 8, "driver_n8"
PPC = 64  # the sweep's coarsest step count (points per cycle)


@pytest.fixture(scope="module")
def board(tmp_path_factory) -> dict:
    """The N=8 schematic on the match the .sp bench designs for it (survey.design, as the
    figures pipeline makes it), its -30 dBm point at 64 points per cycle and its .ac gain."""
    d = tmp_path_factory.mktemp("pin8")
    netlist = d / f"{TOP}.spice"
    netlist.write_text(write_hierarchy(driver(N), "sim"))
    m = design(d / "design", netlist, TOP, b.TYPICAL)["match"]
    net = b.networks(m)
    run = d / "ref"
    p = ls.run_point(run, netlist, TOP, b.TYPICAL, net, ls.SCHEMATIC_PROBES, ls.PIN_REF_DBM, PPC)
    ac = ls.ac_gain_db(d / "ac", netlist, TOP, b.TYPICAL, net)
    return {"netlist": netlist, "match": m, "net": net, "point": p, "run": run, "ac": ac}


def test_reference_point_settles_and_agrees_with_fourier_and_ac(board):
    p, ac = board["point"], board["ac"]
    assert p.pin_dbm == ls.PIN_REF_DBM and p.ppc == PPC and p.cycles in ls.CYCLES
    assert abs(p.last_change["pout_db"]) <= ls.SETTLE_DB
    assert abs(p.last_change["vline_v"]) <= ls.SETTLE_V and abs(p.last_change["vbe_v"]) <= ls.SETTLE_V
    # the run the point was read from, read again: its last two windows settled
    a = ls.read_columns(board["run"] / f"{p.cycles}cyc" / "result.txt")
    assert ls.settle_problems(ls.window(a, b.F0, p.cycles - ls.WINDOW), ls.window(a, b.F0, p.cycles), SUP) == []
    assert math.isfinite(p.fourier_db) and abs(p.pout_dbm - p.fourier_db) <= ls.FOURIER_TOL_DB
    ls.check_fourier("N=8 schematic", p)
    assert abs(p.gain_db - ac) <= ls.GAIN_AC_TOL_DB, (p.gain_db, ac)
    agree_abs("gain at -30 dBm", p.gain_db, ac, ls.GAIN_AC_TOL_DB)
    assert 10 < p.gain_db < 40 and p.pdc_w > 0 and p.i_vcc_a > 0  # an amplifier, drawing from vcc


def _copy_benches(tmp_path, monkeypatch, patch: str):
    """A copy of kobias/ and benches/ with a fault applied; the installed package's
    driver then fills its decks from the copy's benches/."""
    copy = source_copy(tmp_path / "src", FAULT_DIR / patch)
    assert (copy / "benches" / "pin_tran.sp").read_text() != (b.BENCH_DIR / "pin_tran.sp").read_text()
    monkeypatch.setattr(b, "BENCH_DIR", copy / "benches")
    return copy


def test_unsettled_output_is_a_settle_error_never_a_figure(board, tmp_path, monkeypatch):
    """deck_pin_unsettled.patch: the source's sine grows (negative SIN damping); every run
    length is tried and the point is a SettleError naming the output power."""
    _copy_benches(tmp_path, monkeypatch, "deck_pin_unsettled.patch")
    run = tmp_path / "run"
    with pytest.raises(ls.SettleError, match="output power moved"):
        ls.run_point(run, board["netlist"], TOP, b.TYPICAL, board["net"], ls.SCHEMATIC_PROBES,
                     ls.PIN_REF_DBM, PPC)
    for cycles in ls.CYCLES:  # each ran the copy's deck
        assert re.search(r"(?m)^VS src 0 dc 0 sin\(\S+ \S+ \S+ 0 -2e6\)", (run / f"{cycles}cyc" / "pin_tran.sp")
                         .read_text()), cycles


def test_doubled_source_amplitude_fails_the_sweeps_gain_agreement(board, tmp_path, monkeypatch):
    """deck_pin_amplitude_x2.patch: the deck drives twice the amplitude of the named Pin;
    sweep() itself, at its first check, refuses it: the -30 dBm .tran gain about 6 dB
    above the .ac gain, past GAIN_AC_TOL_DB."""
    _copy_benches(tmp_path, monkeypatch, "deck_pin_amplitude_x2.patch")
    run = tmp_path / "sweep"
    with pytest.raises(AgreementError, match=r"gain at -30 dBm") as e:
        ls.sweep(run, board["netlist"], TOP, b.TYPICAL, board["match"], ls.SCHEMATIC_PROBES, where="x2")
    tran, ac = (float(x) for x in re.search(r": (\S+) vs (\S+) differ", str(e.value)).groups())
    assert ac == pytest.approx(board["ac"], abs=1e-3)
    assert abs(tran - ac - 20 * math.log10(2)) <= 0.3, (tran, ac)
    decks = sorted(run.glob(f"ppc*/pin{ls.PIN_REF_DBM:+g}dBm/*cyc/pin_tran.sp"))
    assert decks and all("sin(0 {2*" in d.read_text() for d in decks)  # the copy's deck ran


def test_doubled_fundamental_in_the_waveform_fails_the_fourier_check(board, tmp_path):
    """The reference run's result.txt copied with its v(q) column doubled and read back as
    run_point reads it: its fundamental is 6 dB above ngspice's fourier of the original
    waveform, and check_fourier refuses it. The undoubled copy, read the same way, is the
    point's own figure and passes."""
    p = board["point"]
    src = board["run"] / f"{p.cycles}cyc"
    raw = np.loadtxt(src / "result.txt", ndmin=2)
    mag, _ = ls.fourier_fundamental((src / "ngspice.log").read_text())
    assert ls.p_dbm(mag) == pytest.approx(p.fourier_db, abs=1e-12)

    def reread(scale: float) -> ls.Point:
        r = raw.copy()
        r[:, 1] *= scale  # wrdata's columns: time, v(q), time, i(VCC), ...
        f = tmp_path / f"x{scale:g}" / "result.txt"
        f.parent.mkdir()
        np.savetxt(f, r, fmt="%.17g")
        last = ls.window(ls.read_columns(f), b.F0, p.cycles)
        return dataclasses.replace(p, pout_dbm=ls.p_dbm(last.vq[0]), gain_db=ls.p_dbm(last.vq[0]) - p.pin_dbm)

    same = reread(1.0)
    assert same.pout_dbm == pytest.approx(p.pout_dbm, abs=1e-9)
    ls.check_fourier("copy", same)
    doubled = reread(2.0)
    assert doubled.pout_dbm - p.pout_dbm == pytest.approx(20 * math.log10(2), abs=1e-9)
    with pytest.raises(AgreementError, match="ngspice's fourier"):
        ls.check_fourier("copy", doubled)


# ------------------------------------------------------------- extracted_probes
FLAT = """\
* a flat extraction written in the test: two dummies (bases on vss) before the units
.subckt driver_n3 rfin rfout vcc vcas vbias vss
X1 c_d1 vss e_d1 vss npn13G2 we=0.07u le=0.9u Nx=2
X2 c_d2 vss e_d2 vss npn13G2 we=0.07u le=0.9u Nx=2
X9 fc fb.t1 fe vss npn13G2 we=0.07u le=0.9u Nx=1
X10 fc2 fb.t1 fe2 vss npn13G2 we=0.07u le=0.9u Nx=1
X11 fc3 fb.t2 fe3 vss npn13G2 we=0.07u le=0.9u Nx=1
X11b fc4 fb.t3 fe4 vss npn13G2 we=0.07u le=0.9u Nx=1
X12 c_big bline.n9 e_big vss npn13G2 we=0.07u le=0.9u Nx=20
R1 bline.n3 bline.n4 0.8
X3 a_12_40.t0 bline.n3 a_12_50.t0 vss npn13G2 we=0.07u le=0.9u Nx=2
x4 a_22_40.t0 bline.n7 a_22_50.t0 vss npn13G2 we=0.07u le=0.9u Nx=2
X5 a_32_40.t0 bline.n8 a_32_50.t0 vss npn13G2 we=0.07u le=0.9u Nx=2
X7 a_42_40.t0 bline.n2 a_42_50.t0 vss npn13G2 we=0.07u le=0.9u Nx=2
X6 c_d3 vss.t4 e_d3 vss npn13G2 we=0.07u le=0.9u Nx=2
.ends driver_n3
"""


def test_extracted_probes_pick_a_unit_on_the_base_line_not_a_dummy(tmp_path):
    """Nx=2 devices: four on the base line (bline, four different nodes of it), three
    dummies with their bases on vss, the first two of them earlier in the file; the
    Nx=1 and Nx=20 devices are not units. The first unit on the base line is read."""
    net = tmp_path / "x.pex.spice"
    net.write_text(FLAT)
    p = ls.extracted_probes(net, 2)
    assert p == ls.Probes(line="bline.n3", base="bline.n3", emit="a_12_50.t0")
    assert p.deck() == {"vline": "xdut.bline.n3", "vbase": "xdut.bline.n3", "vemit": "xdut.a_12_50.t0"}
    assert ls.extracted_probes(net, 1).line == "fb.t1"  # the four Nx=1 devices' base net
    with pytest.raises(b.BenchError, match="no npn13G2 with Nx=4"):
        ls.extracted_probes(net, 4)
