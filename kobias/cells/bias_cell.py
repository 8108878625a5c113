"""bias_cell: the linearising active bias of the reference (Fig. 2, Sec. 2).

T1 over T3, both diode-connected npn13G2, clamp Vref = 2 Vbe at T1's base.
R1 feeds the clamp from vbias through the RC filter RF-CF, which keeps bias
noise out of the RF band. R2 (T1 collector to base) and R3 (T2 emitter to the
array's base) set by Eq. (1). T2, an emitter follower from vcc, drives the base
line; RB bleeds T2's emitter so T2 runs near T1's current density (without it
Icq scales with sqrt(beta)). C1 across R3 couples RF into T2 so its base-emitter
rectification lifts V_e2 under drive (Eq. 21). R4 || C2 in series with the
RF input is the stability network at the base: R4 loads the input below the
band, C2 passes the band.
"""
from ..netlist import Cell, Device
from ..sizing import Sizes

PINS = ("rfin", "base", "vbias", "vcc", "gnd")


def bias_cell(s: Sizes) -> Cell:
    g = "gnd"
    return Cell(
        name="bias_cell",
        pins=PINS,
        doc=__doc__,
        devices=[
            Device("RF", "rppd", ("vbias", "vf", g), {"w": s.rf_w, "l": s.rf_l}),
            Device("CF", "cap_cmim", ("vf", g), {"w": s.cf_w, "l": s.cf_l}),
            Device("R1", "rppd", ("vf", "va", g), {"w": s.r1_w, "l": s.r1_l}),
            Device("QT1", "npn13G2", ("va", "vref", "t1e", g), {"nx": s.t1_nx}),
            Device("R2", "rppd", ("va", "vref", g), {"w": s.r2_w, "l": s.r2_l}),
            Device("QT3", "npn13G2", ("t1e", "t1e", g, g), {"nx": s.t3_nx}),
            Device("QT2", "npn13G2", ("vcc", "va", "e2", g), {"nx": s.t2_nx}),
            Device("R3", "rppd", ("e2", "base", g), {"w": s.r3_w, "l": s.r3_l}),
            Device("C1", "cap_cmim", ("base", "e2"), {"w": s.c1_w, "l": s.c1_l}),
            Device("RB", "rppd", ("e2", g, g), {"w": s.rb_w, "l": s.rb_l}),
            Device("R4", "rppd", ("rfin", "base", g), {"w": s.r4_w, "l": s.r4_l}),
            Device("C2", "cap_cmim", ("rfin", "base"), {"w": s.c2_w, "l": s.c2_l}),
        ],
    )
