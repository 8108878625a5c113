# DELIBERATE TEST BUG: widens the vcas Metal4 track to 0.235 um from the next track above it (one grid step under M4.e) in a copy of a built GDS: fails DRC on M4.e alone
"""Damage script: a Metal4 spacing one grid step (5 nm) under the kit's M4.e, in a COPY
of a built driver_nN GDS (any N). The source GDS is only read.

What it finds, from the GDS alone:
  - the vcas pin: the top cell's Metal4 text 'vcas' (50/25) and the Metal4 pin box
    (50/2) under it;
  - the vcas track: the top cell's one Metal4 (50/0) box holding that pin box;
  - the next track above it: of the top cell's Metal4 boxes wholly above the vcas
    track and beside it in x, the lowest.
What it draws: a Metal4 box over the two tracks' common run, from the vcas track's
top edge up to GAP_UM below the next track's bottom edge, so the two lines stand
GAP_UM apart. Both lines must be wider than WIDE_UM and run side by side for more
than RUN_UM: then the kit's M4.e (0.24 um) is the rule broken there, not M4.b (0.21 um);
M4.f (0.60 um) needs a line wider than 10 um. The widened box must come near no other
Metal4.

It raises DamageError, and writes nothing, when the GDS has no single top cell, no
vcas label with its pin and track, no track above it, a common run of RUN_UM or less,
lines too narrow for M4.e, no room for the gap, or other Metal4 near the widened box.

Command line: python tests/faults/gds_spacing.py SRC DST
"""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as kdb

if __package__ in (None, ""):  # run as a script: the repository's root on the path
    sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from tests.faults import M4, DamageError, damage_cli, not_onto_source, own_boxes, read_gds, track_box, write_gds  # noqa: E402

NET = "vcas"
GAP_UM = 0.235    # the kit's M4.e is 0.24 um; the grid 0.005 um
M4E_UM = 0.24
WIDE_UM = 0.39    # M4.e applies between lines wider than this ...
RUN_UM = 1.0      # ... running side by side for more than this


def damage(src: str | Path, dst: str | Path) -> Path:
    """Write to dst a copy of the GDS src with the vcas track widened to GAP_UM from the
    next track above it. src is only read; dst must be another file."""
    src, dst = Path(src), Path(dst)
    not_onto_source(src, dst)
    ly, top = read_gds(src)
    um = lambda x: round(x / ly.dbu)  # noqa: E731
    t = track_box(ly, top, NET)
    above = [b for b in own_boxes(ly, top, M4) if b.bottom >= t.top and b.left < t.right and b.right > t.left]
    if not above:
        raise DamageError(f"no Metal4 track above the {NET} track {t}")
    nxt = min(above, key=lambda b: (b.bottom, b.left))
    x0, x1 = max(t.left, nxt.left), min(t.right, nxt.right)
    y1 = nxt.bottom - um(GAP_UM)
    if x1 - x0 <= um(RUN_UM):
        raise DamageError(f"the {NET} track and the one above run side by side for {(x1 - x0) * ly.dbu:.3f} um "
                          f"only (M4.e wants more than {RUN_UM} um)")
    if min(t.height(), nxt.height()) <= um(WIDE_UM):
        raise DamageError(f"a line {min(t.height(), nxt.height()) * ly.dbu:.3f} um wide: M4.e wants both "
                          f"wider than {WIDE_UM} um")
    if y1 <= t.top:
        raise DamageError(f"the {NET} track is already {(nxt.bottom - t.top) * ly.dbu:.3f} um from the next one")
    grow = kdb.Box(x0, t.top, x1, y1)
    # every Metal4 of the block near the widened box: the two lines themselves only
    flat = kdb.Region(top.begin_shapes_rec(ly.find_layer(*M4))).merged()
    near = flat.interacting(kdb.Region(grow.enlarged(um(M4E_UM), um(M4E_UM))))
    mine = flat.interacting(kdb.Region(t)) + flat.interacting(kdb.Region(nxt))
    if not (near - mine).is_empty():
        raise DamageError(f"other Metal4 within {M4E_UM} um of the widened {NET} track at {(near - mine).bbox()}")
    top.shapes(ly.find_layer(*M4)).insert(grow)
    return write_gds(ly, dst)


if __name__ == "__main__":
    sys.exit(damage_cli("gds_spacing", __doc__, damage))
