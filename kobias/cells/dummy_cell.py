"""dummy_cell: the end dummy of the array.

The same devices as unit_cell so the outermost active unit sees the same
surroundings (etch, stress, thermal) as the inner ones. It is held off: base and
gate on vss, the ballast to vss. No device has all its terminals on one net,
because LVS (KLayout's purge of shorted devices) drops such devices from the
layout netlist and the dummies would then go unchecked; so the HBT's collector
and the cascode's drain and source share a floating net dcol, as in a unit.
"""
from ..interface import GROUND
from ..netlist import Cell, Device
from ..sizing import Sizes

PINS = (GROUND,)


def dummy_cell(s: Sizes) -> Cell:
    g = GROUND
    return Cell(
        name="dummy_cell",
        pins=PINS,
        doc=__doc__,
        devices=[
            Device("Q1", "npn13G2", ("dcol", g, "demit", g), {"nx": s.unit_nx}),
            Device("RE", "rppd", ("demit", g, g), {"w": s.rbal_w, "l": s.rbal_l}),
            Device("M1", "sg13_hv_nmos", ("dcol", g, "dcol", g), {"w": s.cas_w, "l": s.cas_l, "ng": s.cas_ng}),
        ],
    )
