"""bias_ref: the mirror reference of the active bias, the clamp T1 over T3 (Fig. 2).

Both diode-connected npn13G2 (T1's base on vref, which R2 of bias_cell ties to its
collector va; T3's collector on its base), they set va = 2 V_BE + I_B1 R2, from
which T2 and R3 in bias_cell bias the array: the units' current follows these
two V_BE. So they are a cell of their own, drawn in the middle of the units' row
(kobias/tiler.py), where they see the units' process and temperature gradients
at the units' centroid. What they carry, about 0.4 mA through R1, and what
they connect to (va and vref, DC nodes behind R1 and R2, kilo-ohms) make the
extra wiring to bias_cell harmless: a few ohm of metal against R1.
"""
from ..interface import GROUND
from ..netlist import Cell, Device
from ..sizing import Sizes

PINS = ("va", "vref", GROUND)


def bias_ref(s: Sizes) -> Cell:
    g = GROUND
    return Cell(
        name="bias_ref",
        pins=PINS,
        doc=__doc__,
        devices=[
            Device("QT1", "npn13G2", ("va", "vref", "t1e", g), {"nx": s.t1_nx}),
            Device("QT3", "npn13G2", ("t1e", "t1e", g, g), {"nx": s.t3_nx}),
        ],
    )
