"""Hand estimates of the N=8 rows (the first milestone): each one formula, the
kit's numbers (kobias/analysis.py KitHBT) and the sizes (kobias/sizing.py).

Every estimate returns (value, formula) so the report prints the formula beside the
number. They are estimates of a sound design of the topology on the 1.5 V supply,
and where the current sizing falls short of that the report says so (bias_isolated
False: the network as sized today; True: its RF and noise kept off the base line).
"""
from __future__ import annotations

import cmath
import math
from dataclasses import dataclass

from . import analysis as an
from .sizing import I_E2_UNIT, V_KNEE, VBIAS, VCC, Sizes, rppd_ohm, sizes_for

F0 = 900e6
T0 = 290.0  # IEEE noise reference temperature
# npn13G2 card numbers the small-signal model needs (typical; per Nx as noted)
TAU_F = 2.08e-13  # tf
CJE4 = 8.418e-15  # cje at Nx = 4, scales (Nx/4)^0.975
CBC4 = 2.36e-15 + 1.53e-15  # cbco + cjc at Nx = 4, scale Nx/4
MIM_F_PER_M2 = 1.5e-3  # cap_cmim, 1.5 fF/um^2
XIS, EA = 2.30, 1.056  # I_S temperature law of the card
RPPD_TC1 = 170e-6  # rppd body tc1, 1/K (res_rppd in libs.tech/ngspice/models/resistors_mod.lib)


@dataclass(frozen=True)
class Unit:
    """Small-signal hybrid-pi of one unit at its bias (HBT with ballast)."""
    gm: float
    r_pi: float
    c_pi: float
    r_b: float
    r_e: float  # ballast + card re
    beta: float

    def z_in(self, w: float) -> complex:
        z_pi = 1.0 / (1.0 / self.r_pi + 1j * w * self.c_pi)
        return self.r_b + z_pi + (1.0 + self.gm * z_pi) * self.r_e

    def y21(self, w: float) -> complex:
        """Collector current per volt at the external base."""
        z_pi = 1.0 / (1.0 / self.r_pi + 1j * w * self.c_pi)
        return self.gm * z_pi / self.z_in(w)


def unit_model(s: Sizes, i_u: float) -> Unit:
    nx = s.unit_nx
    beta = an.NPN.hfe(i_u, nx)
    gm = i_u / (an.NPN.n_f * an.thermal_voltage())
    cje = CJE4 * (nx / 4.0) ** 0.975
    return Unit(gm=gm, r_pi=beta / gm, c_pi=gm * TAU_F + cje,
                r_b=an.NPN.r_b4 * (4.0 / nx) ** 0.95,
                r_e=s.rbal_ohm + an.NPN.r_e4 * 4.0 / nx, beta=beta)


def _mim(w: float, l: float) -> float:
    return MIM_F_PER_M2 * w * l


def input_network(s: Sizes, w: float, bias_isolated: bool) -> tuple[complex, complex, complex]:
    """(Z_series, Y_bias, Y_units): R4 || C2 in series with the input; the bias
    network's shunt at the base line (T2's follower through R3 || C1, and RB); the units."""
    p = s.bias_point
    vt = an.thermal_voltage()
    r4 = rppd_ohm(s.r4_w, s.r4_l)
    z_ser = 1.0 / (1.0 / r4 + 1j * w * _mim(s.c2_w, s.c2_l))
    r_va = an.clamp_node_resistance(p.i_c1, s.r1_ohm, s.r2_ohm, s.hfe_t2, vt)
    z3 = 1.0 / (1.0 / s.r3_ohm + 1j * w * _mim(s.c1_w, s.c1_l))
    z_follower = z3 + an.NPN.n_f * vt / (I_E2_UNIT * s.n) + r_va / (s.hfe_t2 + 1.0)
    y_bias = 1.0 / s.rb_ohm + (0.0 if bias_isolated else 1.0 / z_follower)
    u = unit_model(s, p.i_u)
    return z_ser, y_bias, s.n / u.z_in(w)


