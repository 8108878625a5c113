"""Hand estimates of the N=8 rows (the first milestone, and issue 16's network as
sized): each one formula, the kit's numbers (kobias/analysis.py KitHBT) and the sizes
(kobias/sizing.py).

Every estimate returns (value, formula) so the report prints the formula beside the
number. They are estimates of the network as sized: at the base line the units, the feed
resistor R_FB to e3 (RF-low through R3 and T2's emitter, so a shunt of R_FB at RF, noisy
at 4kT/R_FB), C1 to e2; R4 || C2 in series with the input; at rfin the stability branch
RHS + CHS; at the output ROS. Node va is bypassed by CA, so the clamp's noise reaches
the base line only through T2, R3 and the divider R_FB against the base line's impedance.
"""
from __future__ import annotations

import cmath
import math
from dataclasses import dataclass

from . import analysis as an
from .sizing import I_E2_UNIT, V_KNEE, VBIAS, VCAS, VCC, Sizes, rppd_ohm, sizes_for

F0 = 900e6
T0 = 290.0  # IEEE noise reference temperature
# npn13G2 card numbers the small-signal model needs (typical; per Nx as noted)
TAU_F = 2.08e-13  # tf
CJE4 = 8.418e-15  # cje at Nx = 4, scales (Nx/4)^0.975
CBEO4 = 8.0e-16  # cbeo at Nx = 4, scales (Nx/4)^0.975
CBC4 = 2.36e-15 + 1.53e-15 + 3.56e-15  # cbco + cjc + cjep at Nx = 4, scale Nx/4
# The cascode's overdrive, for its g_m = 2 I_D / V_ov: sg13_hv_nmos at its operating point
# (1.2 mA, V_ov = 2 I / g_m = 0.29 V in the kit notes' sg13_hv_nmos line). Not a card number.
CAS_VOV = 0.3
# The stack's knee at the drain's lowest swing (op1db_terms): the HBT held at its edge of
# saturation, V_CE = V_CE_SAT (below it the card's .tran averages depend on the step, the
# kit notes), the ballast's drop, and the cascode in triode, R_on = 1 / (k' W/L (V_GS -
# V_TH)) with V_GS = VCAS - V_CE_SAT - the ballast's drop. k' and V_TH from the kit notes'
# sg13_hv_nmos line (W = 100 um, L = 0.45 um at 1.2 mA, V_ds 1 V: V_GS 0.89 V, g_m 8.2 mS:
# V_ov = 0.29 V, V_TH = 0.60 V, k' = 2 I L / (W V_ov^2) = 128 uA/V2). Not card numbers.
V_CE_SAT = 0.3
CAS_VTH = 0.60
CAS_KP = 2 * 1.2e-3 * 0.45 / (100 * 0.29 ** 2)
MIM_F_PER_M2 = 1.5e-3  # cap_cmim, 1.5 fF/um^2
XIS, EA = 2.30, 1.056  # I_S temperature law of the card
RPPD_TC1 = 170e-6  # rppd body tc1, 1/K (res_rppd in libs.tech/ngspice/models/resistors_mod.lib)


@dataclass(frozen=True)
class Unit:
    """Small-signal hybrid-pi of one HBT at its bias (for a unit: with its ballast)."""
    gm: float
    r_pi: float
    c_pi: float
    r_b: float
    r_e: float  # external emitter resistance + card re
    beta: float
    c_bc: float = 0.0  # external base to collector: cbco + cjc + cjep
    miller: float = 0.0  # collector swing per base volt (the cascode's source), C_bc (1 + miller)

    def z_pi(self, w: float) -> complex:
        return 1.0 / (1.0 / self.r_pi + 1j * w * self.c_pi)

    def z_in(self, w: float) -> complex:
        """Into the base, without C_bc: r_b + z_pi + (1 + gm z_pi) r_e."""
        z_pi = self.z_pi(w)
        return self.r_b + z_pi + (1.0 + self.gm * z_pi) * self.r_e

    def y_in(self, w: float) -> complex:
        return 1.0 / self.z_in(w) + 1j * w * self.c_bc * (1.0 + self.miller)

    def y21(self, w: float) -> complex:
        """Collector current per volt at the external base."""
        return self.gm * self.z_pi(w) / self.z_in(w)


