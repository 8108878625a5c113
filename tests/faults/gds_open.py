# DELIBERATE TEST BUG: removes the Via2 cuts that join the leftmost unit's base riser to its leaf at the leaf's edge in a copy of a built GDS: opens that unit's base feed, fails LVS
"""Damage script: the base feed of one unit cut, in a COPY of a built driver_nN GDS
(any N). The source GDS is only read.

What it finds, from the GDS alone:
  - the leftmost instance of the cell unit_cell in the top cell (the first unit of the
    row), and its leaf's edge facing the tracks: the top of its bounding box;
  - the top cell's Via2 cuts (29/0) within EDGE_BAND_UM below that edge and inside the
    unit's x span: where the unit's export drops from its Metal3 column to the top
    cell's Metal2 riser, as the shielded base feed does (every other export of a unit
    meets its track on Metal3); they must all lie on one Metal2 riser of the top cell;
  - that riser: it must rise above the leaf's edge to a Metal4 track of the top cell
    that carries no pin (the units' base line is no pin of the block).
What it removes: those Via2 cuts, only. The riser, its pad and the unit stay drawn,
so the base line no longer reaches that unit's base.

It raises DamageError, and writes nothing, when the GDS has no single top cell, no
unit_cell instance, no such Via2 cuts, cuts on more than one riser, or a riser that
does not reach a track without a pin.

Command line: python tests/faults/gds_open.py SRC DST
"""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as kdb

if __package__ in (None, ""):  # run as a script: the repository's root on the path
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from tests.faults import DamageError, damage_cli, not_onto_source, read_gds, write_gds  # noqa: E402

M2, VIA2, M4, M4_PIN, M4_TEXT = (10, 0), (29, 0), (50, 0), (50, 2), (50, 25)
UNIT = "unit_cell"
EDGE_BAND_UM = 0.6  # the riser's Metal2 pad under the leaf's edge


def damage(src: str | Path, dst: str | Path) -> Path:
    """Write to dst a copy of the GDS src without the Via2 cuts that join the leftmost
    unit's base riser to the unit at its leaf's edge. src is only read; dst must be
    another file."""
    src, dst = Path(src), Path(dst)
    not_onto_source(src, dst)
    ly, top = read_gds(src)
    um = lambda x: round(x / ly.dbu)  # noqa: E731
    units = [i for i in top.each_inst() if i.cell.name == UNIT]
    if not units:
        raise DamageError(f"no instance of {UNIT} in {top.name}")
    bb = min(units, key=lambda i: i.bbox().left).bbox()
    band = kdb.Box(bb.left, bb.top - um(EDGE_BAND_UM), bb.right, bb.top)
    li_v2 = ly.find_layer(*VIA2)
    cuts = [] if li_v2 is None else [s for s in top.shapes(li_v2).each() if band.contains(s.bbox().p1)
                                     and band.contains(s.bbox().p2)]
    if not cuts:
        raise DamageError(f"no Via2 of {top.name} at the leftmost {UNIT}'s edge {band}")
    m2 = kdb.Region(top.shapes(ly.find_layer(*M2))).merged() if ly.find_layer(*M2) is not None else kdb.Region()
    risers = m2.interacting(kdb.Region([s.bbox() for s in cuts]))
    if risers.count() != 1:
        raise DamageError(f"the Via2 at the leftmost {UNIT}'s edge lie on {risers.count()} Metal2 risers, not one")
    r = risers.bbox()
    if r.top <= bb.top:
        raise DamageError(f"the Metal2 under the Via2 at the leftmost {UNIT}'s edge does not rise to the tracks")
    li_m4 = ly.find_layer(*M4)
    tracks = [] if li_m4 is None else [s.box for s in top.shapes(li_m4).each() if s.is_box() and s.box.top == r.top
                                       and s.box.left <= r.left and r.right <= s.box.right]
    if len(tracks) != 1:
        raise DamageError(f"the riser {r} ends on {len(tracks)} Metal4 tracks of {top.name}, not one")
    li_pin = ly.find_layer(*M4_PIN)
    pins = [] if li_pin is None else [s for s in top.shapes(li_pin).each() if s.bbox().overlaps(tracks[0])]
    if pins:
        raise DamageError(f"the riser at the leftmost {UNIT}'s edge reaches a track with a pin, not the base line")
    for s in cuts:
        top.shapes(li_v2).erase(s)
    return write_gds(ly, dst)


if __name__ == "__main__":
    sys.exit(damage_cli("gds_open", __doc__, damage))
