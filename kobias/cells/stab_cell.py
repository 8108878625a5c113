"""stab_cell: the block's on-chip stability network (K > 1 and mu > 1 from 0.1 to 5 GHz).

The units' input is a high-Q capacitance and the cascode's output nearly lossless, so
with an ideal choke and 50 ohm ports |S22| sits near 1 and the reverse transmission,
small as it is, is enough for K < 1 (0.25 at N=8 without this cell). Three loads fix it:
- ROS from rfout to vcc: a resistive load on the output at every frequency. It sits
  across the off-chip choke (both ends at the 1.5 V supply in DC), so it carries no
  DC current and costs no headroom. It takes output current from the load: 420 ohm at
  N=8 (issue 24) cost 1.4 dB of OP1dB; since issue 25 it is 840 ohm (kobias/sizing.py).
- RHP in series with CHP from rfout to vcc: a high-pass damper, 0.69 mS at 900 MHz and
  5.8 mS at 5 GHz (N=8), where the output's capacitance shorts ROS and mu had its
  minimum. With ROS doubled it gives the output the loss K and mu want above the band at
  less cost in the band: OP1dB 6.56 against 6.23 dBm with ROS alone (N=8 reduced
  extraction, wcs, docs/op1db_study.md), mu 1.111 against 1.082. Its RF current returns
  through vcc, not the ground lead: with 0.3 nH on vss the schematic's worst K over the
  package sweep rose from 1.08 to above 2.
- RHS in series with CHS from rfin to vss: a load on the input above the band. CHS
  is 1.8 kohm at 900 MHz and 330 ohm at 5 GHz (N=8), where RHS then damps the input:
  it costs 0.15 dB of gain, 0.04 dB of NF and 0.07 dB of OP1dB at N=8.
All scale as 1/N (ROS, RHP, RHS) and N (CHP, CHS areas): the units' admittances do.
Sizes and the figures that chose them: kobias/sizing.py.
"""
from ..interface import GROUND
from ..netlist import Cell, Device
from ..sizing import Sizes

PINS = ("rfin", "rfout", "vcc", GROUND)


def stab_cell(s: Sizes) -> Cell:
    g = GROUND
    (ow, ol), (hw, hl), (pw, pl) = s.ros, s.rhs, s.rhp
    return Cell(
        name="stab_cell",
        pins=PINS,
        doc=__doc__,
        devices=[
            Device("ROS", "rppd", ("rfout", "vcc", g), {"w": ow, "l": ol}),
            Device("RHP", "rppd", ("rfout", "hp", g), {"w": pw, "l": pl}),
            Device("CHP", "cap_cmim", ("hp", "vcc"), {"w": s.chp_side, "l": s.chp_side}),
            Device("RHS", "rppd", ("rfin", "hs", g), {"w": hw, "l": hl}),
            Device("CHS", "cap_cmim", ("hs", g), {"w": s.chs_side, "l": s.chs_side}),
        ],
    )