def hbt_model(nx: int, i_c: float, r_ext: float = 0.0, miller: float = 0.0) -> Unit:
    """npn13G2 of nx emitters at I_C: gm = I_C / (n_f V_T (1 + d ln q_b / d ln I_C)) (the
    card's high injection, I_KF, which already lowers h_FE, lowers gm too: 13 % at
    0.6 mA per emitter); c_pi = gm tau_F + C_je + C_beo; C_bc = cbco + cjc + cjep."""
    vt = an.thermal_voltage()
    beta = an.NPN.hfe(i_c, nx)
    x = 4.0 * i_c / (an.NPN.i_kf4 * nx / 4.0)
    root = math.sqrt(1.0 + x)
    gm = i_c / (an.NPN.n_f * vt * (1.0 + x / (4.0 * root * 0.5 * (1.0 + root))))
    return Unit(gm=gm, r_pi=beta * an.NPN.n_f * vt / i_c,
                c_pi=gm * TAU_F + (CJE4 + CBEO4) * (nx / 4.0) ** 0.975,
                r_b=an.NPN.r_b4 * (4.0 / nx) ** 0.95, r_e=r_ext + an.NPN.r_e4 * 4.0 / nx, beta=beta,
                c_bc=CBC4 * nx / 4.0, miller=miller)


def unit_model(s: Sizes, i_u: float) -> Unit:
    """One unit: the HBT with its ballast, its collector on the cascode's source, which
    swings by miller = g_m,eff / g_m,cas per base volt (g_m,eff = gm / (1 + gm R_E),
    g_m,cas = 2 I_u / CAS_VOV)."""
    core = hbt_model(s.unit_nx, i_u, s.rbal_ohm)
    g_eff = core.gm / (1.0 + core.gm * core.r_e)
    return hbt_model(s.unit_nx, i_u, s.rbal_ohm, g_eff * CAS_VOV / (2.0 * i_u))


def _mim(w: float, l: float) -> float:
    return MIM_F_PER_M2 * w * l


def _par(*z: complex) -> complex:
    return 1.0 / sum(1.0 / v for v in z)


@dataclass(frozen=True)
class InputNetwork:
    """The input as sized at one frequency: Z_ser = R4 || C2 from rfin to the base line;
    at rfin Y_hs = 1/(RHS + 1/jwCHS); at the base line the units N/z_in, the feed
    1/(R_FB + Z_e3) and C1 to e2. Z_e2 = n V_T/I_E2 + Z_va/(h+1), Z_va = R_va || 1/jwCA,
    Z_e3 = RB || (R3 + Z_e2)."""
    w: float
    z_ser: complex
    y_hs: complex
    y_units: complex
    y_fb: complex
    y_c1: complex
    z_va: complex
    z_e2: complex
    z_e3: complex

    @property
    def y_base(self) -> complex:
        return self.y_units + self.y_fb + self.y_c1

    @property
    def y_in(self) -> complex:
        """The block's input admittance at rfin."""
        return self.y_hs + 1.0 / (self.z_ser + 1.0 / self.y_base)

    @property
    def t(self) -> complex:
        """V_base / V_rfin = 1 / (1 + Z_ser Y_base)."""
        return 1.0 / (1.0 + self.z_ser * self.y_base)

    def shares(self) -> dict[str, float]:
        """Where the input power goes (fractions of Re Y_in |V_rfin|^2)."""
        g, t2 = self.y_in.real, abs(self.t) ** 2
        return {"units": t2 * self.y_units.real / g, "R_FB": t2 * self.y_fb.real / g,
                "C1": t2 * self.y_c1.real / g, "RHS": self.y_hs.real / g,
                "R4": t2 * abs(self.y_base) ** 2 * self.z_ser.real / g}


