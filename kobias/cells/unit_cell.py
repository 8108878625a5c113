"""unit_cell: one power unit of the driver array.

npn13G2 in common emitter with an rppd emitter ballast (current sharing and
thermal stability between units), cascoded by sg13_hv_nmos so the HBT's Vce stays
near Vcas - Vgs, far below its 1.56 V open-base breakdown, while the drain swings
on the 1.5 V collector supply. The substrate is vss.
"""
from ..interface import GROUND
from ..netlist import Cell, Device
from ..sizing import Sizes

PINS = ("out", "vcas", "base", GROUND)


def unit_cell(s: Sizes) -> Cell:
    return Cell(
        name="unit_cell",
        pins=PINS,
        doc=__doc__,
        devices=[
            Device("Q1", "npn13G2", ("col", "base", "emit", GROUND), {"nx": s.unit_nx}),
            Device("RE", "rppd", ("emit", GROUND, GROUND), {"w": s.rbal_w, "l": s.rbal_l}),
            Device("M1", "sg13_hv_nmos", ("out", "vcas", "col", GROUND),
                   {"w": s.cas_w, "l": s.cas_l, "ng": s.cas_ng}),
        ],
    )
