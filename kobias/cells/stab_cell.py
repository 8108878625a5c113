"""stab_cell: the block's on-chip stability network (K > 1 and mu > 1 from 0.1 to 5 GHz).

The units' input is a high-Q capacitance and the cascode's output nearly lossless, so
with an ideal choke and 50 ohm ports |S11| and |S22| sit near 1 and the reverse
transmission, small as it is, is enough for K < 1 across the band. Two loads fix it:
- ROS from rfout to vcc: a resistive load on the output at every frequency. It sits
  across the off-chip choke (both ends at the 1.5 V supply in DC), so it carries no
  DC current and costs no headroom. It costs 10 log(1 + R_L / ROS) of gain and about
  as much OP1dB (1.3 dB at N=8 with the 103 ohm load line), the output current that
  ROS takes instead of the load.
- RHS in series with CHS from rfin to gnd: a load on the input above the band. CHS
  is a few kohm at 900 MHz, so the input's noise and gain are nearly untouched (under
  0.1 dB in the survey of this network), and a few hundred ohm at 3-5 GHz, where
  RHS then damps the input.
Both scale as 1/N (ROS, RHS) and N (CHS): the units' admittances do.
"""
from ..netlist import Cell, Device
from ..sizing import Sizes

PINS = ("rfin", "rfout", "vcc", "gnd")


def stab_cell(s: Sizes) -> Cell:
    g = "gnd"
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