def input_network(s: Sizes, w: float = 2 * math.pi * F0, i_u: float | None = None) -> InputNetwork:
    p = s.bias_point
    vt = an.thermal_voltage()
    r4 = rppd_ohm(s.r4_w, s.r4_l)
    z_ser = 1.0 / (1.0 / r4 + 1j * w * _mim(s.c2_w, s.c2_l))
    y_hs = 1.0 / (rppd_ohm(*s.rhs) + 1.0 / (1j * w * _mim(s.chs_side, s.chs_side)))
    r_va = an.clamp_node_resistance(p.i_c1, s.r1_ohm, s.r2_ohm, s.hfe_t2, vt)
    z_va = 1.0 / (1.0 / r_va + 1j * w * _mim(s.ca_w, s.ca_l))
    z_e2 = an.NPN.n_f * vt / (I_E2_UNIT * s.n) + z_va / (s.hfe_t2 + 1.0)
    r3, rb, r_fb = rppd_ohm(*s.r3), rppd_ohm(*s.rb), rppd_ohm(*s.rfb)
    z_e3 = _par(rb, r3 + z_e2)
    y_c1 = 1.0 / (1.0 / (1j * w * _mim(s.c1_w, s.c1_l)) + _par(z_e2, r3 + _par(rb, r_fb)))
    u = unit_model(s, p.i_u if i_u is None else i_u)
    return InputNetwork(w=w, z_ser=z_ser, y_hs=y_hs, y_units=s.n * u.y_in(w), y_fb=1.0 / (r_fb + z_e3),
                        y_c1=y_c1, z_va=z_va, z_e2=z_e2, z_e3=z_e3)


def load_line(s: Sizes) -> float:
    """R_L = (VCC - V_knee) / I_out: the class-A load line of the ideal output match."""
    return (VCC - V_KNEE) / (s.n * s.bias_point.i_u)


def r_os(s: Sizes, w: float = 2 * math.pi * F0) -> float:
    """The stab_cell's output loss as one resistor at w: ROS as drawn (typical) in parallel
    with the real part of the high-pass damper RHP + CHP (issue 25), 1 / (1/R_OS + Re Y_hp).
    The damper's susceptance is the match's to tune out, as the cascode's is."""
    y_hp = 1.0 / (rppd_ohm(*s.rhp) + 1.0 / (1j * w * _mim(s.chp_side, s.chp_side)))
    return 1.0 / (1.0 / rppd_ohm(*s.ros) + y_hp.real)


def output_share(s: Sizes) -> float:
    """The load's part of the collector current: R_OS / (R_OS + R_L), R_OS the output's
    loss at f0 (r_os)."""
    return r_os(s) / (r_os(s) + load_line(s))


def icq_ma(s: Sizes) -> tuple[float, str]:
    p = s.bias_point
    b2 = s.hfe_t2
    v = s.n * (p.i_u + I_E2_UNIT * b2 / (b2 + 1.0)) * 1e3
    return v, "N (I_u + I_E2 h/(h+1)): the mirror's unit current plus T2's collector"


def gain_db(s: Sizes, w: float = 2 * math.pi * F0) -> tuple[float, str]:
    net = input_network(s, w)
    u = unit_model(s, s.bias_point.i_u)
    g = abs(s.n * u.y21(w) * net.t) ** 2 * load_line(s) * output_share(s) ** 2 / net.y_in.real
    return 10 * math.log10(g), ("G_T = |N y21 t|^2 R_L (R_OS/(R_OS + R_L))^2 / Re Y_in, conjugate input "
                               "match, t = 1/(1 + Z_ser Y_base), R_L = (VCC - V_knee)/I_out")


