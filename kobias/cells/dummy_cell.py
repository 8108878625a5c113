"""dummy_cell: the end dummy of the array.

The same devices as unit_cell so the outermost active unit sees the same
surroundings (etch, stress, thermal) as the inner ones; every terminal is on
gnd, so it conducts nothing and adds no load to the RF nets.
"""
from ..netlist import Cell, Device
from ..sizing import Sizes

PINS = ("gnd",)


def dummy_cell(s: Sizes) -> Cell:
    g = "gnd"
    return Cell(
        name="dummy_cell",
        pins=PINS,
        doc=__doc__,
        devices=[
            Device("Q1", "npn13G2", (g, g, g, g), {"nx": s.unit_nx}),
            Device("RE", "rppd", (g, g, g), {"w": s.rbal_w, "l": s.rbal_l}),
            Device("M1", "sg13_hv_nmos", (g, g, g, g), {"w": s.cas_w, "l": s.cas_l, "ng": s.cas_ng}),
        ],
    )
