"""The tiler: N units, two end dummies, the mirror reference, the bias cell, the stability
network and the gates' decoupling, as one block.

The floorplan (floorplan(), which the layout draws) is the one a designer draws for
a mirror-biased array:

  row above the tracks:   decap_cell (RG, CD) | bias_cell (T2, R1..R4, RB, RFB, the MIMs) |
                          stab_cell, all three turned to face the tracks
  tracks:                 one Metal4 track per net, shared by both rows
  units' row:             dummy | units (mirrored) | bias_ref | units | dummy

- The units' row is common-centroid about the mirror reference: the clamp T1/T3
  (bias_ref), whose two V_BE set every unit's current, sits in the middle, with
  floor(N/2) units on its left and ceil(N/2) on its right, the left ones mirrored,
  so each unit's HBT stands at the same distance from the reference as its partner
  on the other side. A linear gradient of process or temperature across the row then
  moves the reference as much as the units' mean (their centroids coincide; for odd
  N the extra unit puts them less than half a pitch apart).
- The reference's HBTs sit at the height of the units' HBTs, so the centroids also
  coincide across the row.
- An end dummy at each end, at the units' pitch (HBT to HBT), so the outer units see
  the same neighbours as the inner ones.
- One row of units for every N: a second row of units would put half of them a row's
  height (about 40 um, a unit pitch) above the reference, or split the clamp across
  the rows; and it would not make the block much smaller, whose height is set by the
  track bank (up to 65 um at N=16) and the row above (the bias cell, 64 to 87 um, and
  the decap cell's CD squares, up to 70 um), and whose width is the row above's at
  every N since the decap cell (CD is 1500 um2 of MIM per unit, kobias/sizing.py):
  377 um at N=1, 640 um at N=8, 1020 um at N=16. The block is 2 rows of cells high at
  every N; its aspect ratio and area per N are in the sweep table (make sweep,
  docs/sweep.md) and in each build's report (the layout check's row).
- bias_cell faces the tracks from above with its exports next to the reference,
  so the base line is fed at the middle of the units: each unit's base is as far from
  the feed as its mirror partner's (balanced base feed).
- stab_cell (ROS on the output, RHS-CHS on the input) faces the tracks from above at the
  row's right end, past every unit's base export: its rfout export drops to the rfout
  track (the lowest) beyond the right end of the base, rfin, va, vref and vbias tracks,
  so it crosses only vss (and nothing of the input reaches the output's metal). rfin's
  track runs from the bias cell's rfin export (the pin, C2, R4) to it and no further;
  where the bias cell is wider than the units' row (small N) its big DC MIMs go to its
  left end, so the stab_cell comes nearer (kobias.layout.block.choose_bias).
- decap_cell (CD from the units' gates' net vg to vss, RG from the vcas pin to vg)
  faces the tracks from above at the row's left end, left of the bias cell: where the
  pins are (the tracks' left end), so where the vcas pin gave the gates their RF
  ground before the decap cell. The units' gates' track vg runs over the units' row,
  where vcas ran, and on to the decap cell's vg export, which drops straight onto it
  (the decap cell sits clear of every export of the units' row, its exports at its
  right end, the nearest the units); the vg track widens with N, as the gates' RF
  current does (kobias.layout.block.track_widths). The vcas pin's track runs from its
  pin to the decap cell's vcas export and no further (RG: no current). Not between the
  bias cell and stab_cell: rfin's track runs between their rfin exports and would grow
  by the decap cell's width (57 to 377 um), with the decap cell's risers across it. Not
  right of stab_cell: the vcas track would cross the whole block, and the vg track
  would run on past stab_cell's rfout riser (the output's metal across the gates'
  line).
"""
from __future__ import annotations

from dataclasses import dataclass

from .interface import GROUND, PORTS as PINS, block_name
from .cells import bias_cell, bias_ref, decap_cell, dummy_cell, resbias_ref, stab_cell, unit_cell
from .netlist import Cell, Instance
from .sizing import Sizes, sizes_for

