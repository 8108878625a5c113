# DELIBERATE TEST BUG: takes the MIM (and its Vmim cuts) out of every square of the decap cell's capacitor CD in a copy of a built GDS: the cascode gates' net vg loses its on-chip decoupling capacitor, fails LVS
"""Damage script: the gates' decoupling capacitor CD cut from a COPY of a built driver_nN
GDS (any N). The source GDS is only read.

What it finds, from the GDS alone: the one instance of the cell decap_cell in the top
cell, and in that cell the device instances whose cell draws MIM (36/0): CD's squares
(one cmim each; equal squares share one device cell), their plates Metal5 below and
TopMetal1 above, joined to the MIM by Vmim cuts (129/0). What it changes: those
instances are pointed at a plain copy of their device cell without the MIM and the
Vmim cuts, and the device cell is deleted (nothing else may use it). The plates, their
stubs and the rest of the block stay as drawn, so the decap cell's vg and vss metal
are still there, with no capacitor between them: the deck sees no cap_cmim in
decap_cell, and the units' gates (net vg) keep only the wiring's capacitance to vss.

The copy is a cell of plain shapes, not a PCell variant, so the cut holds whether or
not the SG13_dev library is registered when the copy is read (a PCell variant read with
the library is rebuilt from its parameters, which would put the MIM back).

It raises DamageError, and writes nothing, when the GDS has no single top cell, no
single decap_cell instance, no device with MIM in decap_cell, squares of more than one
device cell, or a device cell that another cell uses too.

Command line: python tests/faults/gds_decap_cut.py SRC DST
"""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as kdb

if __package__ in (None, ""):  # run as a script: the repository's root on the path
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from tests.faults import DamageError, damage_cli, not_onto_source, read_gds, write_gds  # noqa: E402

MIM, VMIM = (36, 0), (129, 0)
DECAP = "decap_cell"


def _draws(ly: kdb.Layout, cell: kdb.Cell, ld: tuple[int, int]) -> bool:
    li = ly.find_layer(*ld)
    return li is not None and not kdb.Region(cell.begin_shapes_rec(li)).is_empty()


def damage(src: str | Path, dst: str | Path) -> Path:
    """Write to dst a copy of the GDS src whose decap cell's capacitor CD has no MIM
    (nor Vmim) in any of its squares. src is only read; dst must be another file."""
    src, dst = Path(src), Path(dst)
    not_onto_source(src, dst)
    ly, top = read_gds(src)
    decaps = [i for i in top.each_inst() if i.cell.name == DECAP]
    if len(decaps) != 1:
        raise DamageError(f"expected one instance of {DECAP} in {top.name}, found {len(decaps)}")
    leaf = decaps[0].cell
    caps = [i for i in leaf.each_inst() if _draws(ly, i.cell, MIM)]
    if not caps:
        raise DamageError(f"no device with MIM in {DECAP} (CD)")
    devs = {i.cell_index for i in caps}
    if len(devs) != 1:
        raise DamageError(f"CD's squares in {DECAP} are {len(devs)} device cells, not one")
    dev = ly.cell(devs.pop())
    if list(dev.each_inst()):
        raise DamageError(f"the capacitor cell {dev.name} of {DECAP} holds instances, not shapes alone")
    if len(list(dev.each_parent_inst())) != len(caps):
        raise DamageError(f"the capacitor cell {dev.name} of {DECAP} is used elsewhere too")
    cut = ly.create_cell(f"{dev.name}_cut")
    cut.copy_shapes(dev)
    for ld in (MIM, VMIM):
        li = ly.find_layer(*ld)
        if li is not None:
            cut.shapes(li).clear()
    for inst in caps:
        inst.cell_index = cut.cell_index()
    ly.delete_cell(dev.cell_index())
    if len(ly.top_cells()) != 1 or _draws(ly, leaf, MIM):
        raise DamageError(f"the cut left {len(ly.top_cells())} top cells or MIM in {DECAP}")
    return write_gds(ly, dst)


if __name__ == "__main__":
    sys.exit(damage_cli("gds_decap_cut", __doc__, damage))
