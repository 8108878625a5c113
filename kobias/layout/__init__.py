"""Layout generator: driver_nN GDS from the netlist Cells, with SG13_dev PCells.

API:
  build_gds(top, path)          write the GDS (top cell = top.name) atomically
  check_guard_ring(gds_path)    [] when a closed contacted p+ ring encloses all devices
"""
from __future__ import annotations

import os
import tempfile
from pathlib import Path

from ..netlist import Cell
from .block import assemble
from .guard import check_guard_ring
from .kit import KitMissing, LayoutError

__all__ = ["build_gds", "check_guard_ring", "KitMissing", "LayoutError"]


def build_gds(top: Cell, path: str) -> None:
    """Draw `top` and write it to `path` (via a temp file + rename: never half-written).

    No timestamps are written (GDS would carry the write time per cell and in the
    header), so one cell always gives the same bytes and the same sha256."""
    import klayout.db as kdb

    ly = assemble(top)  # raises before anything is written
    opt = kdb.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    out = Path(path)
    out.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{out.name}.", suffix=".gds", dir=out.parent)
    os.close(fd)
    try:
        ly.write(tmp, opt)
        os.replace(tmp, out)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise
