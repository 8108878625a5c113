"""resbias_ref: the resistor-biased reference of the reference paper (Fig. 3).

The traditional bias of two series resistors from vbias, RT over RD, feeding the
same base line through RS (where R3 is in the active bias) and the same stability
network, so the V_BE-shift comparison differs in the bias network alone. Sized in
kobias/sizing.py for the active version's base-line voltage (the same Icq) with a
divider that carries what the active bias spends (clamp feed plus T2's current).
"""
from ..interface import GROUND
from ..netlist import Cell, Device
from ..sizing import Sizes

PINS = ("rfin", "base", "vbias", GROUND)


def resbias_ref(s: Sizes) -> Cell:
    g = GROUND
    (rtw, rtl), (rdw, rdl), (rsw, rsl) = s.rt, s.rd, s.rs
    return Cell(
        name="resbias_ref",
        pins=PINS,
        doc=__doc__,
        devices=[
            Device("RT", "rppd", ("vbias", "vd", g), {"w": rtw, "l": rtl}),
            Device("RD", "rppd", ("vd", g, g), {"w": rdw, "l": rdl}),
            Device("RS", "rppd", ("vd", "base", g), {"w": rsw, "l": rsl}),
            Device("R4", "rppd", ("rfin", "base", g), {"w": s.r4_w, "l": s.r4_l}),
            Device("C2", "cap_cmim", ("rfin", "base"), {"w": s.c2_w, "l": s.c2_l}),
        ],
    )
