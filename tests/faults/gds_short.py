# DELIBERATE TEST BUG: bridges the rfout and vcas Metal4 tracks with a Metal4 box beside their pins in a copy of a built GDS: shorts rfout to vcas, fails LVS
"""Damage script: the block's output (rfout) shorted to the cascode gate line (vcas), in
a COPY of a built driver_nN GDS (any N). The source GDS is only read.

What it finds, from the GDS alone: the pins rfout and vcas (the top cell's Metal4 texts
(50/25) and the Metal4 pin boxes (50/2) under them, at their tracks' left ends) and
their tracks (the top cell's Metal4 (50/0) box holding each pin box).
What it draws: a Metal4 box from BRIDGE_X_UM[0] to BRIDGE_X_UM[1] right of the pins'
right edge, from the bottom of rfout's pin to the top of vcas's (rfout's track lies
below vcas's), over both tracks.

It raises DamageError, and writes nothing, when the GDS has no single top cell, lacks
either label with its pin and track, the two pins do not end at one x, rfout's track
is not below vcas's, or the box would not stand on both tracks.

Command line: python tests/faults/gds_short.py SRC DST
"""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as kdb

if __package__ in (None, ""):  # run as a script: the repository's root on the path
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from tests.faults import M4, DamageError, damage_cli, not_onto_source, pin_box, read_gds, track_box, write_gds  # noqa: E402

NETS = ("rfout", "vcas")  # the lower track first
BRIDGE_X_UM = (0.2, 1.0)  # the box's x span, from the pins' right edge


def damage(src: str | Path, dst: str | Path) -> Path:
    """Write to dst a copy of the GDS src with the rfout and vcas tracks bridged beside
    their pins. src is only read; dst must be another file."""
    src, dst = Path(src), Path(dst)
    not_onto_source(src, dst)
    ly, top = read_gds(src)
    um = lambda x: round(x / ly.dbu)  # noqa: E731
    (pa, pb), (ta, tb) = [pin_box(ly, top, n) for n in NETS], [track_box(ly, top, n) for n in NETS]
    if pa.right != pb.right:
        raise DamageError(f"the {NETS[0]} and {NETS[1]} pins end at different x ({pa.right}, {pb.right} dbu)")
    if not ta.top < tb.bottom:
        raise DamageError(f"the {NETS[0]} track is not below the {NETS[1]} track")
    box = kdb.Box(pa.right + um(BRIDGE_X_UM[0]), pa.bottom, pa.right + um(BRIDGE_X_UM[1]), pb.top)
    for t, n in ((ta, NETS[0]), (tb, NETS[1])):
        if not (t.left <= box.left and box.right <= t.right):
            raise DamageError(f"the bridge {box} would not stand on the {n} track {t}")
    top.shapes(ly.find_layer(*M4)).insert(box)
    return write_gds(ly, dst)


if __name__ == "__main__":
    sys.exit(damage_cli("gds_short", __doc__, damage))