def driver(n) -> Cell:
    """The N-unit driver; its ports are the block's interface (kobias.interface)."""
    s: Sizes = sizes_for(n)
    unit, dummy, bias, ref = unit_cell(s), dummy_cell(s), bias_cell(s), bias_ref(s)
    insts = [Instance("XDL", dummy, (GROUND,))]
    # the units' cascode gates on vg, which decap_cell grounds on chip and feeds from vcas
    insts += [Instance(f"XU{i}", unit, ("rfout", "vg", "base", GROUND)) for i in range(s.n)]
    insts += [Instance("XDR", dummy, (GROUND,))]
    insts += [Instance("XREF", ref, ("va", "vref", GROUND))]
    insts += [Instance("XB", bias, ("rfin", "base", "vbias", "vcc", "va", "vref", GROUND))]
    insts += [Instance("XS", stab_cell(s), ("rfin", "rfout", "vcc", GROUND))]
    insts += [Instance("XD", decap_cell(s), ("vcas", "vg", GROUND))]
    return Cell(name=block_name(s.n), pins=PINS, instances=insts,
                doc=f"{s.n}-unit 900 MHz driver array")


def driver_resbias(n) -> Cell:
    """The resistor-biased reference driver (bench only, never laid out): the same
    units and dummies, their gates decoupled by the same decap_cell, the same stab_cell
    on rfin, rfout and vcc (without it the reference's Kmin is -0.07 to -0.02 at 0.1 GHz
    and mu 0.62, N=8 over the corners: it may oscillate), with resbias_ref in place of
    the bias cell and its mirror reference, and the driver's pins, vcc no longer open
    (stab_cell's output dampers hang on it). Its vbias is a bench supply set per corner
    and view so that its Icq is the driver's (kobias.vbe_shift)."""
    s: Sizes = sizes_for(n)
    unit, dummy, ref = unit_cell(s), dummy_cell(s), resbias_ref(s)
    insts = [Instance("XDL", dummy, (GROUND,))]
    insts += [Instance(f"XU{i}", unit, ("rfout", "vg", "base", GROUND)) for i in range(s.n)]
    insts += [Instance("XDR", dummy, (GROUND,))]
    insts += [Instance("XR", ref, ("rfin", "base", "vbias", GROUND))]
    insts += [Instance("XS", stab_cell(s), ("rfin", "rfout", "vcc", GROUND))]
    insts += [Instance("XD", decap_cell(s), ("vcas", "vg", GROUND))]
    return Cell(name=f"driver_res_n{s.n}", pins=PINS, instances=insts,
                doc=f"{s.n}-unit driver with the resistor-biased reference (bench only)")


class FloorplanError(ValueError):
    pass


@dataclass(frozen=True)
class Floorplan:
    """Where each instance goes. row: the units' row, left to right, as
    (instance, mirrored left-right); reference: the instance the units are
    centred on; above: the instances of the row above the tracks, left to right
    (the decap cell, the bias cell, then the stability network)."""
    row: tuple[tuple[str, bool], ...]
    reference: str
    above: tuple[str, ...]

    @property
    def left(self) -> int:
        """Units left of the reference."""
        names = [n for n, _ in self.row]
        return names.index(self.reference) - 1


def floorplan(top: Cell) -> Floorplan:
    """The floorplan of a driver Cell (see the module's docstring), from its
    instances: every unit_cell, two dummy_cells, one bias_ref, and one each of
    decap_cell, bias_cell and stab_cell (the row above, left to right)."""
    def of(cell: str) -> list[str]:
        return [i.name for i in top.instances if i.cell.name == cell]

    units, dummies, refs = of("unit_cell"), of("dummy_cell"), of("bias_ref")
    biases, stabs, decaps = of("bias_cell"), of("stab_cell"), of("decap_cell")
    if not units or len(dummies) != 2 or any(len(x) != 1 for x in (refs, biases, stabs, decaps)):
        raise FloorplanError(f"{top.name}: a driver needs units, two dummies, one bias_ref, one bias_cell, "
                             f"one stab_cell and one decap_cell; has {len(units)}, {len(dummies)}, {len(refs)}, "
                             f"{len(biases)}, {len(stabs)}, {len(decaps)}")
    k = len(units) // 2  # the extra unit of an odd N goes right
    row = [(dummies[0], True)] + [(u, True) for u in units[:k]] + [(refs[0], False)]
    row += [(u, False) for u in units[k:]] + [(dummies[1], False)]
    return Floorplan(row=tuple(row), reference=refs[0], above=(decaps[0], biases[0], stabs[0]))