def gain_units_alone_db(s: Sizes, w: float = 2 * math.pi * F0) -> float:
    """The same G_T with the units alone at the base line (no R4 || C2, feed, C1, RHS, ROS)."""
    u = unit_model(s, s.bias_point.i_u)
    y = s.n * u.y_in(w)
    return 10 * math.log10(abs(s.n * u.y21(w)) ** 2 * load_line(s) / y.real)


def op1db_terms(s: Sizes) -> dict[str, float]:
    """OP1dB of the class-A stage as sized, term by term (issue 25). The load line R_L =
    (VCC - V_KNEE) / I_out of the bench's match with ROS beside it; the swing the class-A
    current drives, v_I = I_out (R_L || R_OS); the swing the stack allows, v_V = VCC -
    V_knee, V_knee = V_CE_SAT + I_pk R_E + I_pk R_on at the drain's lowest point, where each
    unit carries I_pk = 2 I_u and the cascode is in triode with V_GS = VCAS - V_CE_SAT -
    I_pk R_E. The fundamental on the load is the smaller swing: P = v^2 / (2 R_L). The
    class-AB lift (the units' DC current rising under drive, which the active bias lets
    happen) is not in it: the hand value is the class-A floor."""
    i_u = s.bias_point.i_u
    i_out = s.n * i_u
    r_l, ros = load_line(s), r_os(s)
    r_par = r_l * ros / (r_l + ros)
    i_pk = 2 * i_u
    v_e = i_pk * s.rbal_ohm
    v_gs = VCAS - V_CE_SAT - v_e
    r_on = 1.0 / (CAS_KP * s.cas_w / s.cas_l * (v_gs - CAS_VTH))
    v_knee = V_CE_SAT + v_e + i_pk * r_on
    v_i, v_v = i_out * r_par, VCC - v_knee
    v = min(v_i, v_v)
    return {"i_out_a": i_out, "r_load_ohm": r_l, "r_os_ohm": ros, "share": ros / (ros + r_l),
            "v_swing_current_v": v_i, "i_pk_unit_a": i_pk, "v_ce_sat_v": V_CE_SAT, "v_ballast_v": v_e,
            "r_on_ohm": r_on, "v_cascode_v": i_pk * r_on, "v_knee_v": v_knee, "v_swing_knee_v": v_v,
            "limited_by": "current" if v_i <= v_v else "knee",
            "p_current_dbm": 10 * math.log10(v_i ** 2 / (2 * r_l) / 1e-3),
            "p_knee_dbm": 10 * math.log10(v_v ** 2 / (2 * r_l) / 1e-3),
            "op1db_dbm": 10 * math.log10(v ** 2 / (2 * r_l) / 1e-3)}


def op1db_dbm(s: Sizes) -> tuple[float, str]:
    t = op1db_terms(s)
    return t["op1db_dbm"], ("P = min(I_out (R_L || R_OS), VCC - V_knee)^2 / (2 R_L), V_knee = V_CE,sat + "
                            "I_pk (R_E + R_on): class A, ROS taking its share (op1db_terms)")


