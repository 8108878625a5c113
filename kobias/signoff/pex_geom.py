"""Layers and metal-net geometry shared by the extraction modules (kobias.signoff.pex_*).

Everything here works on drawn shapes with klayout.db only: no module of the
extraction registers the SG13_dev PCell library (see pex_flat).
"""
from __future__ import annotations


class PexError(RuntimeError):
    pass


# GDS (layer, datatype) of the routing layers, by the Magic type names used in
# .ext node lines (a node is named after one of its tiles: 'm1_70_n157#').
METAL_LAYERS: dict[str, tuple[int, int]] = {
    "m1": (8, 0), "metal1": (8, 0), "m2": (10, 0), "metal2": (10, 0),
    "m3": (30, 0), "metal3": (30, 0), "m4": (50, 0), "metal4": (50, 0),
    "m5": (67, 0), "metal5": (67, 0), "m6": (126, 0), "metal6": (126, 0),
    "m7": (134, 0), "metal7": (134, 0),
    "v1": (19, 0), "via1": (19, 0), "v2": (29, 0), "via2": (29, 0), "v3": (49, 0), "via3": (49, 0),
    "v4": (66, 0), "via4": (66, 0), "v5": (125, 0), "via5": (125, 0), "v6": (133, 0), "via6": (133, 0),
}
# metal, via, metal, via ... bottom to top (for following a net up; = rpath.STACK)
STACK = [(8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0),
         (125, 0), (126, 0), (133, 0), (134, 0)]
EMWIND = (33, 0)
TEXT = (63, 0)  # the SG13_dev PCells draw their annotations here: C, B, E marks, 'npn13G2', 'Ae=...'
CONT, POLY, ACTIV = (6, 0), (5, 0), (1, 0)
POLYRES = (128, 0)  # a poly resistor's body (rppd, rsil, rhigh PCells); GatPoly is its heads
EMITTER_CONTACT_TYPES = {"gec", "gemitterc", "gemitc", "gecontact", "nec", "nemitterc", "hvnec"}


def stack_regions(cell, ly) -> list:
    import klayout.db as kdb

    regs = []
    for ld in STACK:
        li = ly.find_layer(*ld)
        regs.append(kdb.Region(cell.begin_shapes_rec(li)).merged() if li is not None else kdb.Region())
    return regs


def metal_net(cell, ly, x_um: float, y_um: float, regs: list | None = None, start: tuple = (0,)):
    """Regions (per STACK layer) of the metal net at (x, y), followed through vias
    within `cell` and its children. The net starts on the first STACK layer among
    `start` (indices) that has a shape at (x, y)."""
    import klayout.db as kdb

    dbu = ly.dbu
    if regs is None:
        regs = stack_regions(cell, ly)
    probe = kdb.Region(kdb.Box(round(x_um / dbu) - 1, round(y_um / dbu) - 1,
                               round(x_um / dbu) + 1, round(y_um / dbu) + 1))
    net = [kdb.Region() for _ in STACK]
    for k in start:
        net[k] = regs[k].interacting(probe)
        if not net[k].is_empty():
            break
    else:
        raise PexError(f"{cell.name}: no {'/'.join(str(STACK[k]) for k in start)} metal at "
                       f"({x_um:.3f}, {y_um:.3f}) um")
    grown = True
    while grown:  # fixed point: each layer takes what touches its neighbours' net shapes
        grown = False
        for k in range(len(STACK)):
            new = kdb.Region()
            for nb in (k - 1, k + 1):
                if 0 <= nb < len(STACK) and not net[nb].is_empty():
                    new += regs[k].interacting(net[nb])
            new = (new + net[k]).merged()
            if new.count() != net[k].count() or (new ^ net[k]).area() > 0:
                net[k] = new
                grown = True
    return net


def inside(region, x_um: float, y_um: float, dbu: float) -> bool:
    import klayout.db as kdb

    p = kdb.Region(kdb.Box(round(x_um / dbu), round(y_um / dbu), round(x_um / dbu) + 1, round(y_um / dbu) + 1))
    return not region.interacting(p).is_empty()


def u(x_um: float) -> str:
    """A length in um as a SPICE value ('0.9u')."""
    return f"{round(x_um, 4):g}u"
