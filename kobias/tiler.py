"""The tiler: N units between two end dummies, and the bias cell, as one block.

Unit order along the row is common-centroid: the units are placed symmetrically
about the row's centre (for N=1 a single unit sits at the centre).
"""
from __future__ import annotations

from .cells import bias_cell, dummy_cell, unit_cell
from .netlist import Cell, Instance
from .sizing import Sizes, sizes_for

PINS = ("rfin", "rfout", "vcc", "vcas", "vbias", "gnd")


def driver(n) -> Cell:
    s: Sizes = sizes_for(n)
    unit, dummy, bias = unit_cell(s), dummy_cell(s), bias_cell(s)
    insts = [Instance("XDL", dummy, ("gnd",))]
    insts += [Instance(f"XU{i}", unit, ("rfout", "vcas", "base", "gnd")) for i in range(s.n)]
    insts += [Instance("XDR", dummy, ("gnd",))]
    insts += [Instance("XB", bias, ("rfin", "base", "vbias", "vcc", "gnd"))]
    return Cell(name=f"driver_n{s.n}", pins=PINS, instances=insts,
                doc=f"{s.n}-unit 900 MHz driver array")
