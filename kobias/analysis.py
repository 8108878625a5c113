"""Hand analysis of the linearising active bias, as code (brief requirement 1).

The reference is the linearization-bias paper, Sec. 2 (Zhang et al., "Design of 900 MHz
SiGe Power Amplifier with Linearization Bias Circuit"). Its Fig. 2: T1 over T3 is the
diode clamp (V_ref = 2 V_be at T1's base), R1 feeds it, R2 runs from T1's collector to
its base, T2 is the emitter follower whose emitter drives the power transistor T4's
base through R3, and two virtual current sources stand for the rectified base
currents under RF drive: delta-i_be1 at T2's base, delta-i_be2 at T4's base.

Each equation is one function named for what it computes. The paper's symbols are in
the docstrings; arguments are SI (A, V, ohm). The kit's transistor (npn13G2, VBIC card
of libs.tech/ngspice/models/sg13g2_hbt_mod.lib) enters through `KitHBT`, whose numbers
are the card's and are checked against the installed card by tests/test_analysis.py.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

K_B = 1.380649e-23
Q_E = 1.602176634e-19
T_NOM = 300.15  # 27 C, the card's tnom


def thermal_voltage(t_k: float = T_NOM) -> float:
    """V_T = kT/q."""
    return K_B * t_k / Q_E


# ------------------------------------------------------------------ the paper
def area_ratio_eq1(r2: float, r3: float, hfe: float) -> float:
    """Eq. (1): A_E(T2) / A_E(T1) = R2 / ((h_FE + 1) R3)."""
    return r2 / ((hfe + 1.0) * r3)


def r3_eq1(r2: float, hfe: float, area_ratio: float) -> float:
    """Eq. (1) solved for R3: R3 = R2 / ((h_FE + 1) A_E(T2)/A_E(T1))."""
    return r2 / ((hfe + 1.0) * area_ratio)


def vref_eq3(i_c1: float, i_s: float, vt: float) -> float:
    """Eq. (2)-(3): V_ref = 2 V_be1 = 2 V_T ln(I_C1 / I_S) (T1 and T3 alike)."""
    return 2.0 * vt * math.log(i_c1 / i_s)


def i_r1_eq8(v_bias: float, v_ref: float, i_b1: float, r2: float, r1: float) -> float:
    """Eq. (8): I_R1 = (V_BIAS - V_ref - I_b1 R2) / R1."""
    return (v_bias - v_ref - i_b1 * r2) / r1


def vbe2_eq18(v_ref: float, v_bias: float, r1: float, r2: float, r3: float, i_s: float,
              vt: float, v_ref2: float, di_be1: float) -> float:
    """Eq. (18): V_be2 = (1 - R2/2R1) V_ref + (R2/2R1) V_BIAS
    - I_S exp(V_ref / 2V_T) [R2 R3 / 2R1 + R2/2 + R3] - V_ref2 - (3/2) delta-i_be1 R2."""
    k = r2 / (2.0 * r1)
    return ((1.0 - k) * v_ref + k * v_bias
            - i_s * math.exp(v_ref / (2.0 * vt)) * (r2 * r3 / (2.0 * r1) + r2 / 2.0 + r3)
            - v_ref2 - 1.5 * di_be1 * r2)


def vbe2_shift_eq18(di_be1: float, r2: float) -> float:
    """The part of Eq. (18) that moves with the drive: delta-V_be2 = -(3/2) delta-i_be1 R2."""
    return -1.5 * di_be1 * r2


def vref2_eq20(v_e2: float, i_b4: float, r3: float, di_be2: float) -> float:
    """Eq. (19)-(20), the resistor-biased power transistor (V_e2 held):
    (V_e2 - V_ref2) / R3 = I_b4 + delta-i_be2, so V_ref2 = V_e2 - I_b4 R3 - delta-i_be2 R3."""
    return v_e2 - i_b4 * r3 - di_be2 * r3


def vref2_eq21(v_e2: float, i_b4: float, r2: float, r3: float, di_be1: float, di_be2: float) -> float:
    """Eq. (21), the active bias: V_ref2 = V_e2 - I_b4 R3 + (3/2) delta-i_be1 R2 - delta-i_be2 R3."""
    return v_e2 - i_b4 * r3 + 1.5 * di_be1 * r2 - di_be2 * r3


def dvbe_resistor_eq20(di_be2: float, r_source: float) -> float:
    """Shift of the power transistor's DC base voltage with resistor bias, Eq. (20):
    delta-V_BE = -delta-i_be2 R (R is R3 in the paper, the bias network's source
    resistance in general)."""
    return vref2_eq20(0.0, 0.0, r_source, di_be2)


def dvbe_active_eq21(di_be1: float, di_be2: float, r2: float, r3: float) -> float:
    """Shift of the power transistor's DC base voltage with the active bias, Eq. (21):
    delta-V_BE = (3/2) delta-i_be1 R2 - delta-i_be2 R3."""
    return vref2_eq21(0.0, 0.0, r2, r3, di_be1, di_be2)


def di_be1_sec3(di_be2: float, hfe: float) -> float:
    """Sec. 3: delta-i_be2 is h_FE + 1 times delta-i_be1."""
    return di_be2 / (hfe + 1.0)


def vbe_stability_improvement(dv_resistor: float, dv_active: float) -> float:
    """Table 2's 'V_BE stability improvement': 1 - |delta-V_BE(active)| / |delta-V_BE(resistor)|."""
    return 1.0 - abs(dv_active) / abs(dv_resistor)


