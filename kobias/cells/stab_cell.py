"""stab_cell: the block's on-chip stability network (K > 1 and mu > 1 from 0.1 to 5 GHz).

The units' input is a high-Q capacitance and the cascode's output nearly lossless, so
with an ideal choke and 50 ohm ports |S22| sits near 1 and the reverse transmission,
small as it is, is enough for K < 1 (0.25 at N=8 without this cell). Two loads fix it:
- ROS from rfout to vcc: a resistive load on the output at every frequency. It sits
  across the off-chip choke (both ends at the 1.5 V supply in DC), so it carries no
  DC current and costs no headroom. It takes output current from the load: at N=8
  (400 ohm against the 104 ohm load line, typ; 420 ohm since decap_cell, kobias/sizing.py)
  it costs 2.0 dB of gain (26.65 to
  24.66 dB) and 1.4 dB of OP1dB (7.5 to 6.1 dBm), the survey bench with and without it.
- RHS in series with CHS from rfin to vss: a load on the input above the band. CHS
  is 1.8 kohm at 900 MHz and 330 ohm at 5 GHz (N=8), where RHS then damps the input:
  it costs 0.15 dB of gain, 0.04 dB of NF and 0.07 dB of OP1dB at N=8.
Both scale as 1/N (ROS, RHS) and N (CHS area): the units' admittances do.
Sizes and the figures that chose them: kobias/sizing.py.
"""
from ..interface import GROUND
from ..netlist import Cell, Device
from ..sizing import Sizes

PINS = ("rfin", "rfout", "vcc", GROUND)


def stab_cell(s: Sizes) -> Cell:
    g = GROUND
    (ow, ol), (hw, hl) = s.ros, s.rhs
    return Cell(
        name="stab_cell",
        pins=PINS,
        doc=__doc__,
        devices=[
            Device("ROS", "rppd", ("rfout", "vcc", g), {"w": ow, "l": ol}),
            Device("RHS", "rppd", ("rfin", "hs", g), {"w": hw, "l": hl}),
            Device("CHS", "cap_cmim", ("hs", g), {"w": s.chs_side, "l": s.chs_side}),
        ],
    )
