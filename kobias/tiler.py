"""The tiler: N units between two end dummies, and the bias cell, as one block.

Unit order along the row is common-centroid: the units are placed symmetrically
about the row's centre (for N=1 a single unit sits at the centre).
"""
from __future__ import annotations

from .cells import bias_cell, dummy_cell, resbias_ref, unit_cell
from .netlist import Cell, Instance
from .sizing import Sizes, sizes_for

PINS = ("rfin", "rfout", "vcc", "vcas", "vbias", "gnd")


def driver(n, **faults) -> Cell:
    """The N-unit driver. faults (tests only): r2_fault / r3_fault scale R2 / R3."""
    s: Sizes = sizes_for(n, **faults)
    unit, dummy, bias = unit_cell(s), dummy_cell(s), bias_cell(s)
    insts = [Instance("XDL", dummy, ("gnd",))]
    insts += [Instance(f"XU{i}", unit, ("rfout", "vcas", "base", "gnd")) for i in range(s.n)]
    insts += [Instance("XDR", dummy, ("gnd",))]
    insts += [Instance("XB", bias, ("rfin", "base", "vbias", "vcc", "gnd"))]
    return Cell(name=f"driver_n{s.n}", pins=PINS, instances=insts,
                doc=f"{s.n}-unit 900 MHz driver array")


def driver_resbias(n) -> Cell:
    """The resistor-biased reference driver (bench only, never laid out): the same
    units and dummies with resbias_ref in place of the bias cell, and the driver's
    pins (vcc stays open: nothing of the reference hangs on it)."""
    s: Sizes = sizes_for(n)
    unit, dummy, ref = unit_cell(s), dummy_cell(s), resbias_ref(s)
    insts = [Instance("XDL", dummy, ("gnd",))]
    insts += [Instance(f"XU{i}", unit, ("rfout", "vcas", "base", "gnd")) for i in range(s.n)]
    insts += [Instance("XDR", dummy, ("gnd",))]
    insts += [Instance("XR", ref, ("rfin", "base", "vbias", "gnd"))]
    return Cell(name=f"driver_res_n{s.n}", pins=PINS, instances=insts, open_pins=("vcc",),
                doc=f"{s.n}-unit driver with the resistor-biased reference (bench only)")