# ------------------------------------------------- beyond the paper: the DC path
def follower_source_resistance(r3: float, i_e2: float, r_va: float, hfe: float, vt: float,
                               n_f: float = 1.0) -> float:
    """DC resistance the active bias shows the array's base, which Eq. (20)-(21) take as
    R3 alone: R3 + n V_T / I_E2 (T2's emitter resistance) + R_va / (h_FE + 1) (the
    resistance at T2's base, seen through T2)."""
    return r3 + n_f * vt / i_e2 + r_va / (hfe + 1.0)


def clamp_node_resistance(i_c1: float, r1: float, r2: float, hfe: float, vt: float,
                          n_f: float = 1.0) -> float:
    """Small-signal resistance at T1's collector (T2's base): the clamp T1-over-T3 with R2
    from collector to base is a V_be multiplier, 2 n V_T / I_C1 + R2 / h_FE, in parallel
    with R1 (its feed)."""
    r_clamp = 2.0 * n_f * vt / i_c1 + r2 / hfe
    return r_clamp * r1 / (r_clamp + r1)


def rectified_base_current(i_b4: float) -> float:
    """delta-i_be2 of the array for Pin -30 to -10 dBm, before the .tran survey exists:
    the paper's own ratio (Sec. 3: delta-i_be2 = 43.87 uA on a 14.7 mA, h_FE = 110 PA,
    whose base current is 14.7 mA / 110) applied to the array's DC base current I_b4."""
    return i_b4 * PAPER.di_be2 / (PAPER.icq / PAPER.hfe)


# ------------------------------------------------------ the kit's transistor
@dataclass(frozen=True)
class KitHBT:
    """npn13G2 VBIC card numbers (typical corner) per emitter (Nx = 1 is Nx*0.25 of the
    card's 4-emitter values): I_S, n_f, I_BEI, n_ei, I_KF, R_E, R_BX + R_BI."""
    i_s4: float = 4.81e-17  # is at Nx = 4
    n_f: float = 1.018
    i_bei4: float = 1.9e-19
    n_ei: float = 1.066
    i_kf4: float = 0.009
    r_e4: float = 7.13  # re at Nx = 4 (scales 4/Nx)
    r_b4: float = 6.93 + 22.0  # rbx + rbi at Nx = 4 (scales (4/Nx)^0.95)

    def i_s(self, nx: int) -> float:
        return self.i_s4 * nx / 4.0

    def hfe(self, i_c: float, nx: int) -> float:
        """h_FE from the card: (I_S / I_BEI)(I_C / I_S)^(1 - n_f/n_ei), over the
        high-injection factor q_b = (1 + sqrt(1 + 4 I_C / I_KF)) / 2."""
        i_s = self.i_s(nx)
        b = (self.i_s4 / self.i_bei4) * (i_c / i_s) ** (1.0 - self.n_f / self.n_ei)
        return b / self._qb(i_c, nx)

    def _qb(self, i_c: float, nx: int) -> float:
        return 0.5 * (1.0 + math.sqrt(1.0 + 4.0 * i_c / (self.i_kf4 * nx / 4.0)))

    def vbe(self, i_c: float, nx: int, t_k: float = T_NOM) -> float:
        """Terminal V_BE at collector current I_C: n_f V_T ln(I_C q_b / I_S) plus the
        drops on R_E (emitter current) and R_B (base current). Self-heating is left out."""
        b = self.hfe(i_c, nx)
        v = self.n_f * thermal_voltage(t_k) * math.log(i_c * self._qb(i_c, nx) / self.i_s(nx))
        r_e = self.r_e4 * 4.0 / nx
        r_b = self.r_b4 * (4.0 / nx) ** 0.95
        return v + i_c * (1.0 + 1.0 / b) * r_e + i_c / b * r_b


NPN = KitHBT()


