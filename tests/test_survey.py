"""The survey's short form (python -m kobias.survey --short) on the N=8 schematic:
every figure finite and inside bounds that physics sets (not the spec's limits: the
survey reports the design as it is), and two figures against second measures that
share no design step with them."""
from __future__ import annotations

import json
import math
import subprocess
import sys

import numpy as np
import pytest

from kobias import benches as b
from kobias import survey as sv

FIGURES = ("icq_ma", "gain_db", "kmin", "nf_db", "op1db_dbm", "vbe_shift_reduction_pct")


@pytest.fixture(scope="module")
def short(tmp_path_factory) -> tuple[dict, str]:
    out = tmp_path_factory.mktemp("survey")
    p = subprocess.run([sys.executable, "-m", "kobias.survey", "--units", "8", "--out", str(out), "--short"],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    return json.loads((out / "survey_n8.json").read_text()), p.stdout


def test_every_figure_is_finite_and_printed(short):
    r, stdout = short
    for k in FIGURES:
        assert isinstance(r[k], float) and math.isfinite(r[k]), (k, r[k])
        assert any(line.split()[:1] == [k] for line in stdout.splitlines()), k
    assert len(r["netlist"]["sha256"]) == 64 and r["corner"]["name"] == "typ" and r["temp_c"] == 27
    assert all(p["settled"] for p in r["pin_sweep"] if p["pin_dbm"] in sv.VB_PINS)


def test_quiescent_current_is_sound(short):
    """Icq flows into the block, and the choke path is a part of the whole supply current."""
    r, _ = short
    assert 0 < r["ichoke_ma"] <= r["icq_ma"]


def test_noise_figure_is_sound(short):
    """F >= 1 for any two-port driven from a passive source (NF >= 0 dB); 40 dB would be a
    signal 10^4 times below its own added noise, no amplifier. Referring the source to
    290 K instead of 300.15 K can only raise F (the same added noise over less kTB)."""
    r, _ = short
    assert 0 < r["nf_db"] < 40
    assert r["nf_db"] >= r["checks"]["nf_circuit_t_db"]


def test_noise_figure_agrees_with_the_noise_parameters(short):
    """Second measure, no shared design step: Fmin, Rn and Gamma_opt of ngspice's sp
    analysis (no L-C networks, no source resistor) at the same source impedance."""
    r, _ = short
    assert abs(r["nf_db"] - r["checks"]["nf_noise_parameters_db"]) <= 0.05


def test_small_signal_gain_from_the_tran_agrees_with_the_sp(short):
    """The -30 dBm .tran point (L-C networks, DFT of the load voltage) against GT of the
    .sp S-parameters (two-port arithmetic): within 0.3 dB."""
    r, _ = short
    assert abs(r["checks"]["gain_tran_m30_db"] - r["gain_db"]) <= 0.3


def test_op1db_is_sound(short):
    """Above the -30 dBm output power: compression needs more drive than the reference
    point, which is small-signal (it agrees with the .sp gain, above). Below the largest
    fundamental the load line can take: the output node's voltage stays within
    [0, 2 VCC] around its mean VCC, whose fundamental is at most (4/pi) VCC, into
    R_load through the lossless output match."""
    r, _ = short
    pout_ref = r["pin_sweep"][0]["pout_dbm"]
    p_max_dbm = 10 * math.log10(((4 / math.pi) * b.VCC) ** 2 / (2 * r["match"]["r_load"]) / 1e-3)
    assert pout_ref < r["op1db_dbm"] < p_max_dbm


def test_vbe_shift_is_sound(short):
    """The resistor-biased base falls under drive (the rectified base current drops
    across the bias resistors); a shift is well below a V_BE (0.9 V); the reduction is
    at most 100 % by its definition."""
    r, _ = short
    assert r["dvb_resistor_mv"] < 0
    assert abs(r["dvb_active_mv"]) < 300 and abs(r["dvb_resistor_mv"]) < 300
    assert r["vbe_shift_reduction_pct"] <= 100


def _pt(pin, gain, settled=True):
    return {"pin_dbm": pin, "gain_db": gain, "settled": settled}


def test_op1db_interpolates_and_refuses_unsettled_points():
    # gain 20 dB, 0.5 dB down at -10, 1.5 dB down at -8: the 1 dB point at Pin -9, Pout 10
    pts = [_pt(-30, 20.0), _pt(-10, 19.5), _pt(-8, 18.5)]
    assert sv.op1db(pts) == pytest.approx(-9 + 19.0)
    with pytest.raises(b.BenchError, match="reference"):
        sv.op1db([_pt(-30, 20.0, False), *pts[1:]])
    with pytest.raises(b.BenchError, match="unsettled"):
        sv.op1db([pts[0], _pt(-10, 19.5, False), pts[2]])
    with pytest.raises(b.BenchError, match="no settled point"):
        sv.op1db(pts[:2])


def test_window_reads_a_known_sine():
    """A 900 MHz sine of 2 mV on q for a 2 mV source is GT 6.02 dB; a harmonic and an
    offset stay out of the f0 bin; the means are the base and output columns'."""
    ppc, f0 = sv.PPC, sv.F0
    t = np.arange(3 * sv.WINDOW * ppc) / (f0 * ppc)
    q = 2e-3 * np.sin(2 * math.pi * f0 * t + 0.3) + 1e-3 * np.sin(4 * math.pi * f0 * t) + 0.5
    a = np.column_stack([t, q, t, 0.9 + 0 * t, t, 1.5 + 0.1 * np.cos(2 * math.pi * f0 * t)])
    g, vb, vo = sv._window(a, 3 * sv.WINDOW, ppc, 2e-3)
    assert g == pytest.approx(10 * math.log10(4), abs=1e-6)
    assert vb == pytest.approx(0.9) and vo == pytest.approx(1.5)


def test_a_point_that_has_not_settled_is_marked(short, tmp_path, monkeypatch):
    """The resistor-biased reference at -10 dBm after 20 cycles is still moving (its base
    line charges for tens of cycles): the point is marked unsettled, not read."""
    r, _ = short
    net = {k: r["match_resistor"][k] for k in ("net_in", "net_out", "c_block")}
    monkeypatch.setattr(sv, "CYCLES", (20,))
    p = sv.tran_point(tmp_path / "p", r["netlist_resistor"]["path"], "driver_res_n8", b.TYPICAL, net, -10.0)
    assert not p["settled"] and p["cycles"] == 20