def noise_terms(s: Sizes, w: float = 2 * math.pi * F0) -> dict[str, float]:
    """F - 1 by source: each noise generator referred to the base line, over the 290 K
    source's share there, with the conjugate match (Y_s = conj Y_in) at rfin.

    The external network at the base line is Y_ext = 1/(Z_ser + Z_rf) + Y_fb + Y_C1,
    Z_rf = 1/(Y_s + Y_hs); the source and RHS reach it as currents times
    a = Z_rf/(Z_ser + Z_rf), R4 as 4kT Re Z_ser/|Z_ser + Z_rf|^2, the feed as
    (4kT R_FB + |v_e3|^2)/|R_FB + Z_e3|^2. v_e3 carries the clamp's noise through T2
    (v_va on Z_va = R_va || 1/jwCA: R2's 4kT/R2 and T1's 2qI_B1 on vref, bypassed by CR,
    through T1's y21; T1's 2qI_C1, T3's 2kT r_e3 and R1's 4kT/R1), T2's shot 2kT r_e2, R3 and RB. The units,
    as one device (r_b/N, R_E/N, N gm), add e_u^2 = 4kT (r_b' + R_E') + 2qI_B |Z_t|^2
    + 2qI_C |1 + Z_t/z_pi'|^2/gm'^2, Z_t = 1/Y_ext + r_b' + R_E'; ROS at the output
    4kT/R_OS |D/gm'|^2, D = Z_t/z_pi' + 1 + gm' R_E'. C1's path (e2 through 13 fF) and
    the cascode are left out."""
    net = input_network(s, w)
    p = s.bias_point
    t, vt = an.T_NOM, an.thermal_voltage()
    kt, kt0 = an.K_B * t, an.K_B * T0
    n = s.n
    y_s = net.y_in.conjugate()
    z_rf = 1.0 / (y_s + net.y_hs)
    z_sp = net.z_ser + z_rf
    y_ext = 1.0 / z_sp + net.y_fb + net.y_c1
    z_g = 1.0 / y_ext
    a2 = abs(z_rf / z_sp) ** 2
    src = a2 * 4 * kt0 * y_s.real  # the source's current at the base line, squared
    # the clamp at va: R2's 4kT/R2 and T1's base shot 2qI_B1 into vref (R2 || T1's input
    # || CR, T1 degenerated by T3), turned into T1's collector current by its y21; T1's collector
    # shot, T3's 2kT r_e3 in T1's emitter and R1's 4kT/R1 straight into va; all on Z_va
    q = an.Q_E
    r_e3 = an.NPN.n_f * vt / p.i_c1
    t1 = hbt_model(s.t1_nx, p.i_c1, r_e3 + an.NPN.r_e4 * 4.0 / s.t3_nx)
    y21_1 = abs(t1.y21(w))
    z_vref2 = abs(1.0 / (1.0 / s.r2_ohm + t1.y_in(w) + 1j * w * _mim(s.cr_w, s.cr_w))) ** 2
    i_va2 = ((4 * kt / s.r2_ohm + 2 * q * p.i_c1 / t1.beta) * z_vref2 * y21_1 ** 2
             + 2 * q * p.i_c1 + 2 * kt * r_e3 * y21_1 ** 2 + 4 * kt / s.r1_ohm)
    v_va2 = i_va2 * abs(net.z_va) ** 2
    r3, rb, r_fb = rppd_ohm(*s.r3), rppd_ohm(*s.rb), rppd_ohm(*s.rfb)
    d_e3 = abs(rb + r3 + net.z_e2) ** 2
    v_e3_va = v_va2 * rb ** 2 / d_e3
    v_e3_own = ((2 * kt * an.NPN.n_f * vt / (I_E2_UNIT * n) + 4 * kt * r3) * rb ** 2
                + 4 * kt * rb * abs(r3 + net.z_e2) ** 2) / d_e3
    fb = abs(r_fb + net.z_e3) ** 2
    terms = {
        "RHS": a2 * 4 * kt * net.y_hs.real / src,
        "R4": 4 * kt * net.z_ser.real / abs(z_sp) ** 2 / src,
        "R_FB": 4 * kt * r_fb / fb / src,
        "clamp (R2, QT1, QT3, R1) via T2": v_e3_va / fb / src,
        "T2, R3, RB": v_e3_own / fb / src,
    }
    u = unit_model(s, p.i_u)
    rb_, re_, gm, zpi = u.r_b / n, u.r_e / n, u.gm * n, u.z_pi(w) / n
    z_t = z_g + rb_ + re_
    i_c, i_b = n * p.i_u, n * p.i_u / u.beta
    zg2 = abs(z_g) ** 2
    terms["units r_b, R_E"] = 4 * kt * (rb_ + re_) / zg2 / src
    terms["units base shot"] = 2 * q * i_b * abs(z_t) ** 2 / zg2 / src
    terms["units collector shot"] = 2 * q * i_c * abs(1 + z_t / zpi) ** 2 / gm ** 2 / zg2 / src
    d = z_t / zpi + 1 + gm * re_
    terms["ROS"] = 4 * kt / r_os(s) * abs(d / gm) ** 2 / zg2 / src
    return terms