def load_line(s: Sizes) -> float:
    """R_L = (VCC - V_knee) / I_out: the class-A load line of the ideal output match."""
    return (VCC - V_KNEE) / (s.n * s.bias_point.i_u)


def icq_ma(s: Sizes) -> tuple[float, str]:
    p = s.bias_point
    b2 = s.hfe_t2
    v = s.n * (p.i_u + I_E2_UNIT * b2 / (b2 + 1.0)) * 1e3
    return v, "N (I_u + I_E2 h/(h+1)): the mirror's unit current plus T2's collector"


def gain_db(s: Sizes, bias_isolated: bool = False, w: float = 2 * math.pi * F0) -> tuple[float, str]:
    z_ser, y_bias, y_units = input_network(s, w, bias_isolated)
    y_tot = y_bias + y_units
    z_in = z_ser + 1.0 / y_tot
    u = unit_model(s, s.bias_point.i_u)
    g = abs(s.n * u.y21(w)) ** 2 * load_line(s) / (abs(y_tot) ** 2 * z_in.real)
    return 10 * math.log10(g), ("G_T = |N y21|^2 R_L / (|Y_base|^2 Re Z_in), conjugate input match, "
                               "R_L = (VCC - V_knee)/I_out")


def op1db_dbm(s: Sizes) -> tuple[float, str]:
    p = 0.5 * (VCC - V_KNEE) * s.n * s.bias_point.i_u
    return 10 * math.log10(p / 1e-3), "P = (VCC - V_knee) I_out / 2: class A, current-limited on the load line"


def nf_db(s: Sizes, bias_isolated: bool = False, w: float = 2 * math.pi * F0) -> tuple[float, str]:
    """F = 1 + [R_ser + r_b' + R_E']/R_s + r_e'/(2 R_s) + (R_s + R_ser + r_b' + R_E')^2/(2 h r_e' R_s)
    + G_bias R_s + R_va,n / R_s, at the units' parallel r_b' = r_b/N, R_E' = R_E/N,
    r_e' = V_T/(N I_u), with R_s the source resistance the conjugate match presents at the base
    line, G_bias the noise conductance of the bias shunt (T2's shot noise, 1/(2 r_e2), and RB's
    1/RB), and R_va,n the noise resistance of the clamp at T2's base: with nothing bypassing
    node va at RF, R2's noise (and the clamp's r_e1 + r_e3 shot noise, as 2 kT r_e each) reaches
    the base line through the follower at gain 1. The sound design (bias_isolated) bypasses
    va and keeps the follower off the base line: both terms go."""
    z_ser, y_bias, y_units = input_network(s, w, bias_isolated)
    r_s = (1.0 / (y_bias + y_units)).real
    u = unit_model(s, s.bias_point.i_u)
    n = s.n
    rb, re_, r_e = u.r_b / n, (u.r_e - an.NPN.r_e4 * 4.0 / s.unit_nx) / n, 1.0 / (n * u.gm)
    r_ser = z_ser.real
    vt = an.thermal_voltage()
    g_bias = 1.0 / s.rb_ohm + (0.0 if bias_isolated else I_E2_UNIT * n / (2 * vt))
    # R2's 4kT R2, plus T1's and T3's shot noise (2kT r_e each, r_e = V_T / I_C1)
    r_va_n = 0.0 if bias_isolated else s.r2_ohm + vt / s.bias_point.i_c1
    f = (1 + (r_ser + rb + re_) / r_s + r_e / (2 * r_s)
         + (r_s + r_ser + rb + re_) ** 2 / (2 * u.beta * r_e * r_s) + g_bias * r_s + r_va_n / r_s)
    f = 1 + (f - 1) * (an.T_NOM / T0)  # noise at 27 C against a 290 K source
    return 10 * math.log10(f), ("F = 1 + (R_ser + r_b' + R_E')/R_s + r_e'/2R_s "
                                "+ (R_s + ...)^2/(2 h r_e' R_s) [+ G_bias R_s + R_va,n/R_s as sized]")


