# DELIBERATE TEST BUG: removes the guard ring (its Activ, pSD, contacts and its own Metal1) from a copy of a built GDS, the vss buses over it left in place: fails the layout check's guard ring, LVS still matches
"""Damage script: the block's p+ guard ring taken out, in a COPY of a built driver_nN GDS
(any N). The source GDS is only read.

What it finds, from the GDS alone: the ring, the top cell's own Activ (1/0), which must
merge into one polygon with one hole holding every instance of the top cell. What it
removes, of the top cell's own shapes only: every Activ shape on the ring; every pSD
(14/0) shape lying within PSD_REACH_UM of the ring; every Cont (6/0) and every Metal1
(8/0) shape lying on the ring alone (its contacts and its own Metal1). Metal1 that
also reaches off the ring stays: the vss buses and the strap drawn over the ring's
sides, with their vias. Nothing of the leaves changes.

It raises DamageError, and writes nothing, when the GDS has no single top cell, no
Activ of its own, Activ that is not one ring around every instance, or no pSD or
contact on the ring.

Command line: python tests/faults/gds_noguard.py SRC DST
"""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as kdb

if __package__ in (None, ""):  # run as a script: the repository's root on the path
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from tests.faults import DamageError, damage_cli, not_onto_source, read_gds, write_gds  # noqa: E402

ACTIV, PSD, CONT, M1 = (1, 0), (14, 0), (6, 0), (8, 0)
PSD_REACH_UM = 0.2  # pSD over the ring's Activ reaches past it (the kit's pSD.c1 is 0.03 um)


def _shapes_within(ly: kdb.Layout, top: kdb.Cell, ld: tuple[int, int], area: kdb.Region) -> list[kdb.Shape]:
    """The top cell's own shapes on layer ld lying wholly within area."""
    li = ly.find_layer(*ld)
    if li is None:
        return []
    return [s for s in top.shapes(li).each() if (s.is_box() or s.is_polygon() or s.is_path())
            and (kdb.Region(s.polygon) - area).is_empty()]


def damage(src: str | Path, dst: str | Path) -> Path:
    """Write to dst a copy of the GDS src without its guard ring. src is only read;
    dst must be another file."""
    src, dst = Path(src), Path(dst)
    not_onto_source(src, dst)
    ly, top = read_gds(src)
    um = lambda x: round(x / ly.dbu)  # noqa: E731
    li_a = ly.find_layer(*ACTIV)
    ring = kdb.Region(top.shapes(li_a)).merged() if li_a is not None else kdb.Region()
    if ring.is_empty():
        raise DamageError(f"{top.name} has no Activ of its own: no guard ring")
    polys = list(ring.each())
    if len(polys) != 1 or polys[0].holes() != 1:
        raise DamageError(f"the Activ of {top.name} is {len(polys)} polygon(s), not one ring with one hole")
    hole = kdb.Region(kdb.Polygon(list(polys[0].each_point_hole(0))))
    outside = [i.cell.name for i in top.each_inst() if not (kdb.Region(i.bbox()) - hole).is_empty()]
    if outside or not list(top.each_inst()):
        raise DamageError(f"the Activ ring of {top.name} does not hold every instance: {outside}")
    reach = ring.sized(um(PSD_REACH_UM))
    gone = {ACTIV: _shapes_within(ly, top, ACTIV, ring), PSD: _shapes_within(ly, top, PSD, reach),
            CONT: _shapes_within(ly, top, CONT, ring), M1: _shapes_within(ly, top, M1, ring)}
    for ld in (PSD, CONT):
        if not gone[ld]:
            raise DamageError(f"no {'pSD' if ld == PSD else 'contact'} on the Activ ring of {top.name}")
    for ld, shapes in gone.items():
        li = ly.find_layer(*ld)
        for s in shapes:
            top.shapes(li).erase(s)
    return write_gds(ly, dst)


if __name__ == "__main__":
    sys.exit(damage_cli("gds_noguard", __doc__, damage))