def nf_db(s: Sizes, w: float = 2 * math.pi * F0) -> tuple[float, str]:
    f = 1 + sum(noise_terms(s, w).values())
    return 10 * math.log10(f), ("F = 1 + sum of each generator's noise at the base line over the 290 K "
                                "source's, conjugate match: RHS, R4, R_FB (4kT/R_FB), the clamp via T2 "
                                "and R_FB, the units (r_b', R_E', 2qI_B, 2qI_C), ROS")


def two_port(s: Sizes, w: float = 2 * math.pi * F0, r_p: float | None = None) -> tuple[complex, complex, complex, complex]:
    """(y11, y12, y21, y22) of the block from rfin to rfout, hand values: y11 = Y_in,
    y21 = N y21 t, y12 = j w N C_bc t (the worst case: no credit for the cascode's
    isolation), y22 = 1/R_p (the stab_cell's output loss as sized, r_os, unless r_p is given)."""
    net = input_network(s, w)
    u = unit_model(s, s.bias_point.i_u)
    y12 = 1j * w * s.n * CBC4 * s.unit_nx / 4.0 * net.t
    y22 = 1.0 / (r_os(s) if r_p is None else r_p)
    return net.y_in, y12, s.n * u.y21(w) * net.t, y22


def k_output_shunt(s: Sizes, w: float = 2 * math.pi * F0) -> tuple[float, float, str]:
    """K = (2 g11 g22 - Re(y12 y21)) / |y12 y21| > 1 needs g22 > (|y12 y21| + Re(y12 y21)) / (2 g11).
    Returns the largest output shunt R_p that makes K > 1 at w and the gain it costs,
    20 log(1 + R_L / R_p) (the collector current it takes from the load)."""
    y11, y12, y21, _ = two_port(s, w)
    p = y12 * y21
    r_p = 2 * y11.real / (abs(p) + p.real)
    return r_p, 20 * math.log10(1 + load_line(s) / r_p), \
        "K > 1 once g22 > (|y12 y21| + Re y12 y21)/(2 g11): an output shunt R_p"


def kmin_with_shunt(s: Sizes, r_p: float | None = None, w: float = 2 * math.pi * F0) -> tuple[float, str]:
    """K of the hand y-parameters (worst-case y12 = j w N C_bc t) with the output shunt
    R_p (default ROS as sized)."""
    y11, y12, y21, y22 = two_port(s, w, r_p)
    p = y12 * y21
    k = (2 * y11.real * y22.real - p.real) / abs(p)
    return k, "K = (2 g11 g22 - Re y12 y21)/|y12 y21|, g22 = 1/R_OS, y12 = j w N C_bc t (no cascode credit)"


def eq21_feed_v(s: Sizes, di2: float) -> float:
    """Eq. (21) with the paper's R3 read as what lies between T2's emitter and the base
    line here, R3 + R_FB: 3/2 di_be1 R2 - di_be2 (R3 + R_FB), di_be1 = di_be2/(h_FE + 1)."""
    return an.dvbe_active_eq21(an.di_be1_sec3(di2, s.hfe_t2), di2, s.r2_ohm, s.r3_ohm + s.r_feed_ohm)


def vbe_shift_reduction_pct(s: Sizes) -> tuple[float, float, str]:
    """(Eq. (21) with R3 + R_FB, DC source resistances) reduction against resbias_ref, in %."""
    di2 = an.rectified_base_current(s.n * s.bias_point.i_b4)
    r_ref, r_act = s.ref_source_ohm, s.active_source_ohm
    dv_res = an.dvbe_resistor_eq20(di2, r_ref)
    return (100 * an.vbe_stability_improvement(dv_res, eq21_feed_v(s, di2)),
            100 * (1 - r_act / r_ref),
            "1 - |dV(active)|/|dV(resistor)|, Eq. (21) with R3 + R_FB vs Eq. (20) with R_S + R_T||R_D")