def k_output_shunt(s: Sizes, w: float = 2 * math.pi * F0) -> tuple[float, float, str]:
    """K = (2 g11 g22 - Re(y12 y21)) / |y12 y21| > 1 needs g22 > (|y12 y21| + Re(y12 y21)) / (2 g11).
    Worst case y12 = j w N C_bc (no credit for the cascode's isolation). Returns the largest
    output shunt R_p that makes K > 1 and the gain it costs, 10 log(1 + R_L / R_p)."""
    z_ser, y_bias, y_units = input_network(s, w, bias_isolated=True)
    y11 = 1.0 / (z_ser + 1.0 / (y_bias + y_units))
    u = unit_model(s, s.bias_point.i_u)
    y21 = s.n * u.y21(w)
    y12 = 1j * w * s.n * CBC4 * s.unit_nx / 4.0
    p = y12 * y21
    g22 = (abs(p) + p.real) / (2 * y11.real)
    r_p = 1.0 / g22
    cost = 10 * math.log10(1 + load_line(s) / r_p)
    return r_p, cost, "K > 1 once g22 > (|y12 y21| + Re y12 y21)/(2 g11): an output shunt R_p"


def kmin_with_shunt(s: Sizes, r_p: float | None = None, w: float = 2 * math.pi * F0) -> tuple[float, str]:
    """K of the hand y-parameters (worst-case y12 = j w N C_bc, bias kept off the base line)
    with an output shunt R_p (default R_L: it costs 3 dB of gain)."""
    r_p = load_line(s) if r_p is None else r_p
    z_ser, y_bias, y_units = input_network(s, w, bias_isolated=True)
    y11 = 1.0 / (z_ser + 1.0 / (y_bias + y_units))
    u = unit_model(s, s.bias_point.i_u)
    p = (1j * w * s.n * CBC4 * s.unit_nx / 4.0) * s.n * u.y21(w)
    k = (2 * y11.real / r_p - p.real) / abs(p)
    return k, "K = (2 g11 g22 - Re y12 y21)/|y12 y21|, g22 = 1/R_p with R_p = R_L (3 dB of gain)"


def vbe_shift_reduction_pct(s: Sizes) -> tuple[float, float, str]:
    """(Eq. (21) as written, DC source resistances) reduction against resbias_ref, in %."""
    di2 = an.rectified_base_current(s.n * s.bias_point.i_b4)
    r_ref, r_act = s.ref_source_ohm, s.active_source_ohm
    dv_res = an.dvbe_resistor_eq20(di2, r_ref)
    dv21 = an.dvbe_active_eq21(an.di_be1_sec3(di2, s.hfe_t2), di2, s.r2_ohm, s.r3_ohm)
    return (100 * an.vbe_stability_improvement(dv_res, dv21),
            100 * (1 - r_act / r_ref),
            "1 - |dV(active)|/|dV(resistor)|, Eq. (21) vs Eq. (20) with R_S + R_T||R_D")


def pae_p1db_pct(s: Sizes) -> tuple[float, str]:
    p_out = 10 ** (op1db_dbm(s)[0] / 10) * 1e-3
    g = 10 ** ((gain_db(s, bias_isolated=True)[0] - 1.0) / 10)
    p_dc = VCC * icq_ma(s)[0] * 1e-3 + VBIAS * s.bias_point.i_r1
    return 100 * (p_out - p_out / g) / p_dc, "(P_out - P_in)/(VCC Icq + VBIAS I_R1) at the class-A P1dB"


def ampm_p1db_deg(s: Sizes, w: float = 2 * math.pi * F0) -> tuple[float, str]:
    """Phase change of the units' transfer (input match fixed at the quiescent point)
    when their current rises by the rectification at the current-clip edge: for a
    V_BE drive x = v/V_T with 2 I1(x)/I0(x) = 1, I_C(DC) grows by I0(x) - 1 = 39 %."""
    z_ser, y_bias, _ = input_network(s, w, bias_isolated=True)
    i_u = s.bias_point.i_u

    def transfer(i: float) -> complex:
        u = unit_model(s, i)
        y_units = s.n / u.z_in(w)
        zs = (z_ser + 1.0 / (y_bias + unit_model(s, i_u).z_in(w) ** -1 * s.n)).conjugate()
        v_in = 1.0 / (zs + z_ser + 1.0 / (y_bias + y_units))
        return s.n * u.y21(w) * v_in / (y_bias + y_units)

    d = cmath.phase(transfer(i_u * 1.39)) - cmath.phase(transfer(i_u))
    return abs(math.degrees(d)), "arg H(I_u (1 + 0.39)) - arg H(I_u), H = i_out / v_source, match fixed"


