"""resbias_ref: the resistor-biased reference of the reference paper (Fig. 3).

The traditional bias of two series resistors from vbias, feeding the same base
line through the same stability network, so the V_BE-shift comparison differs
in the bias network alone. Sized later for the same Icq as the active bias.
"""
from ..netlist import Cell, Device
from ..sizing import Sizes

PINS = ("rfin", "base", "vbias", "gnd")


def resbias_ref(s: Sizes) -> Cell:
    g = "gnd"
    return Cell(
        name="resbias_ref",
        pins=PINS,
        doc=__doc__,
        devices=[
            Device("RT", "rppd", ("vbias", "vd", g), {"w": s.r1_w, "l": s.r1_l}),
            Device("RD", "rppd", ("vd", g, g), {"w": s.r1_w, "l": s.r1_l}),
            Device("RS", "rppd", ("vd", "base", g), {"w": s.r3_w, "l": s.r3_l}),
            Device("R4", "rppd", ("rfin", "base", g), {"w": s.r4_w, "l": s.r4_l}),
            Device("C2", "cap_cmim", ("rfin", "base"), {"w": s.c2_w, "l": s.c2_l}),
        ],
    )
