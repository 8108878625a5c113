"""resbias_ref: the resistor-biased reference of the reference paper (Fig. 3).

The resistor bias of the reference driver tiler.driver_resbias, Fig. 3 of the
linearization-bias paper: two series resistors from vbias, RT over RD, and RS from
their junction vd to the units' base line, where R3 and R_FB are in the active bias
(RS = R3 + R_FB: the same feed resistance, so the same RF isolation of the base line);
R4 || C2 from rfin to the base line, as the active version has them. Everything else
of tiler.driver_resbias is the driver's: the same units and end dummies, the same
decap_cell on the cascode gates and the same stab_cell (its dampers on the output and
the input), so the V_BE-shift comparison differs in the bias network alone. The
divider carries what the active bias spends (clamp feed plus T2's current; sizes in
kobias/sizing.py: rt, rd, rs).

Bench only, never laid out (no layout, no LVS). Its feed voltage vbias is a bench
supply, set per corner and view by kobias.vbe_shift.reference_measure so that its Icq
equals the driver's within 1 % (ICQ_MATCH_TOL). The sizing's divider is drawn for the
hand analysis's base line; at the bench's 2.5 V it gave 9.46 mA against the driver's
10.54 mA (N=8, typ, .op), and the trimmed feed is 2.53 V (typ), 2.62 V (wcs) and 2.47 V
(bcs): the reference's Icq moves with RT, RD and h_FE over the corners.
"""
from ..interface import GROUND
from ..netlist import Cell, Device
from ..sizing import Sizes

PINS = ("rfin", "base", "vbias", GROUND)


def resbias_ref(s: Sizes) -> Cell:
    g = GROUND
    (rtw, rtl), (rdw, rdl), (rsw, rsl) = s.rt, s.rd, s.rs
    return Cell(
        name="resbias_ref",
        pins=PINS,
        doc=__doc__,
        devices=[
            Device("RT", "rppd", ("vbias", "vd", g), {"w": rtw, "l": rtl}),
            Device("RD", "rppd", ("vd", g, g), {"w": rdw, "l": rdl}),
            Device("RS", "rppd", ("vd", "base", g), {"w": rsw, "l": rsl}),
            Device("R4", "rppd", ("rfin", "base", g), {"w": s.r4_w, "l": s.r4_l}),
            Device("C2", "cap_cmim", ("rfin", "base"), {"w": s.c2_w, "l": s.c2_l}),
        ],
    )