# ------------------------------------------------------ the paper's values
@dataclass(frozen=True)
class PaperValues:
    """Sec. 3 of the linearization-bias paper: h_FE 110, R2 13.1 kOhm, R3 100 Ohm, delta-i_be2 43.87 uA
    (Pin -30 to -10 dBm), both PAs at 14.7 mA quiescent current."""
    hfe: float = 110.0
    r2: float = 13.1e3
    r3: float = 100.0
    di_be2: float = 43.87e-6
    icq: float = 14.7e-3


PAPER = PaperValues()


def paper_evaluation(p: PaperValues = PAPER) -> dict:
    """Eq. (1), (18), (20), (21) at the paper's values: the figures of its Table 2."""
    di_be1 = di_be1_sec3(p.di_be2, p.hfe)
    dv_res = dvbe_resistor_eq20(p.di_be2, p.r3)
    dv_act = dvbe_active_eq21(di_be1, p.di_be2, p.r2, p.r3)
    return {
        "area_ratio_eq1": area_ratio_eq1(p.r2, p.r3, p.hfe),
        "di_be1_a": di_be1,
        "dvbe2_eq18_v": vbe2_shift_eq18(di_be1, p.r2),
        "dvbe_resistor_v": dv_res,
        "dvbe_active_v": dv_act,
        "improvement": vbe_stability_improvement(dv_res, dv_act),
    }


# ------------------------------------------------ the mirror: units from clamp
@dataclass(frozen=True)
class MirrorPoint:
    """DC point of the active bias driving N units (hand analysis): clamp current
    I_C1, T1's collector V_a (T2's base), the base line V_base, the units' base
    current I_b4 each, the feed current I_R1 and the loop's terms."""
    i_c1: float
    i_r1: float
    v_ref: float
    v_a: float
    v_base: float
    i_u: float
    i_b4: float
    i_b1: float
    hfe_t1: float
    lift: float  # I_b1 R2 - I_E2 R3 - n I_b4 R_FB: the drops of Eq. (1) and the feed's


def mirror_point(i_u: float, n: int, unit_nx: int, r_ballast: float, t1_nx: int, t3_nx: int,
                 t2_nx: int, i_e2: float, r2: float, r3: float, hbt: KitHBT = NPN,
                 t_k: float = T_NOM, r_feed: float = 0.0) -> MirrorPoint:
    """The clamp current that puts each of n units at collector current i_u.

    The loop from ground through T3, T1 (V_ref, Eq. (3)), R2 (I_b1 R2, Eq. (9)), T2 and
    R3 (I_E2 R3), the feed resistor R_FB (the units' base current, n I_b4 R_FB) to the
    base line, and down through a unit and its ballast:
        V_be3 + V_be1 + I_b1 R2 - V_be2 - I_E2 R3 - n I_b4 R_FB = V_be4 + (1 + 1/h_FE) i_u R_E
    solved for I_C1 by bisection with the card's V_be(I_C)."""
    b4 = hbt.hfe(i_u, unit_nx)
    v_base = hbt.vbe(i_u, unit_nx, t_k) + i_u * (1.0 + 1.0 / b4) * r_ballast
    i_b4 = i_u / b4
    b2 = hbt.hfe(i_e2 / t2_nx, 1)
    v_be2 = hbt.vbe(i_e2 * b2 / (b2 + 1.0), t2_nx, t_k)

    def loop(i_c1: float) -> tuple:
        b1 = hbt.hfe(i_c1 / t1_nx, 1)
        i_b1 = i_c1 / b1
        v_ref = hbt.vbe(i_c1, t1_nx, t_k) + hbt.vbe(i_c1 + i_b1, t3_nx, t_k)
        lift = i_b1 * r2 - i_e2 * r3 - n * i_b4 * r_feed
        return v_ref + lift - v_be2 - v_base, v_ref, i_b1, b1, lift

    lo, hi = 1e-6, 5e-3
    if loop(lo)[0] > 0 or loop(hi)[0] < 0:
        raise ValueError(f"no clamp current in [{lo}, {hi}] A puts the units at {i_u} A")
    for _ in range(100):  # bisection to well below 1 nA
        mid = math.sqrt(lo * hi)
        if loop(mid)[0] > 0:
            hi = mid
        else:
            lo = mid
    i_c1 = math.sqrt(lo * hi)
    _, v_ref, i_b1, b1, lift = loop(i_c1)
    i_r1 = i_c1 + i_b1 + i_e2 / (b2 + 1.0)
    return MirrorPoint(i_c1=i_c1, i_r1=i_r1, v_ref=v_ref, v_a=v_ref + i_b1 * r2, v_base=v_base,
                       i_u=i_u, i_b4=i_b4, i_b1=i_b1, hfe_t1=b1, lift=lift)