def pae_p1db_pct(s: Sizes) -> tuple[float, str]:
    p_out = 10 ** (op1db_dbm(s)[0] / 10) * 1e-3
    g = 10 ** ((gain_db(s)[0] - 1.0) / 10)
    p_dc = VCC * icq_ma(s)[0] * 1e-3 + VBIAS * s.bias_point.i_r1
    return 100 * (p_out - p_out / g) / p_dc, "(P_out - P_in)/(VCC Icq + VBIAS I_R1) at the class-A P1dB"


def ampm_p1db_deg(s: Sizes, w: float = 2 * math.pi * F0) -> tuple[float, str]:
    """Phase change of the units' transfer (input match fixed at the quiescent point)
    when their current rises by the rectification at the current-clip edge: for a
    V_BE drive x = v/V_T with 2 I1(x)/I0(x) = 1, I_C(DC) grows by I0(x) - 1 = 39 %."""
    i_u = s.bias_point.i_u
    z_s = (1.0 / input_network(s, w).y_in).conjugate()

    def transfer(i: float) -> complex:
        net = input_network(s, w, i)
        z_in = 1.0 / net.y_in
        return s.n * unit_model(s, i).y21(w) * net.t * z_in / (z_s + z_in)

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
    r_r1 = (s.r1_ohm + s.rf_ohm) * k

    def err(i_u: float) -> float:
        p = an.mirror_point(i_u, s.n, s.unit_nx, s.rbal_ohm * k, s.t1_nx, s.t3_nx, s.t2_nx,
                            I_E2_UNIT * s.n, s.r2_ohm * k, s.r3_ohm * k, hbt, t_k=t,
                            r_feed=s.r_feed_ohm * k)
        return p.i_r1 * r_r1 - (VBIAS - p.v_a)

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
    and diffusions) of units, dummies, bias cell and stability cell, times
    ROUTED_PER_DEVICE_AREA, plus decap_cell: RG likewise, and CD at its drawn area (a
    block of MIM squares is its own floorplan, with nothing routed inside it)."""
    hbt = 8e-12 * s.unit_nx  # one emitter with its ring: about 2.5 x 3.2 um
    unit = hbt + s.rbal_w * s.rbal_l + s.cas_w * s.cas_l * 6  # cascode with its diffusions
    rs = [s.r1, s.r2, s.r3, s.rb, s.rfb, s.ros, s.rhs, s.rhp]
    caps = [(s.cf_w, s.cf_l), (s.c1_w, s.c1_l), (s.c2_w, s.c2_l), (s.ca_w, s.ca_l), (s.chs_side, s.chs_side),
            (s.chp_side, s.chp_side)]
    bias = (sum(w * l for w, l in rs + caps) + s.r4_w * s.r4_l + s.rf_w * s.rf_l
            + 8e-12 * (s.t1_nx + s.t3_nx + s.t2_nx))
    decap = ROUTED_PER_DEVICE_AREA * s.rg_w * s.rg_l + s.cd_parts * s.cd_side ** 2
    return ((ROUTED_PER_DEVICE_AREA * ((s.n + 2) * unit + bias) + decap) * 1e12,
            f"{ROUTED_PER_DEVICE_AREA} x (drawn device area of units, dummies, bias and stability cells) "
            "+ decap_cell (CD at its drawn area)")


# A designer's rule of thumb for a hand floorplan of a small routed analog block: the
# devices fill about a tenth of it (wiring, spacing, guard ring). Not a measurement.
ROUTED_PER_DEVICE_AREA = 10


def n8() -> Sizes:
    return sizes_for(8)
