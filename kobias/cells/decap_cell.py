"""decap_cell: the cascode gates' on-chip RF ground (the block's vcas decoupling).

The units' cascode gates (net vg) reached an RF ground only through the vcas pin: in a
package, the pin's lead inductance sat in series with every gate, and a common-gate
stage with an inductive gate shows a negative resistance at its drain. 1 nH on vcas
alone took the reduced extracted N=8 block to K = -0.42 at 4.6 GHz (wcs), 3 nH the
schematic to K = -1.1. Two devices make the gates' RF ground an on-chip one:
- CD, MIM from vg to vss, right on the gates' net: the gates' RF current returns to
  the units' own ground on chip. The gates must be an RF ground at 900 MHz too: the drain
  swing pushes current through the cascodes' C_gd into them, and a gate that moves under
  drive lets the units saturate early (OP1dB 4.95 dBm at N=8 with 0.6 pF, 6.51 with
  18 pF, 9.8 ohm at 900 MHz). It grows with N, as that current does, and is split into
  squares the kit's MIM cell can draw (at most 8 pF each).
- RG, an rppd in series from the vcas pin to vg: the gates draw no DC current, so it
  costs no voltage, and it is the damping the decoupling needs. Without it CD and the
  pin's lead form a parallel resonance at the gates (18 pF and 3 nH: 0.7 GHz) that the
  cascode sees undamped (an 80 x 80 um CD alone left K < 0 with 0.5 nH on every pin);
  with RG far above the lead's reactance over the band (1.2 kohm against 94 ohm for
  3 nH at 5 GHz) the gates see CD alone, whatever the package: K and mu no longer move
  with the vcas lead. RG's noise reaches the gates through the RG-CD low-pass
  (7 MHz at N=8), far below the band.
vcc and vbias get no device here: vbias is decoupled already by the feed filter RF-CF
of bias_cell (a lead on vbias leaves K and mu unchanged), and a bypass of vcc to vss
measured worse in the package sweep (it hands ROS's RF current to the ground lead).
Sizes and the figures that chose them: kobias/sizing.py.
"""
from ..interface import GROUND
from ..netlist import Cell, Device
from ..sizing import Sizes

PINS = ("vcas", "vg", GROUND)


def decap_cell(s: Sizes) -> Cell:
    g = GROUND
    return Cell(
        name="decap_cell",
        pins=PINS,
        doc=__doc__,
        devices=[
            Device("RG", "rppd", ("vcas", "vg", g), {"w": s.rg_w, "l": s.rg_l}),
            *[Device("CD" + ("", "B", "C", "D", "E", "F")[i], "cap_cmim", ("vg", g),
                     {"w": s.cd_side, "l": s.cd_side}) for i in range(s.cd_parts)],
        ],
    )