def icq_drift_pct(s: Sizes) -> tuple[float, str]:
    """Largest |Icq(T)/Icq(27 C) - 1| at -40 and 125 C: the clamp current from Eq. (8)
    with the card's I_S(T) and the rppd's TC1, the units from the mirror."""
    worst = 0.0
    i0 = _icq_at(s, an.T_NOM)
    for t in (233.15, 398.15):
        worst = max(worst, abs(_icq_at(s, t) / i0 - 1))
    return 100 * worst, "Eq. (8) I_R1 = (V_BIAS - V_a(T)) / (R1 + RF)(1 + TC1 dT), units by the mirror"


def _hbt_at(t: float) -> an.KitHBT:
    vt = an.thermal_voltage(t)
    f = (t / an.T_NOM) ** (XIS / an.NPN.n_f) * math.exp(-EA * (1 - t / an.T_NOM) / (an.NPN.n_f * vt))
    return an.KitHBT(i_s4=an.NPN.i_s4 * f, i_bei4=an.NPN.i_bei4 * f ** (an.NPN.n_f / an.NPN.n_ei))


def _icq_at(s: Sizes, t: float) -> float:
    """Solve the bias point at temperature t with the drawn resistors (bisection on I_u)."""
    hbt = _hbt_at(t)
    k = 1 + RPPD_TC1 * (t - an.T_NOM)
    r_feed = (s.r1_ohm + s.rf_ohm) * k

    def err(i_u: float) -> float:
        p = an.mirror_point(i_u, s.n, s.unit_nx, s.rbal_ohm * k, s.t1_nx, s.t3_nx, s.t2_nx,
                            I_E2_UNIT * s.n, s.r2_ohm * k, s.r3_ohm * k, hbt, t_k=t)
        return p.i_r1 * r_feed - (VBIAS - p.v_a)

    lo, hi = 0.05e-3, 3e-3
    for _ in range(60):
        mid = math.sqrt(lo * hi)
        if err(mid) > 0:
            hi = mid
        else:
            lo = mid
    i_u = math.sqrt(lo * hi)
    return s.n * (i_u + I_E2_UNIT)


def area_um2(s: Sizes) -> tuple[float, str]:
    """Drawn device area (HBT with its own ring, rppd and MIM bodies, the cascode's gate
    and diffusions) of units, dummies and bias cell, times ROUTED_PER_DEVICE_AREA."""
    hbt = 8e-12 * s.unit_nx  # one emitter with its ring: about 2.5 x 3.2 um
    unit = hbt + s.rbal_w * s.rbal_l + s.cas_w * s.cas_l * 6  # cascode with its diffusions
    rs = [s.r1, s.r2, s.r3, s.rb]
    bias = (sum(w * l for w, l in rs) + s.r4_w * s.r4_l + s.rf_w * s.rf_l
            + s.cf_w * s.cf_l + s.c1_w * s.c1_l + s.c2_w * s.c2_l + 8e-12 * (s.t1_nx + s.t3_nx + s.t2_nx))
    return (ROUTED_PER_DEVICE_AREA * ((s.n + 2) * unit + bias) * 1e12,
            f"{ROUTED_PER_DEVICE_AREA} x (drawn device area of units, dummies, bias cell)")


# A designer's rule of thumb for a hand floorplan of a small routed analog block: the
# devices fill about a tenth of it (wiring, spacing, guard ring). Not a measurement.
ROUTED_PER_DEVICE_AREA = 10


def n8() -> Sizes:
    return sizes_for(8)
