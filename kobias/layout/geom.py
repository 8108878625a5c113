"""Via arrays and via stacks drawn on a Canvas (all coordinates in um)."""
from __future__ import annotations

import math

from .kit import METALS, VIAS, VIA_RULES, Canvas, LayoutError

GRID = 0.005
MIN_PAD_AREA = 0.16  # um2, above Mn.d 0.144


def snap(x: float) -> float:
    return round(x / GRID) * GRID


def via_array(cv: Canvas, via: str, x0: float, y0: float, x1: float, y1: float,
              ex: float = 0.05, ey: float = 0.05) -> int:
    """Fill the box, less enclosure ex/ey, with a centred array of `via`. Returns the count.

    Raises if not even one via fits: a connection without a via would be a silent open.
    """
    size, space = VIA_RULES[via]
    pitch = size + space
    w, h = (x1 - x0) - 2 * ex, (y1 - y0) - 2 * ey
    nx = int(math.floor((w - size) / pitch + 1e-9)) + 1 if w >= size - 1e-9 else 0
    ny = int(math.floor((h - size) / pitch + 1e-9)) + 1 if h >= size - 1e-9 else 0
    if nx < 1 or ny < 1:
        raise LayoutError(f"no {via} fits in box ({x0:.3f},{y0:.3f};{x1:.3f},{y1:.3f})")
    sx = snap((x0 + x1) / 2 - ((nx - 1) * pitch + size) / 2)
    sy = snap((y0 + y1) / 2 - ((ny - 1) * pitch + size) / 2)
    for i in range(nx):
        for j in range(ny):
            vx, vy = sx + i * pitch, sy + j * pitch
            cv.box(via, vx, vy, vx + size, vy + size)
    return nx * ny


def stack(cv: Canvas, bottom: str, top: str, x0: float, y0: float, x1: float, y1: float,
          ex: float = 0.05, ey: float = 0.05) -> None:
    """Metal pads on every layer from `bottom` to `top` over the box, vias between.

    The box must hold one via with enclosure (ex, ey) on each level.
    """
    i0, i1 = METALS.index(bottom), METALS.index(top)
    if i1 <= i0:
        raise LayoutError(f"stack {bottom}->{top} goes nowhere")
    # Pads between bottom and top join nothing else, so they must meet the metal
    # minimum area (Mn.d 0.144 um2) alone: grow them along x when small.
    grow = max(0.0, snap((MIN_PAD_AREA / (y1 - y0) - (x1 - x0)) / 2 + GRID))
    for i in range(i0, i1 + 1):
        if i0 < i < i1:
            cv.box(METALS[i], x0 - grow, y0, x1 + grow, y1)
        else:
            cv.box(METALS[i], x0, y0, x1, y1)
    for i in range(i0, i1):
        via = VIAS[i]
        if via == "TopVia1":
            via_array(cv, via, x0, y0, x1, y1, 0.42, 0.42)
        else:
            via_array(cv, via, x0, y0, x1, y1, ex, ey)


def cont_row(cv: Canvas, x0: float, y0: float, x1: float, y1: float, enc: float = 0.07) -> int:
    """Contacts inside an Activ/GatPoly box with the kit's 0.07 um enclosure (Cnt.c/Cnt.d)."""
    return via_array(cv, "Cont", x0, y0, x1, y1, enc, enc)
