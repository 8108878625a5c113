"""Device sizes for an N-unit driver: the one place every size comes from.

Each size follows from the hand analysis (kobias/analysis.py) and states its reason
beside it. The bias cell scales with N so that every unit sees the same bias at
every N (issue 6): T2 grows one emitter per unit and its current with it, R3 shrinks
as 1/N (Eq. (1) with A_E(T2)/A_E(T1) = N), the bleed carries a fixed current per
unit, and the feed resistor R_FB and the stab_cell's resistors go as 1/N (issue 16). The clamp (T1 over T3, R1, the feed filter) does not scale: it only sets a
voltage, and what T2 draws from it (its base current, N * 0.1 uA) stays far below
its 0.4 mA. Then every node voltage of the bias cell is the same at every N, and so
is the units' current.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from functools import cached_property

from . import analysis as an

N_MIN, N_MAX = 1, 16

RPPD_RSH = 260.0  # ohm/sq, typical
RPPD_REND = 35e-6  # ohm*m per end (35 ohm*um / w)
RPPD_L_MIN = 0.5e-6  # the kit's rppd minimum length

# Bench supplies the bias is designed for (benches.VCC, VBIAS say the same).
VCC = 1.5  # the brief's collector supply
VBIAS = 2.5  # bias feed
VCAS = 2.0  # cascode gate (its reason: kobias/benches.py VCAS)
V_KNEE = 0.5  # cascode stack knee: HBT V_CE,sat plus the cascode's drop

# The unit's quiescent collector current. The N=8 window: OP1dB >= +6 dBm needs,
# class A on the load line (VCC - V_KNEE) / I_out, P = (VCC - V_KNEE) I_out / 2, so
# I_out >= 8 mA at N=8; the brief caps Icq at 12 mA. 1.2 mA per unit (plus T2's
# 0.1 mA) puts N=8 at 10.4 mA, in the middle of that window.
IU_TARGET = 1.2e-3
# T2's emitter current per unit: a quarter of the clamp's current density, so
# V_BE1 - V_BE2 = V_T ln 4 = 36 mV stands against the units' ballast drop
# (1.2 mA * 37.6 ohm = 45 mV); small against the unit's current (8 % of Icq); and
# its r_e = V_T / I_E2 = 270 ohm / N, small against R_FB below.
I_E2_UNIT = 95e-6
# R_FB, the feed resistor from the bias network (node e3, below R3) to the units' base
# line, R_FEED_UNIT / N. At 900 MHz a unit's input is a high-Q capacitance: with its
# conjugate match it shows the base line about 53 kohm in parallel per unit (6.6 kohm
# at N=8, from the N=8 schematic's match with the bias network cut off at RF), while
# T2's follower shows it R3 + r_e2, tens of ohms: with R3 straight on the base line
# the bias network took 17 dB of a 31 dB gain and brought R2's and the clamp's noise
# (NF 35 dB; issue 16). R_FB (with CA and CR quieting the clamp) makes the base line's
# RF termination a resistor: gain 10 log(1 + R_p/R_FB) is spent, and the noise tends to
# a resistor-terminated input's 3 dB as R_FB falls. Its DC drop under drive, N dI_b R_FB,
# is the V_BE shift the active bias exists to avoid. The larger R_FB, the higher the
# input's Q, and the more the layout's wiring capacitance on base and rfin (0.3 pF at
# N=8) detunes the schematic's match: the extracted block on the schematic's board
# (pex_gain_delta_db, 1 dB) lost 1.77 dB at 500 ohm, 0.89 dB at 400 ohm and 0.45 dB at
# 300 ohm (N=8, wcs, C2 45 um). 2.4 kohm per unit (300 ohm at N=8; survey bench, typ /
# wcs / bcs): gain 23.21 / 22.78 / 23.54 dB, NF 3.97 / 4.01 / 4.04 dB, V_BE-shift
# reduction 78.5 / 72.4 / 84.5 %, OP1dB 5.81 / 5.40 / 6.07 dBm. At 500 ohm (C2 25 um):
# 24.66 dB, 4.35 dB, 62.6 %, 6.10 dBm at typ; at 5 kohm 30.8 dB, 3.8 dB, 18 %, 4.8 dBm.
R_FEED_UNIT = 2.4e3
# R_FB's cap at small N. The wiring on base and rfin does not shrink with N (the bias
# cell and the tracks set it: about 0.2 pF at N=1), while the units' input does: at
# N=1, R_FB = 2.4 kohm left the input so high in Q that the extracted block lost 4.17 dB
# on the schematic's board (wcs-bcs). With 600 ohm (N <= 4) and C2 scaled with N: 1.52
# dB with rfin's wiring as drawn then (92 fF), 0.81 dB with it at 40 % (netlist study);
# the N=1 schematic's gain is 18.1-18.7 dB, NF 4.7 dB.
R_FEED_MAX = 600.0
# R3 of Eq. (1) must stay a drawable rppd at N=16 (64 um wide, above its 0.5 um minimum
# length: 4.1 ohm); the sizing checks it.
R3_W_MAX = 64e-6
R2_STEP = 5e3
# Widths an rppd may take, narrowest first (the narrowest that keeps the length at
# least L_MIN_DRAWN is used: shorter bodies are set by their contact heads).
RPPD_WIDTHS = (0.5e-6, 1e-6, 2e-6, 4e-6, 8e-6, 16e-6, 32e-6, 64e-6)
L_MIN_DRAWN = 0.5e-6
# The largest MIM of one device: the kit's cmim PCell allows 8 pF (1.5 fF/um2, 73 um
# square); a capacitor above it is split (CD).
CD_PART_MAX = 5000e-12
# DC current an rppd may carry per metre of width: half the kit's rating (the PCell's
# rppd ipspec, 1.2 mA/um), so no resistor runs near its limit.
RPPD_I_PER_W = 0.6e3


class SizingError(ValueError):
    pass


def check_units(n) -> int:
    """N as the user typed it -> int in 1..16, or a clear error."""
    try:
        v = int(str(n), 10)
    except (TypeError, ValueError):
        raise SizingError(f"units must be a whole number from {N_MIN} to {N_MAX}, got {n!r}") from None
    if not N_MIN <= v <= N_MAX:
        raise SizingError(f"units must be from {N_MIN} to {N_MAX}, got {v}")
    return v


def units_arg(text: str) -> int:
    """argparse `type=` for --units: N as typed, by the one rule of kobias.units_input
    (whole numbers 1..16 written plainly), as an argparse error (exit 2)."""
    import argparse

    from .units_input import units_from_text  # here: units_input imports this module

    try:
        return units_from_text(text)
    except SizingError as e:
        raise argparse.ArgumentTypeError(str(e)) from None


def rppd_ohm(w: float, l: float) -> float:
    """Typical rppd value (the kit's symbol formula, b=0)."""
    return RPPD_RSH * l / (w + 6e-9) + 2 * RPPD_REND / w


def rppd_length(r: float, w: float, grid: float = 5e-9) -> float:
    """Length giving r at width w (typical), on the 5 nm grid."""
    l = (r - 2 * RPPD_REND / w) * (w + 6e-9) / RPPD_RSH
    if l < RPPD_L_MIN:
        raise SizingError(f"rppd {r:.1f} ohm at w={w*1e6:.2f} um needs l<0.5 um")
    return round(l / grid) * grid


def rppd_for(r: float, w_min: float = 0.5e-6, i_dc: float = 0.0) -> tuple[float, float]:
    """(w, l) of an rppd of r ohm carrying i_dc: the narrowest width (from RPPD_WIDTHS,
    at least w_min and i_dc / RPPD_I_PER_W) whose length is at least L_MIN_DRAWN."""
    for w in RPPD_WIDTHS:
        if w < w_min or w * RPPD_I_PER_W < i_dc:
            continue
        l = (r - 2 * RPPD_REND / w) * (w + 6e-9) / RPPD_RSH
        if l >= L_MIN_DRAWN:
            return w, rppd_length(r, w)
    raise SizingError(f"rppd of {r:.2f} ohm is below what a {RPPD_WIDTHS[-1]*1e6:.0f} um wide rppd can draw")


def split_emitters(nx: int, per_device: int = 8) -> tuple[int, ...]:
    """nx emitters as the fewest npn13G2 devices of at most per_device emitters each
    (the card allows Nx up to 10; 8 splits N=16 evenly), as equal as they come."""
    k = math.ceil(nx / per_device)
    return tuple(nx // k + (1 if i < nx % k else 0) for i in range(k))


@dataclass(frozen=True)
class Sizes:
    n: int
    # unit cell: HBT, emitter ballast, cascode
    unit_nx: int = 2
    rbal_w: float = 6e-6  # ~38 ohm: 45 mV at 1.2 mA, gain margin at N=1 (4 um gave 15.0 dB at wcs)
    rbal_l: float = 0.6e-6
    cas_w: float = 60e-6
    cas_l: float = 0.45e-6
    cas_ng: int = 12
    # bias cell: the clamp does not scale with N (see the module docstring)
    t1_nx: int = 1
    t3_nx: int = 1
    rf_w: float = 1e-6  # RC filter in the bias feed: it carries the clamp's current only,
    rf_l: float = 4e-6  # which does not scale with N, so neither does the filter
    cf_w: float = 20e-6
    cf_l: float = 20e-6
    # C1 from the base line to e2, across R3 and R_FB: couples RF into T2 (the
    # linearization-bias paper, Sec. 2). e2 is RF-low (T2's emitter, about 30 ohm at
    # N=8), so C1 passes a few per cent of the base line's RF to T2's base-emitter
    # junction, and loads the base line above the band, which K wants. 10 x 10 um (N=8, typ, survey bench; 3 x 3 um / 16 x
    # 16 um): V_BE-shift reduction 63.8 % (62.6 / 70.0), Kmin 8.2 (6.4 / 14.0), gain 24.46
    # dB (24.66 / 23.84), NF 4.38 dB (4.35 / 4.57), OP1dB 6.00 dBm (6.10 / 5.77)
    c1_w: float = 10e-6
    c1_l: float = 10e-6
    # CA: va's RF bypass (1/(w C) = 74 ohm at 900 MHz against R2's 93 kohm and the
    # clamp's r_e): the clamp's and R2's noise no longer reach the base line through T2
    # (65 % and 33 % of the output noise without it); 30 x 30 um gave NF 4.1 dB, 50 x 50
    # um 3.8 dB (N=8 schematic, typ)
    ca_w: float = 40e-6
    ca_l: float = 40e-6
    # CR: vref's RF bypass (T1's base). vref is a high-impedance node (T1's base, R2 to
    # va): R2's noise voltage drives it and T1 amplifies it into va, past CA; with R_FB =
    # 500 ohm (N=8, typ) R2 and QT1 were 41 % and 21 % of the output noise and NF 8.9 dB,
    # with CR 20 x 20 um NF 4.35 dB (40 x 40 um: the same)
    cr_w: float = 20e-6
    # R4 || C2, the stability R-C in series with the base line, scales with the units'
    # input as the rest of the input network does: R4 = r4_unit / N, C2 of c2_area_unit
    # * N (845 ohm and 45 x 45 um at N=8). C2's reactance is in series with the input, so
    # it raises the input's Q at rfin (and R4's noise gets through it): the extracted
    # block lost 1.26 dB on the schematic's board with 25 x 25 um, 0.89 dB with 45 x 45
    # um, 0.84 dB with 55 x 55 um (N=8, wcs, R_FB 400 ohm). Its bottom plate is on the
    # base line: a fixed 45 x 45 um plate at N=1 put its substrate C on a single unit's
    # base.
    r4_unit: float = 6.76e3
    c2_area_unit: float = 45e-6 * 45e-6 / 8
    r_feed_unit: float = R_FEED_UNIT  # R_FB = r_feed_unit / N (R_FEED_UNIT's reason above)
    r_feed_max: float = R_FEED_MAX
    # stab_cell (its docstring): ROS = ros_unit / N on the output. Its history: 400 ohm at
    # N=8 against the 104 ohm load line, about 1 dB of gain and OP1dB. With R_FB = 500 ohm (N=8,
    # typ): 300 ohm gave OP1dB 5.6 dBm and Kmin 8.2; 400 ohm 6.1 dBm and 6.5; 500 ohm 6.4
    # dBm and 5.4 (mu' 1.19). With R_FB = 300 ohm at wcs: 400 ohm 5.40 dBm, extracted mu
    # 1.061; 500 ohm 5.63 dBm, extracted mu 1.037
    # 3.2 kohm per unit before decap_cell (issue 24): with the gates' CD (9.8 ohm at 900 MHz
    # instead of the ideal vcas pin) the survey bench's OP1dB fell from 6.512 to 6.469 dBm
    # (N=8, typ); ROS 5 % higher (3.36 kohm per unit, 420 ohm at N=8) gives 6.526 dBm, gain
    # 23.30 dB and Kmin 7.27 (the survey bench, `python -m kobias.survey --units 8`).
    # Issue 25: ROS doubled (6.72 kohm per unit, 840 ohm at N=8) and the high-pass damper RHP +
    # CHP beside it (below) take its place above the band. ROS's 2.4 mS at 900 MHz took 20 %
    # of the output current from the load at every frequency, where K and mu want the loss
    # mostly at 5 GHz (mu's minimum was at 5 GHz, where the output's capacitance shorts ROS).
    # N=8 reduced extraction of 4a560bd with the devices added (no parasitics of their own),
    # VCAS 2.0 V, wcs, 64 points per cycle (docs/op1db_study.md): ROS x1.5 / x2 / x3 with RHP
    # 70 ohm + CHP 14 x 14 um: OP1dB 6.41 / 6.56 / 6.73 dBm, mu 1.121 / 1.111 / 1.073, Kmin
    # 7.50 / 6.37 / 5.09, against 6.23 dBm, mu 1.082, Kmin 4.04 with ROS alone (420 ohm). x2
    # keeps mu where it was with ROS alone.
    ros_unit: float = 6.72e3
    # The high-pass damper from rfout to vcc, RHP = rhp_unit / N in series with CHP of
    # chp_area_unit * N (70 ohm and 14 x 14 um, 0.29 pF, at N=8): 0.69 mS at 900 MHz (CHP's
    # 600 ohm in series), 5.8 mS at 5 GHz. To vcc, not vss, like ROS: its RF current returns
    # through the supply pin, not the ground lead, and holds the package sweep's ground lead
    # on the schematic (N=8, wcs: worst K 1.08 with ROS alone, 2.69 as built; `make N=8`
    # of bdd14c7). RHP 50 / 70 / 100 ohm with
    # CHP 12 / 14 / 20 um (ROS x2, extracted, wcs): OP1dB 6.64 / 6.56 / 6.10 dBm, mu 1.095 /
    # 1.111 / 1.117.
    rhp_unit: float = 560.0
    chp_area_unit: float = 14e-6 * 14e-6 / 8
    # RHS = rhs_unit / N with CHS of chs_area_unit * N (8 x 8 um at N=8, 0.1 pF: 1.8 kohm
    # at 900 MHz, 330 ohm at 5 GHz) on the input: above the band the input's |S11| was
    # 0.95-0.97 without it (mu' 1.05 at 5 GHz), and RHS damps it with no NF cost (3.82 dB
    # with, 3.80 dB without, N=8 typ)
    rhs_unit: float = 1.6e3
    chs_area_unit: float = 8e-12
    # decap_cell (its docstring): the cascode gates' on-chip RF ground, CD from the gates'
    # net vg to vss and RG from the vcas pin to vg (docs/package_study.md: the N=8 netlists
    # of f12e55f with the devices added, the package bench with 0.5-3 nH on each pin; OP1dB
    # by the survey's .tran point, 1 dB steps, schematic, typ, 6.56 dBm without them).
    # RG: 0.40 / 1.2 / 4.3 kohm (l = 0.5 / 2 / 8 um at 0.5 um) with CD 20 x 20 um gave the
    # pins' sweep's worst K 2.03 / 2.15 / 2.20 (reduced extracted, wcs): above about 1 kohm
    # (ten times the 94 ohm of 3 nH at 5 GHz) the lead no longer reaches the gates. It
    # carries no DC (the gates draw none), but RG CD is the time the gates take to come up
    # with the supply: 2.6 ns per unit at 1.2 kohm (42 ns at N=16); 4.3 kohm (77 ns at N=8)
    # left the .tran from zero of the Icq check unsettled after 200 ns (N=8 reduced
    # extracted, 10.366 then 10.381 mA). 1.2 kohm.
    # CD, cd_area_unit per unit (the drain swing's current through the cascodes' C_gd into
    # the gates goes as N): the gates must be an RF ground at 900 MHz, or the drain swing
    # moves them under drive and the units saturate early. OP1dB with RG 4.3 kohm and CD of
    # 20 / 40 / 60 / 80 / 110 um square at N=8 (0.6 to 18 pF): 4.95 (the survey bench, 2 dB
    # steps) / 6.19 / 6.39 / 6.47 / 6.51 dBm, small-signal gain 23.2 dB throughout. 1500 um2
    # per unit (18 pF at N=8, 9.8 ohm at 900 MHz) keeps OP1dB where it was. A larger CD ties
    # the gates harder to vss, which a ground lead lifts: worst K over the sweep with 0.3 nH
    # on the ground, reduced extracted, wcs: N=8 0.14 (20 um) and -0.09 (110 um); N=1 1.63
    # (7.07 um) and 0.71 (38.9 um). The package rows' ground margin is traded for OP1dB,
    # a binding row (docs/package_study.md). CD is split into equal squares of at most
    # CD_PART_MAX each (the kit's cmim PCell stops at 8 pF), set apart in the layout
    # (abutted MIMs are not recognised, IHP-Open-PDK #347).
    rg_w: float = 0.5e-6
    rg_l: float = 2e-6
    cd_area_unit: float = 1500e-12

    # ------------------------------------------------------------ derived sizes
    @property
    def t2_nx(self) -> int:
        """T2's emitters: one per unit, so its current density is the same at every N."""
        return self.n

    @property
    def t2_parts(self) -> tuple[int, ...]:
        return split_emitters(self.t2_nx)

    @property
    def rbal_ohm(self) -> float:
        return rppd_ohm(self.rbal_w, self.rbal_l)

    @cached_property
    def hfe_t2(self) -> float:
        """h_FE of Eq. (1): the card's, at T2's current density."""
        return an.NPN.hfe(I_E2_UNIT, 1)

    @property
    def r_feed_ohm(self) -> float:
        """R_FB, the feed resistor from the bias network to the units' base line: one
        R_FEED_UNIT per unit in parallel, so it shunts every unit's input alike, but never
        above R_FEED_MAX (small N, R_FEED_MAX's reason)."""
        return min(self.r_feed_unit / self.n, self.r_feed_max)

    @property
    def r4_ohm(self) -> float:
        return self.r4_unit / self.n

    r4_w = property(lambda s: rppd_for(s.r4_ohm, w_min=1e-6)[0])
    r4_l = property(lambda s: rppd_for(s.r4_ohm, w_min=1e-6)[1])

    @property
    def c2_w(self) -> float:
        """C2, square, c2_area_unit per unit, on the 5 nm grid."""
        return round(math.sqrt(self.c2_area_unit * self.n) / 5e-9) * 5e-9

    c2_l = c2_w

    def _mirror(self, r2: float) -> "an.MirrorPoint":
        return an.mirror_point(IU_TARGET, self.n, self.unit_nx, self.rbal_ohm, self.t1_nx, self.t3_nx,
                               self.t2_nx, I_E2_UNIT * self.n, r2,
                               an.r3_eq1(r2, self.hfe_t2, self.area_ratio), r_feed=self.r_feed_ohm)

    @property
    def r2_ohm(self) -> float:
        """The smallest R2 (on a 5 kOhm step) that keeps R3 of Eq. (1) drawable at N=16.
        Its lift I_b1 R2 (about 25 mV) and the units' base-current drop on R_FB (N I_b4 R_FB,
        6 mV, the same at every N) both go as 1/h_FE; the loop (mirror_point) holds both."""
        r3_min = rppd_ohm(R3_W_MAX, L_MIN_DRAWN) * 1.01
        r2 = (self.hfe_t2 + 1.0) * N_MAX * r3_min
        return math.ceil(r2 / R2_STEP) * R2_STEP

    @property
    def area_ratio(self) -> float:
        """A_E(T2) / A_E(T1) of Eq. (1)."""
        return self.t2_nx / self.t1_nx

    @property
    def r3_ohm(self) -> float:
        """Eq. (1): R3 = R2 / ((h_FE + 1) A_E(T2)/A_E(T1)), i.e. 1/N."""
        return an.r3_eq1(self.r2_ohm, self.hfe_t2, self.area_ratio)

    @cached_property
    def bias_point(self) -> "an.MirrorPoint":
        """The clamp current that puts the units at IU_TARGET (hand analysis)."""
        return self._mirror(self.r2_ohm)

    @property
    def rf_ohm(self) -> float:
        return rppd_ohm(self.rf_w, self.rf_l)

    @property
    def r1_ohm(self) -> float:
        """Eq. (8) solved for R1 at the clamp current of bias_point: the feed from VBIAS
        through RF and R1 must carry I_R1 = I_C1 + I_b1 + I_b2 at T1's collector voltage."""
        p = self.bias_point
        return (VBIAS - p.v_a) / p.i_r1 - self.rf_ohm

    @property
    def rb_ohm(self) -> float:
        """The bleed from the feed node e3 (between R3 and R_FB): T2's emitter current
        less the array's base current, at e3's voltage (the base line plus the base
        current's drop on R_FB). It sits after R3, so R3 carries all of T2's current, as
        Eq. (1) assumes (T2's emitter current through R3)."""
        p = self.bias_point
        v_e3 = p.v_base + self.n * p.i_b4 * self.r_feed_ohm
        return v_e3 / (I_E2_UNIT * self.n - self.n * p.i_b4)

    # (w, l) of each resistor, wide enough for its DC current
    r1 = property(lambda s: rppd_for(s.r1_ohm, i_dc=s.bias_point.i_r1))
    r2 = property(lambda s: rppd_for(s.r2_ohm))
    r3 = property(lambda s: rppd_for(s.r3_ohm, 2e-6, I_E2_UNIT * s.n))
    rb = property(lambda s: rppd_for(s.rb_ohm, i_dc=I_E2_UNIT * s.n))
    rfb = property(lambda s: rppd_for(s.r_feed_ohm))
    # ROS carries the output's RF current: the swing (VCC - V_KNEE) over ROS, at its peak
    ros = property(lambda s: rppd_for(s.ros_unit / s.n, i_dc=(VCC - V_KNEE) * s.n / s.ros_unit))
    rhs = property(lambda s: rppd_for(s.rhs_unit / s.n))
    # RHP carries the output's RF current through CHP: the swing (VCC - V_KNEE) over |RHP + CHP| at f0
    rhp = property(lambda s: rppd_for(s.rhp_unit / s.n, i_dc=(VCC - V_KNEE) * s.y_hp_f0))

    @property
    def chp_side(self) -> float:
        """CHP, square, chp_area_unit per unit, on the 5 nm grid."""
        return round(math.sqrt(self.chp_area_unit * self.n) / 5e-9) * 5e-9

    @property
    def y_hp_f0(self) -> float:
        """|1 / (RHP + 1/(j w CHP))| at 900 MHz (CHP 1.5 fF/um2)."""
        w = 2 * math.pi * 900e6
        c = 1.5e-3 * self.chp_side ** 2
        return abs(1.0 / (self.rhp_unit / self.n + 1.0 / (1j * w * c)))

    @property
    def rg_ohm(self) -> float:
        return rppd_ohm(self.rg_w, self.rg_l)

    @property
    def cd_parts(self) -> int:
        """CD's squares: the fewest of at most CD_PART_MAX each."""
        return math.ceil(self.cd_area_unit * self.n / CD_PART_MAX - 1e-9)

    @property
    def cd_side(self) -> float:
        """The side of each of CD's cd_parts equal squares (cd_area_unit per unit in all),
        on the 5 nm grid."""
        return round(math.sqrt(self.cd_area_unit * self.n / self.cd_parts) / 5e-9) * 5e-9

    @property
    def chs_side(self) -> float:
        """CHS, square, chs_area_unit per unit, on the 5 nm grid."""
        return round(math.sqrt(self.chs_area_unit * self.n) / 5e-9) * 5e-9

    # ------------------------------------------- the resistor-biased reference
    @property
    def ref_divider_current(self) -> float:
        """resbias_ref spends what the active bias spends: its divider carries the
        clamp's feed plus T2's emitter current, so both networks cost the same DC
        power and the V_BE-shift comparison is between networks of equal cost."""
        return self.bias_point.i_r1 + I_E2_UNIT * self.n

    @property
    def rs_ohm(self) -> float:
        """The reference's series resistor sits where R3 and R_FB are (Fig. 3 of the
        linearization-bias paper): the same feed resistance, so the same RF isolation of
        the base line."""
        return self.r3_ohm + self.r_feed_ohm

    @property
    def rd_ohm(self) -> float:
        """Bottom of the divider: the base-line voltage of the active version (same Icq)
        plus the array's base current on RS, over the divider current."""
        p = self.bias_point
        return (p.v_base + self.n * p.i_b4 * self.rs_ohm) / self.ref_divider_current

    @property
    def rt_ohm(self) -> float:
        p = self.bias_point
        v_d = p.v_base + self.n * p.i_b4 * self.rs_ohm
        return (VBIAS - v_d) / (self.ref_divider_current + self.n * p.i_b4)

    # DC source resistances the two networks show the array's base (Eq. (20)'s R)
    @property
    def ref_source_ohm(self) -> float:
        """resbias_ref: R_S + R_T || R_D."""
        return self.rs_ohm + self.rt_ohm * self.rd_ohm / (self.rt_ohm + self.rd_ohm)

    @property
    def active_source_ohm(self) -> float:
        """The active bias: R3 + T2's r_e + the clamp node's resistance through T2."""
        vt, p = an.thermal_voltage(), self.bias_point
        r_va = an.clamp_node_resistance(p.i_c1, self.r1_ohm, self.r2_ohm, self.hfe_t2, vt)
        return self.r_feed_ohm + an.follower_source_resistance(self.r3_ohm, I_E2_UNIT * self.n, r_va,
                                                               self.hfe_t2, vt)

    rt = property(lambda s: rppd_for(s.rt_ohm, i_dc=s.ref_divider_current))
    rd = property(lambda s: rppd_for(s.rd_ohm, i_dc=s.ref_divider_current))
    rs = property(lambda s: rppd_for(s.rs_ohm, 2e-6, I_E2_UNIT * s.n))


def sizes_for(n) -> Sizes:
    return Sizes(n=check_units(n))
